* natal_ladder filter macro
.subckt natal_ladder VDD VSS INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TUNE OSC

* Coded bias
XDAC VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BN BP VCM trim_dac

* Filter, each node's sense pair tied to its own node
XCORE VDD VSS INP INN OUTP OUTN N1P N1N N2P N2N N1P N1N N2P N2N OUTP OUTN BN BP ladder_core

* Tuning replica and its comparator
XREP VDD VSS ROP RON BN BP TUNE replica_osc
XCOMP VDD VSS ROP RON OSC TUNE BN BP hyst_comp

* Wire load estimates for the bias nets that run the length of the macro
CWBN BN VSS 40f
CWBP BP VSS 40f
CWVCM VCM VSS 30f
CWOSC OSC VSS 10f
.ends natal_ladder
