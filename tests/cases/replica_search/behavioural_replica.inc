* Behavioural replica for the search's tests
* OSC runs at f0 + step x code, with the code read from the TRIM pins. The
* phase integrates the frequency on a 1 F capacitor, so a code change moves the
* frequency at once and the phase stays continuous. A zero f0 and step leave
* OSC low, as a dead replica does.
VDD VDD 0 {vdd}
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 0
VTUNE TUNE 0 pulse(0 {vdd} 1u 2n 2n 1 2)
VTARGET TARGET 0 {trim_target}
BCODE CODE 0 V = u(v(trim0) - {vdd/2}) + 2*u(v(trim1) - {vdd/2}) + 4*u(v(trim2) - {vdd/2})
+ + 8*u(v(trim3) - {vdd/2}) + 16*u(v(trim4) - {vdd/2})
BPHASE 0 PHASE I = u(v(tune) - {vdd/2}) * ({f0} + {step}*v(code))
CPHASE PHASE 0 1
BOSC OSC 0 V = {vdd/2} * (1 + tanh(20*sin(2*pi*v(phase) - 1)))
