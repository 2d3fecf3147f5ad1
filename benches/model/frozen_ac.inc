* Ladder response at the frozen codes, at the row's temperature
.control
set wr_vecnames
set wr_singlescale

* Go straight to gmin stepping, as the ladder's AC at every code does
option noopiter
op
let supply_value = v(vdd)
set supply = "$&supply_value"
foreach trial $frozen_codes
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
