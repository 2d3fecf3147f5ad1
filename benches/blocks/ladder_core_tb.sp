ladder_core block testbench
.include build/models/tt.spice
.include cells/gm_kj.spice
.include cells/ladder_core.spice
.option num_threads=1
.temp 27

* Bias diodes at the cell current
* 2.15 uA puts the schematic core's edge at 250 kHz. The drawn core's wiring takes
* about 4% more, which the trim supplies.
.param icell=2.15u vcm=1.14
Ibp BP 0 {icell}
XMBP BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
Ibn VDD BN {icell}
XMBN BN BN T5 0 sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB5 T5 VCM 0 0 sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
VDD VDD 0 1.8
VCM VCM 0 {vcm}

* Differential drive about VCM
Vin IND 0 0 ac 1
EP INP VCM IND 0 0.5
EN INN VCM IND 0 -0.5
XL VDD 0 INP INN OUTP OUTN N1P N1N N2P N2N N1P N1N N2P N2N OUTP OUTN BN BP ladder_core

.control
op
print v(outp) v(outn) v(n1p) v(n2p) v(bn) v(bp)
ac dec 100 1k 10Meg
let h = (v(outp)-v(outn))
let hdb = vdb(outp,outn)
meas ac g1k find hdb at=1k
meas ac g50k find hdb at=50k
meas ac g250k find hdb at=250k
let thr = g1k - 3
meas ac edge when hdb=thr cross=1
let rel = g250k - g50k
print rel
meas ac gmax max hdb from=625k to=10Meg
.endc
.end
