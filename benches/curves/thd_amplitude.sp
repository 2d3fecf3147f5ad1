natal_ladder distortion against input amplitude at the searched code
.include cells/replica_osc.spice
.include benches/trim_target.spice
.include benches/include/trim_circuit.inc
.include benches/include/trim_rule.inc
.include benches/include/trim_search.inc
.options sparse

.control
* Sweep the 50 kHz tone from 100 to 600 mVpp differential
* The source amplitude is the differential peak, so it is half the peak-to-peak value.
foreach mvpp 100 150 200 250 300 350 400 450 500 550 600
  let peak = $mvpp/2000
  alter @vinsin[sin] = [ 0 $&peak 50k 0 0 0 ]
  tran 50n 100u
  let vout = v(n3p) - v(n3n)
  wrdata thd_{$mvpp}.dat vout
  echo "tone $mvpp mVpp written"
end
.endc
.end
