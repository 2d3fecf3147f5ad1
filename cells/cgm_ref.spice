* cgm_ref constant-gm reference
.subckt cgm_ref VDD VSS IOUT

* PMOS mirror, one unit per branch and two for the output
* long for supply rejection, all of one size so the ratios hold
XMP1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 IOUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 IOUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS pair, four units against one
* narrow and long for about 0.24 V overdrive at the 0.76 uA of a branch
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference resistor
* 416 squares, 135 kohm at tt, for 0.76 uA a branch and 1.52 uA out. MN1 runs at 0.24 V
* overdrive with gm 6.1 uS against 1/R of 7.4 uS (op at tt, 27 C).
* The length centres the crossings' searched codes in the code range with the drawn core's wiring.
XR1 RS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=287

* Start-up kick
* The supply ramp couples KICK high, so MS1 pulls PG down and the mirror turns on.
* MK1, driven from NG, then holds KICK at 0 V, which leaves no current path once started.
* The kick acts on a supply ramp only, so a reference stopped with the supply up stays off.
* well above the gate capacitance of MS1 and the junction of MK1
XCK1 VDD KICK sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* minimum width, it only discharges KICK
XMK1 KICK NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* strong enough to pull PG below the PMOS threshold against the mirror
XMS1 PG KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cgm_ref
