* hand-written: a resistor, which a capacitance-only extraction never writes
.subckt ladder_core VDD VSS INP INN
C0 INP VSS 10f
R0 INN VSS 100
.ends ladder_core
