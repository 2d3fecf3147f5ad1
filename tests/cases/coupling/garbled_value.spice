* hand-written: a capacitance that is no number
.subckt ladder_core VDD VSS INP INN
C0 INP VSS 10f
C1 INN VSS 1O.5f
.ends ladder_core
