* trim_dac bias generator

* Mirror unit with its series switch
.subckt trim_dac_unit TOP EN GATE VSS
* long unit for matching, near 0.7 V gate at 0.12 uA
XMU MID GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short switch, about 1 mV at the unit current
XMS TOP EN MID VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trim_dac_unit

.subckt trim_dac VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BN BP VCM

* Reference diode, twelve units, so a unit carries IREF/12 and code 12 gives the
* typical cell current of 2.4 uA
XR0 IREF VDD IREF VSS trim_dac_unit
XR1 IREF VDD IREF VSS trim_dac_unit
XR2 IREF VDD IREF VSS trim_dac_unit
XR3 IREF VDD IREF VSS trim_dac_unit
XR4 IREF VDD IREF VSS trim_dac_unit
XR5 IREF VDD IREF VSS trim_dac_unit
XR6 IREF VDD IREF VSS trim_dac_unit
XR7 IREF VDD IREF VSS trim_dac_unit
XR8 IREF VDD IREF VSS trim_dac_unit
XR9 IREF VDD IREF VSS trim_dac_unit
XR10 IREF VDD IREF VSS trim_dac_unit
XR11 IREF VDD IREF VSS trim_dac_unit

* Always-on units
* Seven, so the code spans 9 to 36 units, a current ratio of 4.0 against the 3.2 that
* the crossings of process, passives, temperature and supply need.
XA0 BP VDD IREF VSS trim_dac_unit
XA1 BP VDD IREF VSS trim_dac_unit
XA2 BP VDD IREF VSS trim_dac_unit
XA3 BP VDD IREF VSS trim_dac_unit
XA4 BP VDD IREF VSS trim_dac_unit
XA5 BP VDD IREF VSS trim_dac_unit
XA6 BP VDD IREF VSS trim_dac_unit

* Bit 0
XB0_0 BP TRIM0 IREF VSS trim_dac_unit

* Bit 1
XB1_0 BP TRIM1 IREF VSS trim_dac_unit
XB1_1 BP TRIM1 IREF VSS trim_dac_unit

* Bit 2
XB2_0 BP TRIM2 IREF VSS trim_dac_unit
XB2_1 BP TRIM2 IREF VSS trim_dac_unit
XB2_2 BP TRIM2 IREF VSS trim_dac_unit
XB2_3 BP TRIM2 IREF VSS trim_dac_unit

* Bit 3
XB3_0 BP TRIM3 IREF VSS trim_dac_unit
XB3_1 BP TRIM3 IREF VSS trim_dac_unit
XB3_2 BP TRIM3 IREF VSS trim_dac_unit
XB3_3 BP TRIM3 IREF VSS trim_dac_unit
XB3_4 BP TRIM3 IREF VSS trim_dac_unit
XB3_5 BP TRIM3 IREF VSS trim_dac_unit
XB3_6 BP TRIM3 IREF VSS trim_dac_unit
XB3_7 BP TRIM3 IREF VSS trim_dac_unit

* Bit 4
XB4_0 BP TRIM4 IREF VSS trim_dac_unit
XB4_1 BP TRIM4 IREF VSS trim_dac_unit
XB4_2 BP TRIM4 IREF VSS trim_dac_unit
XB4_3 BP TRIM4 IREF VSS trim_dac_unit
XB4_4 BP TRIM4 IREF VSS trim_dac_unit
XB4_5 BP TRIM4 IREF VSS trim_dac_unit
XB4_6 BP TRIM4 IREF VSS trim_dac_unit
XB4_7 BP TRIM4 IREF VSS trim_dac_unit
XB4_8 BP TRIM4 IREF VSS trim_dac_unit
XB4_9 BP TRIM4 IREF VSS trim_dac_unit
XB4_10 BP TRIM4 IREF VSS trim_dac_unit
XB4_11 BP TRIM4 IREF VSS trim_dac_unit
XB4_12 BP TRIM4 IREF VSS trim_dac_unit
XB4_13 BP TRIM4 IREF VSS trim_dac_unit
XB4_14 BP TRIM4 IREF VSS trim_dac_unit
XB4_15 BP TRIM4 IREF VSS trim_dac_unit

* Load diode
* same as the cell load M4, so every load is a 1:1 copy
XPBP BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Bias line start-up
* After a supply ramp BP sits near VDD under the gates of every load, and the mirror's
* few microamperes take about 9 us to pull it down. XSUP pulls BP down until a copy of
* the load carries more than a sink from IREF, which stops BP 25 to 55 mV above its
* settled value at code 0, so the pull-down always ends off. A second copy of the load
* against a BN replica then drives followers that charge BN and VCM until BN is 89 to
* 173 mV short of its settled value at code 0. Both comparisons are ratios of bias
* currents, so they track code, process, temperature and supply.
* Note that a pull-down that runs BP well below its settled value makes every stack
* overdrive BN and VCM, and BP then takes microseconds to recover through its diode.

* BP stop
* 1/16 of the load's width
XFLP BP_LOW BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about half a unit, 39 to 95 nA settled
XFLN BP_LOW IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPULLP PULL BP_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPULLN PULL BP_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long, so BP falls slowly enough for the stop to catch it
XSUP BP PULL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BN and VCM charge
* 1/16 of the load's width, 78 to 681 nA settled
XBNP BN_LOW BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trips 89 to 173 mV below the settled BN at code 0
XBNN BN_LOW BN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.73 as=0.73 pd=5.58 ps=5.58
XINB VDD BN_LOW BN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide, so VCM keeps pace with BN
XINV VDD BN_LOW VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tail replica at a quarter of the cell current
* Series stacks of full-width copies set the quarter scale, because the kit's
* narrow-width shift makes a w=2 load copy carry 28% more than a quarter.
* four loads in series
XPBN0 BN BP PB1 VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPBN1 PB1 BP PB2 VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPBN2 PB2 BP PB3 VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPBN3 PB3 BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
* four tails M3 in series
XNBN0 BN BN NB1 VSS sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNBN1 NB1 BN NB2 VSS sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNBN2 NB2 BN NB3 VSS sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNBN3 NB3 BN SBN VSS sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four CMFB devices M5 in series
XN5B0 SBN VCM TB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5B1 TB1 VCM TB2 VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5B2 TB2 VCM TB3 VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5B3 TB3 VCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input stack replica at a quarter of the cell current
* four loads in series
XPVC0 VCM BP PV1 VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPVC1 PV1 BP PV2 VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPVC2 PV2 BP PV3 VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPVC3 PV3 BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
* quarter-width input device M1
XN1V VCM VCM SVC VSS sky130_fd_pr__nfet_01v8 w=0.85 l=6 ad=0.25 as=0.25 pd=2.28 ps=2.28
* Triode pair dropping the tail saturation voltage plus margin, 0.28 V at tt and code 12.
* 2 x 8 um balances the tails' margin on a fast die at -20 C against the loads' margin at
* trial code 16 on a slow die at 85 C and 1.7 V.
XNTV0 SVC VCM TV1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNTV1 TV1 VCM TVC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four CMFB devices M5 in series
XN5V0 TVC VCM TC1 VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5V1 TC1 VCM TC2 VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5V2 TC2 VCM TC3 VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5V3 TC3 VCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends trim_dac
