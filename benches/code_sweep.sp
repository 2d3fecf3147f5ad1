* natal_ladder replica window and filter edge at every trim code
* The including deck sets window_codes. A list of codes times the replica from a fresh
* start at each of them, on the circuit without its ladder. An empty list sweeps the
* filter at every code, on the whole circuit.
.control
set wr_vecnames
set wr_singlescale

* Read supply and target
* Every operating point of the whole circuit needs gmin stepping, so the plain
* Newton iterations are skipped to save their time at each code.
option noopiter
op
let supply_value = v(vdd)
let target_value = v(target)
set supply = "$&supply_value"
set target = "$&target_value"
echo "code sweep at $supply V, trim target $target counts"

* Record the replica from TUNE to 115 us at each window code
foreach code $window_codes
  let rest = $code
  foreach weight 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest/2)
  end
  save v(vdd) v(osc)
  tran 20n 115u
  let osc = v(osc)
  let supply_line = v(vdd)
  wrdata window_{$code}.dat osc supply_line
  echo "code sweep window code $code"
  destroy all
end

if $#window_codes = 0
  save v(n3p) v(n3n)
  set code = 0
  repeat 64

    * Apply the code, LSB first
    let rest = $code
    foreach weight 0 1 2 3 4 5
      let level = (rest - 2*floor(rest/2))*$supply
      alter vt{$weight} dc = $&level
      let rest = floor(rest/2)
    end

    * Sweep the filter with the replica off
    ac dec 50 1k 20Meg
    let gain_db = vdb(n3p,n3n)
    let code_column = 0*gain_db + $code
    let target_column = 0*gain_db + $target

    * Append one block per code under a single header
    wrdata code_sweep.dat gain_db code_column target_column
    set appendwrite
    unset wr_vecnames
    echo "code sweep ac code $code"

    destroy all
    let next_code = $code + 1
    set code = "$&next_code"
  end
  unset appendwrite
end
.endc
