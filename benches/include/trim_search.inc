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

* Start at the nominal code, as the controller does when TUNE rises
let rest = $search_nominal_code
foreach weight 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*$supply
  alter vt{$weight} dc = $&level
  let rest = floor(rest/2)
end

* Run up to TUNE's rise
stop when time > $search_start_s
tran 20n 20m

* Vectors made before the transient stay in the operating point's plot, so the
* search's own are made here.
let half_value = $half
let clock_period = 1/$search_clock_hz
let watchdog = $search_timeout_cycles*clock_period
let rearm_time = $search_rearm_cycles*clock_period
let settle_time = $search_settle_cycles*clock_period
let settle_end = $search_start_s + settle_time
let deadline = $search_start_s + watchdog
let limit = 0
let now = 0
let edge_time = 0
let count_start = 0
* Two waits a period, eight trials, each at most 64 settle edges and 12 more
let wait_limit = 2*8*($search_settle_cycles/16 + $search_skip_edges + $search_count_edges + 2)
let wait_number = 0

* Search state
* stage 0 settle wait, 1 skip, 2 count, 3 done. A wait for an edge first sees OSC
* fall under a quarter of the supply (armed), then rise through half of it.
set stage = 0
set settled = 0
set armed = 0
set code = 0
set bit = $search_first_bit
set trial = $search_first_bit
set measuring_zero = 0
set edges = 0
set code_count = 0
set next_count = 0
set next_measured = 0
set on_pins = 0
set any_edge = 0
set search_failed = 0
while $stage < 3
  let wait_number = wait_number + 1
  if wait_number > wait_limit
    echo "search stopped after $&wait_limit waits"
    set search_failed = 1
    break
  end

  * Wait for the settle's end, the deadline or the next OSC level
  if $stage = 0
    if $settled = 0
      let limit = settle_end
    else
      let limit = deadline
    end
  else
    let limit = deadline
  end
  set limit_s = "$&limit"
  delete all
  if $armed = 0
    stop when v(osc) < $rearm
  else
    stop when v(osc) > $half
  end
  stop when time > $limit_s
  resume
  let points = length(time)
  let now = time[points-1]
  let timed_out = now gt limit

  if timed_out
    if $stage = 0 and $settled = 0
      set settled = 1
    else
      * Dead trial: clear its bit and forget the count of code + 1
      echo "trial code $trial dead at $&now s"
      set next_measured = 0
      set restart = 1
      if $measuring_zero = 1
        set restart = 0
        set stage = 3
      else
        if $bit = 1
          set restart = 0
          set stage = 3
          if $code = 0
            set measuring_zero = 1
            set trial = 0
            set restart = 1
          end
        else
          let next_bit = $bit/2
          set bit = "$&next_bit"
          let next_trial = $code + $bit
          set trial = "$&next_trial"
        end
      end

      * Re-arm the replica's start with TUNE low, and apply the next trial meanwhile
      * TUNE falls 10 ns after the stop, so that the pulse's first corner lies ahead of
      * the simulator's time when the source is altered.
      if $restart = 1
        let tune_fall = now + 10e-9
        set tune_fall_s = "$&tune_fall"
        let rearm_s = rearm_time - 2e-9
        set rearm_width_s = "$&rearm_s"
        alter @vtune[pulse] = [ $supply 0 $tune_fall_s 2n 2n $rearm_width_s 1 ]
        let apply_time = tune_fall + rearm_time/2
        set apply_s = "$&apply_time"
        delete all
        stop when time > $apply_s
        resume
        let points = length(time)
        let now = time[points-1]
        echo "trial code $trial applied at $&now s"
        let rest = $trial
        foreach weight 0 1 2 3 4 5
          let level = (rest - 2*floor(rest/2))*$supply
          alter vt{$weight} dc = $&level
          let rest = floor(rest/2)
        end
        let tune_rise = tune_fall + rearm_time
        let settle_end = tune_rise + settle_time
        let deadline = tune_rise + watchdog
        set stage = 0
        set settled = 0
        set armed = 0
        set edges = 0
        set on_pins = 1
      end
    end
  else
    if $armed = 0
      set armed = 1
    else
      * Replica edge, interpolated between the last two points
      set armed = 0
      set any_edge = 1
      let osc_now = v(osc)
      let before = time[points-2]
      let osc_before = osc_now[points-2]
      let osc_after = osc_now[points-1]
      let edge_time = before + (half_value - osc_before)*(now - before)/(osc_after - osc_before)
      let deadline = edge_time + watchdog
      set apply = 0

      * First edge after the settle: apply the pending trial code
      * A trial that follows a dead one went on while TUNE was low.
      if $stage = 0
        if $settled = 1
          set stage = 1
          set edges = 0
          if $on_pins = 0
            set apply = 1
          end
        end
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
            set apply = 1

            * Keep a bit while the replica is slow
            * The latest kept trial measured the final code and the latest cleared,
            * measured trial code + 1, so only code 0 needs a count of its own.
            if $measuring_zero = 1
              set code_count = "$&count"
              set stage = 3
              set apply = 0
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
                set apply = 0
                if $code = 0
                  set measuring_zero = 1
                  set trial = 0
                  set stage = 1
                  set apply = 1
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
      if $apply = 1
        set on_pins = 0
        echo "trial code $trial applied at $&edge_time s"
        let rest = $trial
        foreach weight 0 1 2 3 4 5
          let level = (rest - 2*floor(rest/2))*$supply
          alter vt{$weight} dc = $&level
          let rest = floor(rest/2)
        end
      end
    end
  end
end
delete all

* Keep code + 1 where its count lies nearer the target, never past the top code
if $next_measured = 1
  let below = abs($code_count - $target)
  let above = abs($next_count - $target)
  if above < below
    if $code < $search_top_code
      let final_value = $code + 1
      set code = "$&final_value"
    end
  end
end

* Fail only when no trial gave a replica edge
if $any_edge = 0
  set search_failed = 1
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
foreach weight 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*$supply
  alter vt{$weight} dc = $&level
  let rest = floor(rest/2)
end
alter @vtune[pulse] = [ 0 0 1u 2n 2n 1 2 ]
.endc
