natal_ladder whole circuit, trimmed by the controller, then two tones
.include cells/natal_ladder.spice
.include cells/replica_osc.spice
.include build/kit/inv_1.spice

* Supply and reference
VDD VDD 0 {vdd}
XREF VDD 0 IREF cgm_ref

* Filter macro
X1 VDD 0 INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TUNE OSC natal_ladder

* Two 50 mV tones at 50 kHz and 250 kHz, from VCM through 1 kohm per side
VTONE1 TONE1 0 sin(0 0.05 50k)
VTONE2 TONES TONE1 sin(0 0.05 250k)
EINP INPS VCM TONES 0 0.5
EINN INNS VCM TONES 0 -0.5
RINP INPS INP 1k
RINN INNS INN 1k

* Next stage input, 100 fF per side
COUTP OUTP 0 100f
COUTN OUTN 0 100f

* Tester reset and start through 50 ohm with 2 ns edges
VRST RSTS 0 pwl(0 0 1u 0 1.002u {vdd})
RRST RSTS RST_N 50
VSTART STARTS 0 pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0)
RSTART STARTS START 50

* Controller in Icarus through d_cosim, with the 16 MHz tester clock on the logic side
* One threshold for both levels, because a band between them gives X.
AIN [RST_N START OSC] [RST_N_D START_D OSC_D] to_logic
ATRIM [RST_N_D START_D OSC_D] [T5_D T4_D T3_D T2_D T1_D T0_D TUNE_D DONE_D FAIL_D] trim_ctrl_cosim
AOUT [T5_D T4_D T3_D T2_D T1_D T0_D TUNE_D DONE_D FAIL_D] [T5B T4B T3B T2B T1B T0B TUNEB DONE FAIL] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
* Outputs leave 25 ns after their clock edge, longer than the 20 ns step limit of the transient.
* A shorter delay lets d_cosim cut back a step that Icarus has already run past, and the Icarus shim then prints time reversal errors.
.model trim_ctrl_cosim d_cosim delay=25n simulation="ivlng" sim_args=["$ROOT/build/rtl/clocked_trim_ctrl.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* Kit inverter pairs from the controller's outputs to the macro
XT5A T5B VSS VSS VDD VDD T5M sky130_fd_sc_hd__inv_1
XT5B T5M VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__inv_1
XT4A T4B VSS VSS VDD VDD T4M sky130_fd_sc_hd__inv_1
XT4B T4M VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__inv_1
XT3A T3B VSS VSS VDD VDD T3M sky130_fd_sc_hd__inv_1
XT3B T3M VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__inv_1
XT2A T2B VSS VSS VDD VDD T2M sky130_fd_sc_hd__inv_1
XT2B T2M VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__inv_1
XT1A T1B VSS VSS VDD VDD T1M sky130_fd_sc_hd__inv_1
XT1B T1M VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__inv_1
XT0A T0B VSS VSS VDD VDD T0M sky130_fd_sc_hd__inv_1
XT0B T0M VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__inv_1
XTUA TUNEB VSS VSS VDD VDD TUNEM sky130_fd_sc_hd__inv_1
XTUB TUNEM VSS VSS VDD VDD TUNE sky130_fd_sc_hd__inv_1
VSS VSS 0 0

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(tune) v(done) v(fail) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
save v(x1.rop) v(x1.ron) v(inp) v(inn) v(outp) v(outn)

* Trim until DONE rises
* The step limit keeps the tones' integration error near 0.001 dB at 250 kHz.
stop when v(done) > 0.9
tran 20n 2m 0 20n

* Run on through the tone window, 30 to 50 us after DONE
let last = length(time) - 1
let done_level = v(done)[last]
if done_level > 0.9
  let window_end = time[last] + 52u
  delete all
  stop when time > $&window_end
  resume
end

* Write the simulator's own points
let supply = v(vdd)
let tune = v(tune)
let done = v(done)
let fail = v(fail)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
let replica = v(x1.rop) - v(x1.ron)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata function_tran.dat supply tune done fail trim0 trim1 trim2 trim3 trim4 trim5 replica vin vout
.endc
.end
