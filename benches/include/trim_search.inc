* Replica search by the controller's rule, every trial in one transient
.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(target) v(osc)

* Read supply and target
op
let supply_value = v(vdd)
let target_value = v(target)
let half_value = v(vdd)/2
let rearm_value = v(vdd)/4
set supply = "$&supply_value"
set target = "$&target_value"
set half = "$&half_value"
set rearm = "$&rearm_value"
echo "trim target $target counts at $supply V"

* Start at the reset code, as the controller does when TUNE rises
let rest = $search_nominal_code
foreach weight 0 1 2 3 4
  let level = (rest - 2*floor(rest/2))*$supply
  alter vt{$weight} dc = $&level
  let rest = floor(rest/2)
end

* Wait out the settle time, then take every replica edge as the controller does
* Each wait stops on OSC falling under a quarter of the supply, then on OSC rising
* through half of it; the crossing time is interpolated between the last two points.
* A wait longer than the controller's time-out fails the search.
let settle_end = $search_start_s + $search_settle_cycles/$search_clock_hz
set settle_end_s = "$&settle_end"
stop when time > $settle_end_s
tran 20n 20m

* Vectors made before the transient stay in the operating point's plot, so the
* search's own are made here.
let half_value = $half
let watchdog = $search_timeout_cycles/$search_clock_hz
let deadline = $settle_end_s + watchdog
let count_start = 0
let edge_limit = 12*($search_skip_edges + $search_count_edges + 1)
let edge_number = 0

* stage 0 first edge after the settle, 1 skip, 2 count, 3 done
set stage = 0
set code = 0
set bit = $search_first_bit
set trial = $search_first_bit
set measuring_zero = 0
set edges = 0
set code_count = 0
set next_count = 0
set next_measured = 0
set search_failed = 0
while $stage < 3
  let edge_number = edge_number + 1
  if edge_number > edge_limit
    set search_failed = 1
    break
  end

  * Wait for OSC low, then for its next rising edge
  set deadline_s = "$&deadline"
  delete all
  stop when v(osc) < $rearm
  stop when time > $deadline_s
  resume
  let now = time[length(time)-1]
  if now >= deadline
    set search_failed = 1
    break
  end
  delete all
  stop when v(osc) > $half
  stop when time > $deadline_s
  resume
  let points = length(time)
  let now = time[points-1]
  if now >= deadline
    set search_failed = 1
    break
  end
  let osc_now = v(osc)
  let before = time[points-2]
  let osc_before = osc_now[points-2]
  let osc_after = osc_now[points-1]
  let edge_time = before + (half_value - osc_before)*(now - before)/(osc_after - osc_before)
  let deadline = edge_time + watchdog

  * First edge after the settle: apply the first trial code
  if $stage = 0
    set stage = 1
    set edges = 0
  else
    if $stage = 1
      * Skip the settling edges, then start counting on the next one
      if $edges = $search_skip_edges
        let count_start = edge_time
        set stage = 2
        set edges = 0
      else
        let next_edges = $edges + 1
        set edges = "$&next_edges"
      end
    else
      let next_edges = $edges + 1
      set edges = "$&next_edges"
      if $edges = $search_count_edges
        let count = floor((edge_time - count_start)*$search_clock_hz)
        echo "trial code $trial count $&count"
        set edges = 0
        set stage = 1

        * Decide as the controller does: keep a bit while the replica is slow.
        * The latest kept trial measured the final code and the latest cleared
        * trial measured code + 1, so only code 0 needs a count of its own.
        if $measuring_zero = 1
          set code_count = "$&count"
          set stage = 3
        else
          if count > $target
            set code = "$trial"
            set code_count = "$&count"
          else
            set next_count = "$&count"
            set next_measured = 1
          end
          if $bit = 1
            set stage = 3
            if $code = 0
              set measuring_zero = 1
              set trial = 0
              set stage = 1
            end
          else
            let next_bit = $bit/2
            set bit = "$&next_bit"
            let next_trial = $code + $bit
            set trial = "$&next_trial"
          end
        end
      end
    end
  end

  * Apply the trial code on this edge
  if $stage = 1
    if $edges = 0
      echo "trial code $trial applied at $&edge_time s"
      let rest = $trial
      foreach weight 0 1 2 3 4
        let level = (rest - 2*floor(rest/2))*$supply
        alter vt{$weight} dc = $&level
        let rest = floor(rest/2)
      end
    end
  end
end
delete all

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
  set code = $search_nominal_code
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
