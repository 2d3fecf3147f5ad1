* trim_dac bias generator

* Mirror unit with its series switch
.subckt trim_dac_unit TOP EN GATE VSS
* long unit for matching, near 0.7 V gate at 0.12 uA
XMU MID GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short switch, about 1 mV at the unit current
XMS TOP EN MID VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trim_dac_unit

* Third of a unit, three units in series
* A narrower device would sit in another width bin and carry another share.
.subckt trim_dac_third TOP EN GATE VSS
XMU1 MID GATE LOW1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2 LOW1 GATE LOW2 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3 LOW2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS TOP EN MID VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trim_dac_third

.subckt trim_dac VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BN BP VCM

* Code law
* The cell current is IREF (32 + m) / N, with m = TRIM3..TRIM0 and N = 45, 30, 20 and
* 13 1/3 reference units for TRIM5..TRIM4 = 0 to 3. Each segment scales the last by 1.5,
* so the top code of a segment steps into the next by one of its own steps, and one
* code moves the current by 2.1 to 3.1% over the whole range instead of a linear law's
* 1.4 to 5.6%. Code 4 gives 0.80 IREF and code 59 gives 3.23 IREF.

* Segment decode
XD0P SEG0 TRIM4 D0M VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0Q D0M TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0N SEG0 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD0M SEG0 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1P SEG01 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N SEG01 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2P SEG012 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2Q SEG012 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N SEG012 TRIM4 D2M VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2M D2M TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference diode, 13 1/3 units in every segment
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
XR12 IREF VDD IREF VSS trim_dac_unit
XRT IREF VDD IREF VSS trim_dac_third

* Reference diode, 6 2/3 more units in segments 0 to 2
XS2_0 IREF SEG012 IREF VSS trim_dac_unit
XS2_1 IREF SEG012 IREF VSS trim_dac_unit
XS2_2 IREF SEG012 IREF VSS trim_dac_unit
XS2_3 IREF SEG012 IREF VSS trim_dac_unit
XS2_4 IREF SEG012 IREF VSS trim_dac_unit
XS2_5 IREF SEG012 IREF VSS trim_dac_unit
XS2T0 IREF SEG012 IREF VSS trim_dac_third
XS2T1 IREF SEG012 IREF VSS trim_dac_third

* Reference diode, 10 more units in segments 0 and 1
XS1_0 IREF SEG01 IREF VSS trim_dac_unit
XS1_1 IREF SEG01 IREF VSS trim_dac_unit
XS1_2 IREF SEG01 IREF VSS trim_dac_unit
XS1_3 IREF SEG01 IREF VSS trim_dac_unit
XS1_4 IREF SEG01 IREF VSS trim_dac_unit
XS1_5 IREF SEG01 IREF VSS trim_dac_unit
XS1_6 IREF SEG01 IREF VSS trim_dac_unit
XS1_7 IREF SEG01 IREF VSS trim_dac_unit
XS1_8 IREF SEG01 IREF VSS trim_dac_unit
XS1_9 IREF SEG01 IREF VSS trim_dac_unit

* Reference diode, 15 more units in segment 0
XS0_0 IREF SEG0 IREF VSS trim_dac_unit
XS0_1 IREF SEG0 IREF VSS trim_dac_unit
XS0_2 IREF SEG0 IREF VSS trim_dac_unit
XS0_3 IREF SEG0 IREF VSS trim_dac_unit
XS0_4 IREF SEG0 IREF VSS trim_dac_unit
XS0_5 IREF SEG0 IREF VSS trim_dac_unit
XS0_6 IREF SEG0 IREF VSS trim_dac_unit
XS0_7 IREF SEG0 IREF VSS trim_dac_unit
XS0_8 IREF SEG0 IREF VSS trim_dac_unit
XS0_9 IREF SEG0 IREF VSS trim_dac_unit
XS0_10 IREF SEG0 IREF VSS trim_dac_unit
XS0_11 IREF SEG0 IREF VSS trim_dac_unit
XS0_12 IREF SEG0 IREF VSS trim_dac_unit
XS0_13 IREF SEG0 IREF VSS trim_dac_unit
XS0_14 IREF SEG0 IREF VSS trim_dac_unit

* Always-on units
XA0 BP VDD IREF VSS trim_dac_unit
XA1 BP VDD IREF VSS trim_dac_unit
XA2 BP VDD IREF VSS trim_dac_unit
XA3 BP VDD IREF VSS trim_dac_unit
XA4 BP VDD IREF VSS trim_dac_unit
XA5 BP VDD IREF VSS trim_dac_unit
XA6 BP VDD IREF VSS trim_dac_unit
XA7 BP VDD IREF VSS trim_dac_unit
XA8 BP VDD IREF VSS trim_dac_unit
XA9 BP VDD IREF VSS trim_dac_unit
XA10 BP VDD IREF VSS trim_dac_unit
XA11 BP VDD IREF VSS trim_dac_unit
XA12 BP VDD IREF VSS trim_dac_unit
XA13 BP VDD IREF VSS trim_dac_unit
XA14 BP VDD IREF VSS trim_dac_unit
XA15 BP VDD IREF VSS trim_dac_unit
XA16 BP VDD IREF VSS trim_dac_unit
XA17 BP VDD IREF VSS trim_dac_unit
XA18 BP VDD IREF VSS trim_dac_unit
XA19 BP VDD IREF VSS trim_dac_unit
XA20 BP VDD IREF VSS trim_dac_unit
XA21 BP VDD IREF VSS trim_dac_unit
XA22 BP VDD IREF VSS trim_dac_unit
XA23 BP VDD IREF VSS trim_dac_unit
XA24 BP VDD IREF VSS trim_dac_unit
XA25 BP VDD IREF VSS trim_dac_unit
XA26 BP VDD IREF VSS trim_dac_unit
XA27 BP VDD IREF VSS trim_dac_unit
XA28 BP VDD IREF VSS trim_dac_unit
XA29 BP VDD IREF VSS trim_dac_unit
XA30 BP VDD IREF VSS trim_dac_unit
XA31 BP VDD IREF VSS trim_dac_unit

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

* Load diode
* same as the cell load M4, so every load is a 1:1 copy
XPBP BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Bias line start-up
* After a supply ramp BP sits near VDD under the gates of every load, and the mirror's
* few microamperes take about 9 us to pull it down. XSUP pulls BP down until a copy of
* the load carries more than a sink from IREF, which stops BP near its settled value at
* the lowest code of a segment (codes 0, 16, 32 and 48), so the pull-down ends off. A
* second copy of the load against a BN replica then drives followers that charge BN and
* VCM until BN is a little short of its settled value. Both comparisons are ratios of
* bias currents, so they track code, process, temperature and supply.
* Note that a pull-down that runs BP well below its settled value makes every stack
* overdrive BN and VCM, and BP then takes microseconds to recover through its diode.

* BP stop
* 1/16 of the load's width
XFLP BP_LOW BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two units, so the stop sits near the load current of the segment's lowest code
XFLN0 BP_LOW IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFLN1 BP_LOW IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPULLP PULL BP_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPULLN PULL BP_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long, so BP falls slowly enough for the stop to catch it
XSUP BP PULL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BN and VCM charge
* 1/16 of the load's width, 78 to 681 nA settled
XBNP BN_LOW BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trips below the settled BN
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
* Triode pair dropping the tail saturation voltage plus margin, 0.28 V at tt and 1.6 IREF.
* 2 x 8 um balances the tails' margin on a fast die at -20 C against the loads' margin at
* 1.9 IREF on a slow die at 85 C and 1.7 V.
XNTV0 SVC VCM TV1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNTV1 TV1 VCM TVC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four CMFB devices M5 in series
XN5V0 TVC VCM TC1 VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5V1 TC1 VCM TC2 VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5V2 TC2 VCM TC3 VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5V3 TC3 VCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends trim_dac
