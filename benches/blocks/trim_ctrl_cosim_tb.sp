trim_ctrl d_cosim smoke test
.option num_threads=1

* Replica frequency at code 32
.param f_nominal = 208k

* Tester clock, reset and start with 2 ns edges
vclk clk 0 pulse(0 1.8 0 2n 2n 29.25n 62.5n)
vrst rst_n 0 pwl(0 0 1u 0 1.002u 1.8)
vstart start 0 pwl(0 0 5u 0 5.002u 1.8 6u 1.8 6.002u 0)

* Behavioural replica
* Phase in cycles integrates a code-dependent frequency while tune is high. The
* frequency follows trim_dac's current, (32 + low four bits) over 45, 30, 20 or 13 1/3
* units for the top two bits, to the 0.55th power.
* The squaring keeps edges near 60 ns wide, so the bridge sees a clean step.
bfrequency 0 phase i = f_nominal * v(tune) / 1.8
+ * pow((32 + (8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / 1.8)
+ / (1.6 * (45 - 15*v(trim4)/1.8 - 25*v(trim5)/1.8 + 25/3*v(trim4)*v(trim5)/3.24)), 0.55)
cphase phase 0 1
rphase phase 0 1e12
bosc osc 0 v = 0.9 + 0.9 * tanh(20 * sin(2 * pi * v(phase)))

* Controller in Icarus
* One threshold for both levels, because a band between them gives X, and
* an X on clk would clock the logic twice.
ain [clk rst_n start osc] [clk_d rst_n_d start_d osc_d] to_logic
atrim [clk_d rst_n_d start_d osc_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d tune_d done_d fail_d] trim_ctrl_cosim
aout [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d tune_d done_d fail_d] [trim5 trim4 trim3 trim2 trim1 trim0 tune done fail] to_analog

.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.5n fall_delay=0.5n
.model trim_ctrl_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/trim_ctrl.vvp"]
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=2n t_fall=2n

.control
save clk trim5 trim4 trim3 trim2 trim1 trim0 tune done fail phase
tran 5n 450u
meas tran bit5 find v(trim5) at=449u
meas tran bit4 find v(trim4) at=449u
meas tran bit3 find v(trim3) at=449u
meas tran bit2 find v(trim2) at=449u
meas tran bit1 find v(trim1) at=449u
meas tran bit0 find v(trim0) at=449u
meas tran done_level find v(done) at=449u
meas tran fail_level find v(fail) at=449u
meas tran done_time when v(done)=0.9 rise=1
let code_value = 32*(bit5 gt 0.9) + 16*(bit4 gt 0.9) + 8*(bit3 gt 0.9) + 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
let done_value = done_level gt 0.9
let fail_value = fail_level gt 0.9
let search_cycles = floor((done_time - 5u) / 62.5n)
echo "code = $&code_value"
echo "done = $&done_value"
echo "fail = $&fail_value"
echo "search_cycles = $&search_cycles"
.endc
.end
