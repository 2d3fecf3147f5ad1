* replica_osc two-integrator oscillator
.subckt replica_osc VDD VSS OUTP OUTN BN BP TUNE

* TUNE inverter
XTUNEP TUNEB TUNE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.35 um, because the 0.15 um bin leaks 50 nA at ff and 85 C
XTUNEN TUNEB TUNE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with its PMOS, trips near 0.75 V

* Switch the NMOS side at its source
* The tail gates stay on BN, so enabling the replica dumps no charge on the
* core's BN line, whose quarter-scale stack would take microseconds to recover.
XFOOT VSSR TUNE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 mV at the replica's 12 uA, 0.35 um against leakage

* Gate the load bias
* BP sits near 0.5 V, where a PMOS pass device would not turn on
XBPON BP TUNE BP_SW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries gate charge only
XBPOFF BP_SW TUNE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the loads off, 0.35 um so it leaks nothing into BP
CWBP BP_SW VSS 5f $ wire load estimate

* Integrators, OUT to Q non-inverting, Q to OUT inverting
XOUT VDD VSSR QN QP OUTP OUTN OUTP OUTN BN BP_SW gm_kj
XQ VDD VSSR OUTP OUTN QP QN QP QN BN BP_SW gm_kj

* Node capacitors, plates alternated
* Each node has 12 of the core's 10.45 um units, because squares of another size
* change by another fraction at the capacitor corners and the replica would stop
* tracking the ladder by about 1%.
XCOUT1_0 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT1_1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT1_2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT1_3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT1_4 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT1_5 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT2_0 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT2_1 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT2_2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT2_3 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT2_4 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCOUT2_5 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ1_0 QP QN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ1_1 QP QN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ1_2 QP QN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ1_3 QP QN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ1_4 QP QN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ1_5 QP QN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ2_0 QN QP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ2_1 QN QP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ2_2 QN QP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ2_3 QN QP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ2_4 QN QP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCQ2_5 QN QP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45

* Wire load estimates, so that the replica carries the same share of capacitance that
* does not follow the MIM corners. They are the extracted core's node 2 (14 units) scaled
* to these 12 units: to VSS, VDD, BN and BP on each side, and across.
CWOUTP OUTP VSS 210f
CWOUTN OUTN VSS 210f
CWOUT OUTP OUTN 125f
CWQP QP VSS 210f
CWQN QN VSS 210f
CWQ QP QN 125f
CWVSSR VSSR VSS 10f $ wire load estimate

* Start circuit
* While TUNE is low all four nodes are held at VSS, so the state is defined and no
* current flows. Once TUNE rises, two slow inverters step the kick capacitors in
* opposite directions after the holds have let go, which leaves about 0.15 V across
* node Q. The oscillator then starts near its final amplitude. Growth from a few
* millivolts would take about 80 us, and from the exact balance of a noiseless
* simulation it never starts.
XHOLDOP OUTP TUNEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long enough to keep leakage low at 85 C
XHOLDON OUTN TUNEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XHOLDOP
XHOLDQP QP TUNEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XHOLDOP
XHOLDQN QN TUNEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XHOLDOP
XKICKPP KICKP TUNEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the kick follows the hold release
XKICKPN KICKP TUNEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, as XKICKPP
XKICKNP KICKN KICKP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, as XKICKPP
XKICKNN KICKN KICKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, as XKICKPP
XKICKQP QP KICKP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45 $ one core unit, a 1.8 V step gives about 0.12 V across node Q
XKICKQN QN KICKN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45 $ twin of XKICKQP

* Limiter, linearised stage in unity gain
* Each side is diode-connected, so the stage is a positive conductance of 0.3 g.
* The input devices are short and narrow because their gate capacitance on node OUT
* does not track the MIM.
XLINP OUTP OUTP LIN_SP VSS sky130_fd_pr__nfet_01v8 w=1 l=5.88 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 at 0.3 of its W/L, same overdrive
XLINN OUTN OUTN LIN_SN VSS sky130_fd_pr__nfet_01v8 w=1 l=5.88 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XLINP
XLDEGP1 LIN_SP OUTP LIN_MP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.79 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ with XLDEGP2, M2 at 0.3 of its W/L
XLDEGP2 LIN_MP OUTP LIN_SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.79 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ series half of the degeneration
XLDEGN1 LIN_SN OUTN LIN_MN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.79 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XLDEGP1
XLDEGN2 LIN_MN OUTN LIN_SP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.79 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XLDEGP2
XLTAILP LIN_SP BN LIM_TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M3 width kept, 0.3 of the cell current
XLTAILN LIN_SN BN LIM_TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XLTAILP

* Limiter, cross-coupled pair
* Its tail is 0.115 of the cell current on each side. The saturated pair then balances
* the linear stage at about 0.15 V differential peak.
XCROSSP OUTP OUTN CROSS_S VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small signals see a net negative conductance, growth time constant about 16 us
XCROSSN OUTN OUTP CROSS_S VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XCROSSP
XCTAIL1 CROSS_S BN CROSS_M VSS sky130_fd_pr__nfet_01v8 w=5 l=13 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ with XCTAIL2, M3 width kept, 0.23 of one M3
XCTAIL2 CROSS_M BN LIM_TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=13 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series half of the tail

* Limiter, shared sense pair and loads
* Both stages sit on one sense pair and one load pair sized for their sum (0.415 of a
* cell), so the node common mode stays where the cells put it.
XLSENSEP LIM_TAIL OUTP VSSR VSS sky130_fd_pr__nfet_01v8 w=1 l=7.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M5 width kept, 0.415 of its W/L
XLSENSEN LIM_TAIL OUTN VSSR VSS sky130_fd_pr__nfet_01v8 w=1 l=7.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XLSENSEP
XLLOADP OUTP BP_SW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=13.7 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ M4 width kept, length trimmed so node OUT sits at the common mode of node Q
XLLOADN OUTN BP_SW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=13.7 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as XLLOADP
.ends replica_osc
