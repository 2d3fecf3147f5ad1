* Composed top for the trim and frozen benches
* Supply, reference and coded bias
VDD VDD 0 {vdd}
XREF VDD 0 IREF cgm_ref
VT0 TS0 0 0
VT1 TS1 0 0
VT2 TS2 0 0
VT3 TS3 0 0
VT4 TS4 0 0
VT5 TS5 0 0
RT0 TS0 TRIM0 1k
RT1 TS1 TRIM1 1k
RT2 TS2 TRIM2 1k
RT3 TS3 TRIM3 1k
RT4 TS4 TRIM4 1k
RT5 TS5 TRIM5 1k
XDAC VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BN BP VCM trim_dac

* Replica and comparator, enabled through the tester's TUNE line
VTUNE TUNES 0 pulse(0 {vdd} 1u 2n 2n 1 2)
RTUNE TUNES TUNE 1k
XREP VDD 0 ROP RON BN BP TUNE replica_osc
XCOMP VDD 0 ROP RON OSC TUNE BN BP hyst_comp
COSC OSC 0 20f

* Bias wire loads as in natal_ladder
CWBN BN 0 40f
CWBP BP 0 40f
CWVCM VCM 0 30f

* Reference values for the control script
VTARGET TARGET 0 {trim_target}

* ladder begin: the filter with its source and load, which the replica search does not need
* The ladder comes last, because a mismatch sample draws its devices in netlist order:
* with the ladder taken out, every other block keeps the draws it has in the whole circuit.
* Input from VCM through the driving stage's 1 kohm per side
VINAC INAC 0 dc 0 ac 1
VINSIN INS INAC sin(0 0 50k)
EINP INPS VCM INS 0 0.5
EINN INNS VCM INS 0 -0.5
RINP INPS INP 1k
RINN INNS INN 1k

* Filter, output on node 3, with each node's common-mode sense broken by a source pair for Tian's method
XCORE VDD 0 INP INN N3P N3N N1P N1N N2P N2N S1P S1N S2P S2N S3P S3N BN BP ladder_core
VB1P S1P N1P dc 0 ac 0
VB1N S1N N1N dc 0 ac 0
IB1P 0 S1P dc 0 ac 0
IB1N 0 S1N dc 0 ac 0
VB2P S2P N2P dc 0 ac 0
VB2N S2N N2N dc 0 ac 0
IB2P 0 S2P dc 0 ac 0
IB2N 0 S2N dc 0 ac 0
VB3P S3P N3P dc 0 ac 0
VB3N S3N N3N dc 0 ac 0
IB3P 0 S3P dc 0 ac 0
IB3N 0 S3N dc 0 ac 0

* Next stage input, 100 fF per side
COUTP N3P 0 100f
COUTN N3N 0 100f
* ladder end
