gm_kj block testbench
.include build/models/tt.spice
.include cells/gm_kj.spice
.option num_threads=1
.temp 27

* Bias diodes at the cell current
.param icell=2.3u vcm=1.15
Ibp BP 0 {icell}
XMBP BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
Ibn VDD BN {icell}
XMBN BN BN T5 0 sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB5 T5 VCM 0 0 sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
VDD VDD 0 1.8
VCM VCM 0 {vcm}

* Differential drive about VCM, outputs held at VCM
Vin IND 0 0
EP INP VCM IND 0 0.5
EN INN VCM IND 0 -0.5
VOP OUTP VCM 0
VON OUTN VCM 0
X1 VDD 0 INP INN OUTP OUTN VCM VCM BN BP gm_kj

.control
op
print v(bn) v(bp) v(x1.sp) v(x1.tail)
dc vin -0.3 0.3 0.005
let iout = (i(vop)-i(von))/2
let g = deriv(iout)
meas dc g0 find g at=0
meas dc g100 find g at=0.1
meas dc gm100 find g at=-0.1
meas dc g150 find g at=0.15
let flat = g150/g0
print flat
.endc
.end
