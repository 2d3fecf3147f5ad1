hyst_comp block testbench
.include build/models/tt.spice
.include cells/hyst_comp.spice
.option num_threads=1
.temp 27

* Corner values at the searched code (ss_cold: 1.7 V, 2.3 uA, 1.16 V; ff_hot: 1.9 V, 2.0 uA, 1.10 V)
.param vdd=1.8 icell=2.3u vcm=1.15

* Emulate the trim_dac bias
Ibp BP 0 {icell}
XMBP BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
Ibn VDD BN {icell}
XMBN BN BN BN_S 0 sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB5 BN_S VCM 0 0 sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
VCM VCM 0 {vcm}

* Supply the comparator through its own ammeter
VDD VDD 0 {vdd}
VCOMP VDD VDD_COMP 0

* Drive TUNE with a 2 ns edge through 1 kohm
VTUNE TUNE_SRC 0 PWL(0 0 5u 0 5.002u {vdd})
RTUNE TUNE_SRC TUNE 1k

* Drive a differential input about VCM
* A triangle of +-60 mV over 200 us finds both trip points, then a 0.15 V peak
* 250 kHz sine from 220 us gives the delays. 10 kohm stands for the replica.
VRAMP DIFF DIFF_SINE PWL(0 -0.06 10u -0.06 110u 0.06 210u -0.06 215u 0)
VSINE DIFF_SINE 0 SIN(0 0.15 250k 220u)
EINP INP_SRC VCM DIFF 0 0.5
EINN INN_SRC VCM DIFF 0 -0.5
RINP INP_SRC INP 10k
RINN INN_SRC INN 10k

* Load the comparator as the adc_bridge will
XCOMP VDD_COMP 0 INP INN OUT TUNE BN BP hyst_comp
COUT OUT 0 20f

.control
set num_threads=1
save v(out) v(diff) v(xcomp.swing) i(vcomp)
echo "hyst_comp: transient"
tran 10n 240u 0 10n

* Find the trip points on the triangle
let trip_rise_time = -1
let trip_fall_time = -1
meas tran trip_rise_time when v(out)=0.9 rise=1 td=10u > /dev/null
meas tran trip_fall_time when v(out)=0.9 fall=1 td=110u > /dev/null
if (trip_rise_time gt 10u) and (trip_rise_time lt 110u) and (trip_fall_time gt 110u) and (trip_fall_time lt 210u)
  meas tran trip_up find v(diff) at=trip_rise_time > /dev/null
  meas tran trip_down find v(diff) at=trip_fall_time > /dev/null
  let hyst_mv = (trip_up - trip_down) / 2 * 1000
  let offset_mv = (trip_up + trip_down) / 2 * 1000
  print hyst_mv offset_mv
else
  echo "hyst_comp: ERROR no trip inside the triangle"
end

* Measure the delays on the third sine cycle
let zero_rise = -1
let zero_fall = -1
let out_rise = -1
let out_fall = -1
meas tran zero_rise when v(diff)=0 rise=1 td=231u > /dev/null
meas tran zero_fall when v(diff)=0 fall=1 td=231u > /dev/null
meas tran out_rise when v(out)=0.9 rise=1 td=231u > /dev/null
meas tran out_fall when v(out)=0.9 fall=1 td=231u > /dev/null
if (zero_rise gt 0) and (zero_fall gt 0) and (out_rise gt zero_rise) and (out_fall gt zero_fall)
  let delay_rise_ns = (out_rise - zero_rise) * 1e9
  let delay_fall_ns = (out_fall - zero_fall) * 1e9
  print delay_rise_ns delay_fall_ns
else
  echo "hyst_comp: ERROR no output edge after the sine crossings"
end

* Measure the swing before the inverter
meas tran swing_high_v max v(xcomp.swing) from=224u to=240u > /dev/null
meas tran swing_low_v min v(xcomp.swing) from=224u to=240u > /dev/null
print swing_high_v swing_low_v

* Average the supply current with TUNE low and high
meas tran current_low avg i(vcomp) from=1u to=4.9u > /dev/null
meas tran current_high avg i(vcomp) from=224u to=240u > /dev/null
let idd_tune_low_na = current_low * 1e9
let idd_tune_high_ua = current_high * 1e6
print idd_tune_low_na idd_tune_high_ua

* Check OUT while TUNE is low
meas tran out_idle_v max v(out) from=1u to=4.9u > /dev/null
print out_idle_v
.endc
.end
