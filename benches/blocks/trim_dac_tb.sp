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
VT5 T5 0 0
X1 VDAC 0 IREF T0 T1 T2 T3 T4 T5 BN BP VCM trim_dac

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

* Both ends, each segment's first and last code, and the nominal code 32
let codes = vector(10)
let codes[1] = 4
let codes[2] = 15
let codes[3] = 16
let codes[4] = 31
let codes[5] = 32
let codes[6] = 47
let codes[7] = 48
let codes[8] = 59
let codes[9] = 63
let count = length(codes)
let icell_ua = vector(count)
let idac_ua = vector(count)
let bn_v = vector(count)
let bp_v = vector(count)
let vcm_v = vector(count)
let low_cm_v = vector(count)
let high_cm_v = vector(count)
let low_margin_v = vector(count)
let high_margin_v = vector(count)
let cm_error_mv = vector(count)
let law_ideal = vector(count)
let segment_units = vector(4)
let segment_units[0] = 45
let segment_units[1] = 30
let segment_units[2] = 20
let segment_units[3] = 40/3
let index = 0

* Step the code, no reset between steps
while index < count
  let rest = codes[index]
  let low_bits = rest - 16 * floor(rest / 16)
  let segment = floor(rest / 16)
  let law_ideal[index] = (32 + low_bits) / segment_units[segment]
  foreach weight 0 1 2 3 4 5
    let level = (rest - 2 * floor(rest / 2)) * supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest / 2)
  end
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

* Compare the code law with (32 + m)/N, both taken against code 32
let law = icell_ua / icell_ua[5]
let law_ideal = law_ideal / law_ideal[5]
let law_error_pct = 100 * (law / law_ideal - 1)
print codes law law_ideal law_error_pct

* Figures at the nominal code
let icell_32_ua = icell_ua[5]
let idac_32_ua = idac_ua[5]
let vcm_32_v = vcm_v[5]
let law_error_max_pct = vecmax(abs(law_error_pct))
print icell_32_ua idac_32_ua vcm_32_v law_error_max_pct
.endc
.end
