* ladder_core, hand-written: INP 2 fF more to VSS than INN, node 1 crossed to node 2 unequally
.subckt ladder_core VDD VSS INP INN OUTP OUTN N1P N1N N2P N2N S1P S1N S2P S2N S3P S3N BN BP
X0 N1P INP xg12_sp VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1.7 l=6
C0 INP VSS 10f
C1 INN VSS 8e-15
C2 INP INN 5f
C3 N1P N2N 5.15f
C4 N1N N2P 19.0f
C5 S1N BN 26.5f
C6 S1P BN 0.7f
C7 N1P VSS 100f
C8 N1N VSS 100f
C9 N1P S1P 3f
C10 N2P VSS 50f
C11 N2N VSS 50f
C12 OUTP VSS 40f
C13 OUTN VSS 40f
C14 xg12_sp N1P 2f
C15 xg12_sn N1N 2f
C16 S2P VSS 1f
C17 S2N VSS 1f
C18 S3P VSS 1f
C19 S3N VSS 1f
.ends ladder_core
