* Behavioural replica for the search's tests
* OSC runs at f0 + step x code while the code read from the TRIM pins lies in
* low_code to high_code and is not dead_code. The phase integrates the frequency
* on a 1 F capacitor, so a code change moves the frequency at once and the phase
* stays continuous.
* A code outside the window stops the replica with OSC low, and it stays stopped,
* whatever the code, until TUNE falls and rises again, as the transistor replica
* needs its start kick. A zero f0 and step leave OSC low, as a dead replica does.
VDD VDD 0 {vdd}
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 0
VT5 TRIM5 0 0
VTUNE TUNE 0 pulse(0 {vdd} 1u 2n 2n 1 2)
VTARGET TARGET 0 {trim_target}
BCODE CODE 0 V = u(v(trim0) - {vdd/2}) + 2*u(v(trim1) - {vdd/2}) + 4*u(v(trim2) - {vdd/2})
+ + 8*u(v(trim3) - {vdd/2}) + 16*u(v(trim4) - {vdd/2}) + 32*u(v(trim5) - {vdd/2})

* Running window and stop latch
BINSIDE INSIDE 0 V = u(v(code) - {low_code} + 0.5) * u({high_code} + 0.5 - v(code))
+ * (1 - u(0.5 - abs(v(code) - {dead_code})))
BSTOP STOP_SET 0 V = u(v(tune) - {vdd/2}) * u(v(stop) + 1 - v(inside) - 0.5)
RSTOP STOP_SET STOP 1k
CSTOP STOP 0 1p
BRUN RUN 0 V = u(v(tune) - {vdd/2}) * v(inside) * (1 - u(v(stop) - 0.5))

* Oscillator
BPHASE 0 PHASE I = v(run) * ({f0} + {step}*v(code))
CPHASE PHASE 0 1
* keeps the operating point regular
RPHASE PHASE 0 1e12
BOSC OSC 0 V = v(run) * {vdd/2} * (1 + tanh(20*sin(2*pi*v(phase) - 1)))
