* hand-written: INP's larger excess to VSS is the worst, INN's smaller one to BN second
.subckt ladder_core VDD VSS INP INN
C0 INP VSS 10f
C1 INN VSS 7f
C2 INP BN 1f
C3 INN BN 2f
.ends ladder_core
