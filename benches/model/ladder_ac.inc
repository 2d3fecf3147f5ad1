* Ladder response at the listed codes
.control
set wr_vecnames
set wr_singlescale

* Go straight to gmin stepping, which every operating point of the whole circuit
* needs, to save the failed plain Newton iterations at each code.
option noopiter
op
let supply_value = v(vdd)
set supply = "$&supply_value"
foreach trial $ladder_codes
  let rest = $trial
  foreach weight 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest/2)
  end
  ac dec 100 1k 2Meg
  let gain_db = vdb(n3p,n3n)
  wrdata model_ac_{$trial}.dat gain_db
  echo "ladder ac code $trial"
end
.endc
