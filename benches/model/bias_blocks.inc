* Reference and coded bias for the block runs
VDD VDD 0 {vdd}
XREF VDD 0 IREF cgm_ref
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 0
VT5 TRIM5 0 0
XDAC VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BN BP VCM trim_dac

* Bias wire loads as in natal_ladder
CWBN BN 0 40f
CWBP BP 0 40f
CWVCM VCM 0 30f

* Common mode of the ladder's nodes
* A cell wired as a termination, its inputs crossed from its own outputs, settles
* where every node of the ladder sits: the inputs at the common mode that the
* outputs' sense pairs set. The block runs bias their cells' inputs there.
XTERM VDD 0 TERMN TERMP TERMP TERMN TERMP TERMN BN BP gm_kj
ENODE NODE 0 value = {(v(termp) + v(termn))/2}
