* gm_kj linearised transconductor
.subckt gm_kj VDD VSS INP INN OUTP OUTN SENSEP SENSEN BN BP

* Input pair, 0.17 V overdrive at 2.3 uA, 6 um long for flicker noise and matching.
* W/L sets g/I near 2.2 /V, which keeps the cell current at about twice the signal
* current at 450 mVpp and still leaves the tails and loads headroom at 1.9 IREF on a
* slow die at 85 C and 1.7 V, above the first trial's 1.6 IREF. Two 1.7 um fingers a side, drawn ABBA, because a single
* 3.4 um device falls in another width bin of the kit's models and carries 8% more.
XM1P_0 OUTN INP SP VSS sky130_fd_pr__nfet_01v8 w=1.7 l=6 ad=0.49 as=0.49 pd=3.98 ps=3.98
XM1P_1 OUTN INP SP VSS sky130_fd_pr__nfet_01v8 w=1.7 l=6 ad=0.49 as=0.49 pd=3.98 ps=3.98
XM1N_0 OUTP INN SN VSS sky130_fd_pr__nfet_01v8 w=1.7 l=6 ad=0.49 as=0.49 pd=3.98 ps=3.98
XM1N_1 OUTP INN SN VSS sky130_fd_pr__nfet_01v8 w=1.7 l=6 ad=0.49 as=0.49 pd=3.98 ps=3.98

* Triode degeneration in parallel between the sources, gates on the inputs.
* 1.45/12 keeps g flat within 1% to +-0.15 V at this overdrive.
XM2P SP INP SN VSS sky130_fd_pr__nfet_01v8 w=1.45 l=12 ad=0.42 as=0.42 pd=3.48 ps=3.48
XM2N SN INN SP VSS sky130_fd_pr__nfet_01v8 w=1.45 l=12 ad=0.42 as=0.42 pd=3.48 ps=3.48

* Tails, 0.14 V saturation voltage at 2.3 uA
XM3P SP BN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3N SN BN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Triode common-mode feedback pair with the gates at VCM.
* A wider pair drops less but also halves the loop gain, which is set by the drop.
XM5P TAIL SENSEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5N TAIL SENSEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Loads, 1:1 copies of the BP diode, 6 um long for flicker noise and matching.
* Wide for 0.16 V saturation voltage at 4.3 uA, 1.9 IREF on a slow die at 85 C.
XM4P OUTP BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4N OUTN BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends gm_kj
