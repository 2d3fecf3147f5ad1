trim_dac block testbench
.include build/models/tt.spice
.include cells/trim_dac.spice
.include cells/gm_kj.spice
.option num_threads=1
.temp 27

* Supplies, the dac on its own
VDAC VDAC 0 1.8
VDD VDD 0 1.8
IREF 0 IREF 1.47u

* Trim code, stepped below
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
X1 VDAC 0 IREF T0 T1 T2 T3 T4 BN BP VCM trim_dac

* Cell current copy
XPT DT BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
VTEST DT 0 1.3

* Cell with outputs held at VCM through buffers
EOP OUTP 0 VCM 0 1
EON OUTN 0 VCM 0 1
XC VDD 0 VCM VCM OUTP OUTN VCM VCM BN BP gm_kj

* Cell with free outputs sensing themselves
XF VDD 0 VCM VCM FP FN FP FN BN BP gm_kj

.control
save all @m.xc.xm3p.msky130_fd_pr__nfet_01v8[vdsat] @m.xc.xm4p.msky130_fd_pr__pfet_01v8[vdsat]
set width = 200
let supply = @vdd[dc]
let codes = vector(6)
let codes[1] = 3
let codes[2] = 12
let codes[3] = 16
let codes[4] = 22
let codes[5] = 31
let icell_ua = vector(6)
let idac_ua = vector(6)
let bn_v = vector(6)
let bp_v = vector(6)
let vcm_v = vector(6)
let low_cm_v = vector(6)
let high_cm_v = vector(6)
let low_margin_v = vector(6)
let high_margin_v = vector(6)
let cm_error_mv = vector(6)
let index = 0

* Step the code, no reset between steps
while index < 6
  let rest = codes[index]
  let bit0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit3 = rest - 2 * floor(rest / 2)
  let bit4 = floor(rest / 2)
  alter vt0 dc = bit0 * supply
  alter vt1 dc = bit1 * supply
  alter vt2 dc = bit2 * supply
  alter vt3 dc = bit3 * supply
  alter vt4 dc = bit4 * supply
  op

  * Take the bias and the cell headroom
  let icell_ua[index] = 1e6 * i(vtest)
  let idac_ua[index] = -1e6 * i(vdac)
  let bn_v[index] = v(bn)
  let bp_v[index] = v(bp)
  let vcm_v[index] = v(vcm)
  let low_cm_v[index] = v(vcm) - v(xc.sp) + @m.xc.xm3p.msky130_fd_pr__nfet_01v8[vdsat] + v(xc.tail) + 0.075
  let high_cm_v[index] = supply - abs(@m.xc.xm4p.msky130_fd_pr__pfet_01v8[vdsat]) - 0.075
  let cm_error_mv[index] = 1000 * (v(fp) - v(vcm))
  let index = index + 1
end
let low_margin_v = vcm_v - low_cm_v
let high_margin_v = high_cm_v - vcm_v

* Report the bias at each code
print codes icell_ua idac_ua bn_v bp_v vcm_v
print codes low_cm_v high_cm_v low_margin_v high_margin_v cm_error_mv

* Compare the code law with (7 + code)/19
let law = icell_ua / icell_ua[2]
let law_ideal = (7 + codes) / 19
let law_error_pct = 100 * (law / law_ideal - 1)
print codes law law_ideal law_error_pct

* Figures at the nominal code
let icell_12_ua = icell_ua[2]
let idac_12_ua = idac_ua[2]
let vcm_12_v = vcm_v[2]
let law_error_max_pct = vecmax(abs(law_error_pct))
print icell_12_ua idac_12_ua vcm_12_v law_error_max_pct
.endc
.end
