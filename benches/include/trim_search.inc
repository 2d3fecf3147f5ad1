* Replica search by the controller rule
.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(target) v(osc) v(n3p) v(n3n) i(vdd) v(n1p) v(n1n) v(n2p) v(n2n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)
save i(vb1p) i(vb1n) i(vb2p) i(vb2n) i(vb3p) i(vb3n)

* Read supply and target
op
let supply_value = v(vdd)
let target_value = v(target)
let half_value = v(vdd)/2
set supply = "$&supply_value"
set target = "$&target_value"
set half = "$&half_value"
echo "trim target $target counts at $supply V"

* Search the code on the replica by the controller's rule
* phase 0 binary search, 1 count at code 0, 3 done
set code = 0
set bit = 16
set phase = 0
set code_count = 0
set next_count = 0
set next_measured = 0
set search_failed = 0
while $phase < 3
  if $phase = 0
    let trial_value = $code + $bit
  else
    let trial_value = 0
  end
  set trial = "$&trial_value"

  * Apply the trial code, LSB first
  let rest = trial_value
  foreach weight 0 1 2 3 4
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest/2)
  end

  * Count eight replica periods after the settle time
  tran 20n 115u
  let first_edge = 0
  let ninth_edge = 0
  meas tran first_edge when v(osc)=$half rise=1 td=50u
  meas tran ninth_edge when v(osc)=$half rise=9 td=50u
  let count = floor((ninth_edge - first_edge)*16e6)
  * A trial with fewer than nine edges in the window leaves ninth_edge at 0 and
  * gives a negative count, which would read as a fast replica. Fail it instead.
  if count <= 0
    set search_failed = 1
  end
  echo "trial code $trial count $&count"

  * Decide as the controller does: keep a bit while the replica is slow.
  * The latest kept trial measured the final code and the latest cleared
  * trial measured code + 1, so only code 0 needs a count of its own.
  if $phase = 0
    if count > $target
      set code = "$trial"
      set code_count = "$&count"
    else
      set next_count = "$&count"
      set next_measured = 1
    end
    if $bit = 1
      set phase = 3
      if $code = 0
        set phase = 1
      end
    else
      let next_bit = $bit / 2
      set bit = "$&next_bit"
    end
  else
    set code_count = "$&count"
    set phase = 3
  end
end

* Keep code + 1 where its count lies nearer the target
if $next_measured = 1
  let below = abs($code_count - $target)
  let above = abs($next_count - $target)
  if above < below
    let final_value = $code + 1
    set code = "$&final_value"
  end
end
if $search_failed = 1
  set code = 11
end
echo "code = $code"
echo "search_failed = $search_failed"

* Leave the result for the post script, which voids every figure of a failed search
echo "code = $code" > trim_search.txt
echo "search_failed = $search_failed" >> trim_search.txt

* Hold the searched code with the replica off
let rest = $code
foreach weight 0 1 2 3 4
  let level = (rest - 2*floor(rest/2))*$supply
  alter vt{$weight} dc = $&level
  let rest = floor(rest/2)
end
alter @vtune[pulse] = [ 0 0 1u 2n 2n 1 2 ]
.endc
