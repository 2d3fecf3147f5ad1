* hand-written: the subcircuit never ends
.subckt ladder_core VDD VSS INP INN
C0 INP VSS 10f
C1 INN VSS 9f
