natal_ladder replica frequency and filter edge at every trim code
.include cells/replica_osc.spice
.include benches/trim_target.spice
.include benches/include/trim_circuit.inc
.options sparse

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(target) v(osc) v(n3p) v(n3n)

* Read supply and target
op
let supply_value = v(vdd)
let target_value = v(target)
let half_value = v(vdd)/2
set supply = "$&supply_value"
set target = "$&target_value"
set half = "$&half_value"
echo "code sweep at $supply V, trim target $target counts"

set code = 0
repeat 32

  * Apply the code, LSB first
  let rest = $code
  foreach weight 0 1 2 3 4
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest/2)
  end

  * Time eight replica periods after the settle time, as the search does
  * A code whose replica never runs keeps both times at zero, because a failed meas leaves the vector as it was.
  tran 20n 115u
  let first_edge = 0
  let ninth_edge = 0
  meas tran first_edge when v(osc)=$half rise=1 td=50u
  meas tran ninth_edge when v(osc)=$half rise=9 td=50u
  set first = "$&first_edge"
  set ninth = "$&ninth_edge"
  let count = floor((ninth_edge - first_edge)*16e6)
  echo "code $code count $&count"

  * Sweep the filter with the replica off
  ac dec 50 1k 20Meg
  let gain_db = vdb(n3p,n3n)
  let code_column = 0*gain_db + $code
  let first_column = 0*gain_db + $first
  let ninth_column = 0*gain_db + $ninth
  let target_column = 0*gain_db + $target

  * Append one block per code under a single header
  wrdata code_sweep.dat gain_db code_column first_column ninth_column target_column
  set appendwrite
  unset wr_vecnames

  destroy all
  let next_code = $code + 1
  set code = "$&next_code"
end
unset appendwrite
.endc
.end
