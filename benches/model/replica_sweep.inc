* Replica at every code, started by TUNE as on the tester
.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(osc)
op
let supply_value = v(vdd)
let half_value = v(vdd)/2
set supply = "$&supply_value"
echo "replica threshold_v = $&half_value"
set code = 0
while $code < 32

  * Apply the code, LSB first
  let rest = $code
  foreach weight 0 1 2 3 4
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest/2)
  end

  * Keep the comparator's output from TUNE over the start and the first periods
  tran 20n 36u
  let osc_v = v(osc)
  wrdata replica_{$code}.dat osc_v
  echo "replica code $code"
  destroy all
  let next_code = $code + 1
  set code = "$&next_code"
end
.endc
