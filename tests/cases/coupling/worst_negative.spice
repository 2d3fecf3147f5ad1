* hand-written: INN's larger excess to BN is the worst, INP's smaller one to VSS second
.subckt ladder_core VDD VSS INP INN
C0 INP VSS 8f
C1 INN VSS 7f
C2 INP BN 1f
C3 INN BN 4f
.ends ladder_core
