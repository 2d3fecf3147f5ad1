replica_osc block testbench
.include build/models/tt.spice
.include cells/gm_kj.spice
.include cells/replica_osc.spice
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

* Supply each block through its own ammeter
VDD VDD 0 {vdd}
VREPLICA VDD VDD_REPLICA 0
VCOMP VDD VDD_COMP 0

* Drive TUNE with a 2 ns edge through 1 kohm
VTUNE TUNE_SRC 0 PWL(0 0 5u 0 5.002u {vdd})
RTUNE TUNE_SRC TUNE 1k

* Load the replica with its comparator
XREPLICA VDD_REPLICA 0 OUTP OUTN BN BP TUNE replica_osc
XCOMP VDD_COMP 0 OUTP OUTN OSC TUNE BN BP hyst_comp
COSC OSC 0 20f

.control
set num_threads=1
save v(outp) v(outn) v(tune) v(osc) i(vreplica)

* Run 100 us past the TUNE edge
echo "replica_osc: start-up transient"
tran 10n 105u 0 10n
let vd = v(outp) - v(outn)
let tune_edge = -1
meas tran tune_edge when v(tune)=0.9 rise=1 > /dev/null
let last_rise = -1
meas tran last_rise when vd=0 rise=last td=tune_edge > /dev/null

* Collect the rising zero crossings
let crossing = vector(120) * 0
let count = 0
let this_rise = -1
while (this_rise lt last_rise) and (count lt 120)
  let k = count + 1
  meas tran this_rise when vd=0 rise=$&k td=tune_edge > /dev/null
  let crossing[count] = this_rise
  let count = count + 1
end

if (tune_edge lt 0) or (count lt 20)
  echo "replica_osc: ERROR fewer than 20 cycles after TUNE, no figures"
else
  * Measure the period and amplitude of each cycle
  let cycles = count - 1
  let period = vector(cycles) * 0
  let amplitude = vector(cycles) * 0
  let i = 0
  while i lt cycles
    let t_from = crossing[i]
    let t_to = crossing[i + 1]
    let swing = 0
    meas tran swing pp vd from=$&t_from to=$&t_to > /dev/null
    let period[i] = t_to - t_from
    let amplitude[i] = swing / 2
    let i = i + 1
  end

  * Take final values from the last three cycles
  let final_period = (period[cycles - 1] + period[cycles - 2] + period[cycles - 3]) / 3
  let final_amplitude = (amplitude[cycles - 1] + amplitude[cycles - 2] + amplitude[cycles - 3]) / 3

  * Count the start as settled after the last cycle out of tolerance
  let settled_at = crossing[0]
  let i = 0
  while i lt cycles
    let period_error = abs(period[i] / final_period - 1)
    let amplitude_error = abs(amplitude[i] / final_amplitude - 1)
    if (period_error gt 0.005) or (amplitude_error gt 0.1)
      let settled_at = crossing[i + 1]
    end
    let i = i + 1
  end
  let start_us = (settled_at - tune_edge) * 1e6
  let freq_khz = 1e-3 / final_period
  let amplitude_v = final_amplitude
  print start_us freq_khz amplitude_v

  * Compare the comparator period with the replica's over 16 cycles
  let window_start = crossing[cycles - 17]
  let window_end = crossing[cycles - 1]
  let osc_first = -1
  let osc_last = -1
  meas tran osc_first when v(osc)=0.9 rise=1 td=window_start > /dev/null
  meas tran osc_last when v(osc)=0.9 rise=1 td=window_end > /dev/null
  let replica_period_us = (window_end - window_start) / 16 * 1e6
  let comp_period_us = (osc_last - osc_first) / 16 * 1e6
  if (osc_first gt 0) and (osc_last gt osc_first)
    let period_error_pct = abs(comp_period_us / replica_period_us - 1) * 100
    print replica_period_us comp_period_us period_error_pct
  else
    echo "replica_osc: ERROR no comparator edges"
  end
end

* Average the supply current with TUNE low and high
meas tran current_low avg i(vreplica) from=1u to=4.9u > /dev/null
meas tran current_high avg i(vreplica) from=85u to=105u > /dev/null
let idd_tune_low_na = current_low * 1e9
let idd_tune_high_ua = current_high * 1e6
print idd_tune_low_na idd_tune_high_ua

* Sweep the bias current from 0.5 to 1.5 times nominal
* Loop state lives in the const plot because every run opens a new plot.
setplot const
let nominal = @ibn[dc]
let sweep_index = 0
let sweep_missing = 0
let sweep_freq = vector(5) * 0
while sweep_index lt 5
  let bias = nominal * (0.5 + 0.25 * sweep_index)
  echo "replica_osc: sweep point $&sweep_index, bias $&bias A"
  alterparam icell = $&bias
  reset
  tran 10n 80u 0 10n
  let vd = v(outp) - v(outn)
  let sweep_start = -1
  let sweep_end = -1
  meas tran sweep_start when vd=0 rise=1 td=45u > /dev/null
  meas tran sweep_end when vd=0 rise=5 td=45u > /dev/null
  if sweep_end gt sweep_start
    let const.sweep_freq[sweep_index] = 4e-3 / (sweep_end - sweep_start)
  else
    echo "replica_osc: ERROR no oscillation at sweep point $&sweep_index"
    let const.sweep_missing = sweep_missing + 1
  end
  let const.sweep_index = sweep_index + 1
end
setplot const
if sweep_missing eq 0
  let freq_khz_050 = sweep_freq[0]
  let freq_khz_075 = sweep_freq[1]
  let freq_khz_100 = sweep_freq[2]
  let freq_khz_125 = sweep_freq[3]
  let freq_khz_150 = sweep_freq[4]
  print freq_khz_050 freq_khz_075 freq_khz_100 freq_khz_125 freq_khz_150
  let monotonic = (freq_khz_075 gt freq_khz_050) and (freq_khz_100 gt freq_khz_075) and (freq_khz_125 gt freq_khz_100) and (freq_khz_150 gt freq_khz_125)
  print monotonic
end
.endc
.end
