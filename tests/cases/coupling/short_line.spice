* hand-written: a capacitor line cut short
.subckt ladder_core VDD VSS INP INN
C0 INP VSS 10f
C1 INN VSS
.ends ladder_core
