* hand-written: devices only
.subckt ladder_core VDD VSS INP INN
X0 VSS INP INN VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1.7 l=6
.ends ladder_core
