* ladder_core elliptic gm-C ladder
.subckt ladder_core VDD VSS INP INN OUTP OUTN N1P N1N N2P N2N S1P S1N S2P S2N S3P S3N BN BP

* Input pair of cells, doubled for 0 dB DC gain
XIN1 VDD VSS INP INN N1P N1N S1P S1N BN BP gm_kj
XIN2 VDD VSS INP INN N1P N1N S1P S1N BN BP gm_kj

* Source termination, node 1 fed back on itself
XT1 VDD VSS N1N N1P N1P N1N S1P S1N BN BP gm_kj

* Gyrator simulating L2
XG21 VDD VSS N2N N2P N1P N1N S1P S1N BN BP gm_kj
XG12 VDD VSS N1P N1N N2P N2N S2P S2N BN BP gm_kj
XG32 VDD VSS OUTN OUTP N2P N2N S2P S2N BN BP gm_kj
XG23 VDD VSS N2P N2N OUTP OUTN S3P S3N BN BP gm_kj

* Load termination
XT3 VDD VSS OUTN OUTP OUTP OUTN S3P S3N BN BP gm_kj

* Node capacitors as arrays of one 10.45 um unit (0.225 pF), two halves per node with
* plates alternated so bottom-plate parasitics balance. Values are the prototype's times
* g/(2 pi 250 kHz) at g = 4.74 uA/V, less the cells' own input and output capacitance.
* The drawn wiring adds 11 to 13% to each node, and the search sets g to fit the whole
* (5.07 uA/V with 2.37 uA a side on a typical die at 1.58 IREF, five-bit code 12).
* C1 1.715 units: 2 x 11 units, 4.94 pF
XC1A_0 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_1 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_2 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_3 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_4 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_5 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_6 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_7 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_8 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_9 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1A_10 N1P N1N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_0 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_1 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_2 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_3 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_4 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_5 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_6 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_7 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_8 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_9 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC1B_10 N1N N1P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
* L2 1.135 units on the gyrator node: 2 x 7 units, 3.15 pF
XC2A_0 N2P N2N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2A_1 N2P N2N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2A_2 N2P N2N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2A_3 N2P N2N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2A_4 N2P N2N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2A_5 N2P N2N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2A_6 N2P N2N sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2B_0 N2N N2P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2B_1 N2N N2P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2B_2 N2N N2P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2B_3 N2N N2P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2B_4 N2N N2P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2B_5 N2N N2P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC2B_6 N2N N2P sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
* C3 1.715 units: 2 x 11 units, 4.94 pF
XC3A_0 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_4 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_5 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_6 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_7 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_8 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_9 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3A_10 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_0 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_1 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_3 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_4 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_5 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_6 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_7 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_8 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_9 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XC3B_10 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
* Bridging C2 (0.1547 units) as two single-sided branches of twice its value, 4 units (0.90 pF) each
XCBP_0 N1P OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCBP_1 N1P OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCBP_2 N1P OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCBP_3 N1P OUTP sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCBN_0 N1N OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCBN_1 N1N OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCBN_2 N1N OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCBN_3 N1N OUTN sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
.ends ladder_core
