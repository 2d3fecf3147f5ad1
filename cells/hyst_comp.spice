* hyst_comp hysteresis comparator
.subckt hyst_comp VDD VSS INP INN OUT TUNE BN BP

* TUNE inverter
XTUNEP TUNEB TUNE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.35 um, because the 0.15 um bin leaks 50 nA at ff and 85 C
XTUNEN TUNEB TUNE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with its PMOS, trips near 0.75 V

* Gate the tail bias
XBNON BN TUNE BN_SW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries gate charge only
XBNOFF BN_SW TUNEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off
CWBN BN_SW VSS 5f $ wire load estimate

* Tail
* The tail copies the BN stack, M3 on a triode device, with the triode gates on the
* inputs. Their common mode is VCM, so the tail carries the cell current.
XTAIL TAIL BN_SW TAIL_S VSS sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as M3
XTSENSEP TAIL_S INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in parallel make one M5 (w=1 l=3)
XTSENSEN TAIL_S INN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTSENSEP

* Input pair and loads
* The loads are wide enough to run below threshold, which leaves the drains about
* 0.29 V above the tail at ss_cold with the inputs at 1.16 V (operating point of the
* block testbench at that corner).
XINP DRAIN_A INP TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 1.35 uA
XINN DRAIN_B INN TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XINP
XDIODEA DRAIN_A DRAIN_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low source-gate voltage for headroom
XDIODEB DRAIN_B DRAIN_B VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XDIODEA
XLATCHA DRAIN_A DRAIN_B VDD VDD sky130_fd_pr__pfet_01v8 w=46.5 l=0.5 ad=13.49 as=13.49 pd=93.58 ps=93.58 $ 1.55 times the diode, about 15 mV of hysteresis
XLATCHB DRAIN_B DRAIN_A VDD VDD sky130_fd_pr__pfet_01v8 w=46.5 l=0.5 ad=13.49 as=13.49 pd=93.58 ps=93.58 $ as XLATCHA
CWDA DRAIN_A VSS 5f $ wire load estimate
CWDB DRAIN_B VSS 5f $ wire load estimate

* Output stage
* Side A is mirrored into an NMOS sink and side B sources against it, so the node
* before the inverter swings rail to rail.
XMIRA MIRROR DRAIN_A VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ half the diode current
XMIRB SWING DRAIN_B VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMIRA
XSINKD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unity NMOS mirror
XSINK SWING MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSINKD

* Hold off
XOFFSW SWING TUNE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls SWING high so OUT is low, 0.35 um against leakage
XOFFMIR MIRROR TUNEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the sink off against the pull-up

* Output inverter
XOUTP OUT SWING VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 20 fF in a few ns
XOUTN OUT SWING VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with its PMOS, trips near 0.75 V
.ends hyst_comp
