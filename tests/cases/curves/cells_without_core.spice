* The cells of bench startup
* cgm_ref
.subckt cgm_ref VDD VSS IOUT
.ends
