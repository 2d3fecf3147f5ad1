* The cells of bench trim
* ladder_core, extracted by Magic
.subckt ladder_core VDD VSS INP INN OUTP OUTN N1P N1N N2P N2N S1P S1N S2P S2N S3P S3N BN BP
.ends
* cgm_ref
.subckt cgm_ref VDD VSS IOUT
.ends
