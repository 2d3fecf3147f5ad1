* Replica at every code in one transient, the code stepped up on replica edges
.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(osc)

* Sweep settings
* TUNE rises at the controller's nominal code, and the sweep climbs to the top code,
* then starts again from code 0 and climbs to the code below the first. After TUNE
* rises the periods grow for about eight periods, so a start settles that long before
* its code is measured. The period that follows a step keeps up to a tenth of the
* step, and at a segment's first code it runs long by about 3% while the reference
* diode settles, so one period is skipped after every step. A code whose period comes
* out longer than the code's before is held for more periods, which tell a replica that
* runs slower at the top of the range from one that dies out.
* Times are printed as whole microseconds and a fraction, because echo keeps six digits.
set sweep_first_code = 32
set sweep_top_code = 63
set sweep_settle_edges = 8
set sweep_skip_edges = 1
set sweep_code_edges = 1
set sweep_check_edges = 4
set sweep_dying_drift = 0.003
set sweep_start_wait_s = 20e-6
set sweep_wait_periods = 3
set sweep_rearm_s = 1e-6

* Read supply and thresholds
op
let supply_value = v(vdd)
let half_value = v(vdd)/2
let rearm_value = v(vdd)/4
set supply = "$&supply_value"
set half = "$&half_value"
set rearm = "$&rearm_value"
echo "replica sweep settle_edges $sweep_settle_edges skip_edges $sweep_skip_edges code_edges $sweep_code_edges check_edges $sweep_check_edges"

* Apply the first code, with TUNE rising at 1 us
set code = $sweep_first_code
let rest = $code
foreach weight 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*$supply
  alter vt{$weight} dc = $&level
  let rest = floor(rest/2)
end
echo "replica tune code $code at 1 0"
stop when time > 1.01e-6
tran 20n 20m

* Vectors made before the transient stay in the operating point's plot, so the
* sweep's own are made here.
let half_value = $half
let tune_time = 1e-6
let deadline = tune_time + $sweep_start_wait_s
let last_edge = 0
let last_period = 0
let code_period = 0
let fresh_edges = 1 + $sweep_settle_edges + $sweep_code_edges
let step_edges = $sweep_skip_edges + $sweep_code_edges
let wait_number = 0
let wait_limit = 40*($sweep_settle_edges + ($sweep_top_code + 1)*(step_edges + 2))
let second_top = $sweep_first_code - 1
set top = $sweep_top_code
set ascent = 1
set needed = "$&fresh_edges"
set fresh = 1
set armed = 0
set edges = 0
set held = 0
set dead_in_row = 0
set ran = 0
set done = 0
while $done = 0
  let wait_number = wait_number + 1
  if wait_number > wait_limit
    echo "replica sweep stopped after $&wait_limit waits"
    break
  end

  * Wait for the next OSC level or the deadline
  set limit_s = "$&deadline"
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
  let timed_out = now gt deadline
  set restart = 0
  set ascent_over = 0

  if timed_out
    * No edge in time: the code is dead
    * Two dead codes in a row end an ascent, because the replica dies at the top
    * for want of headroom, which more current only makes worse. From code 0 that
    * holds only once a code has run.
    let whole_us = floor(now*1e6)
    let fraction_us = now*1e6 - whole_us
    echo "replica dead code $code at $&whole_us $&fraction_us"
    let next_dead = $dead_in_row + 1
    set dead_in_row = "$&next_dead"
    if $dead_in_row = 2
      if $ascent = 1
        set ascent_over = 1
      end
      if $ran = 1
        set ascent_over = 1
      end
    end
    if $code = $top
      set ascent_over = 1
    end
    if $ascent_over = 0
      let next_code = $code + 1
      set next = "$&next_code"
      set restart = 1
    end
  else
    if $armed = 0
      set armed = 1
    else
      * Replica edge, interpolated between the last two points
      set armed = 0
      let osc_now = v(osc)
      let before = time[points-2]
      let osc_before = osc_now[points-2]
      let osc_after = osc_now[points-1]
      let edge_time = before + (half_value - osc_before)*(now - before)/(osc_after - osc_before)
      let whole_us = floor(edge_time*1e6)
      let fraction_us = edge_time*1e6 - whole_us
      echo "replica edge code $code at $&whole_us $&fraction_us"
      if last_edge > 0
        let last_period = edge_time - last_edge
      end
      let last_edge = edge_time
      let next_edges = $edges + 1
      set edges = "$&next_edges"
      if $fresh = 1
        let deadline = edge_time + $sweep_start_wait_s
        if $edges > $sweep_settle_edges
          set fresh = 0
        end
      else
        let deadline = edge_time + $sweep_wait_periods*last_period
      end

      * Hold a code whose period grew against the code's before
      if $edges = $needed
        if $held = 0
          if code_period > 0
            if last_period > (1 + $sweep_dying_drift)*code_period
              let more_edges = $needed + $sweep_check_edges
              set needed = "$&more_edges"
              set held = 1
            end
          end
        end
      end

      * Step the code up on this edge once it has its periods
      if $edges = $needed
        set dead_in_row = 0
        set ran = 1
        set held = 0
        let code_period = last_period
        if $code = $top
          set ascent_over = 1
        else
          let next_code = $code + 1
          set code = "$&next_code"
          let rest = $code
          foreach weight 0 1 2 3 4 5
            let level = (rest - 2*floor(rest/2))*$supply
            alter vt{$weight} dc = $&level
            let rest = floor(rest/2)
          end
          echo "replica apply code $code at $&whole_us $&fraction_us"
          set needed = "$&step_edges"
          set edges = 0
        end
      end
    end
  end

  * The second ascent starts from code 0 and ends below the first code
  if $ascent_over = 1
    if $ascent = 1
      set ascent = 2
      set top = "$&second_top"
      set next = 0
      set ran = 0
      set dead_in_row = 0
      set restart = 1
    else
      set done = 1
    end
  end

  * Re-arm the start with TUNE low, and apply the next code meanwhile
  if $restart = 1
    let tune_fall = now + 10e-9
    set tune_fall_s = "$&tune_fall"
    let rearm_width = $sweep_rearm_s - 2e-9
    set rearm_width_s = "$&rearm_width"
    alter @vtune[pulse] = [ $supply 0 $tune_fall_s 2n 2n $rearm_width_s 1 ]
    let apply_time = tune_fall + $sweep_rearm_s/2
    set apply_s = "$&apply_time"
    delete all
    stop when time > $apply_s
    resume
    set code = $next
    let rest = $code
    foreach weight 0 1 2 3 4 5
      let level = (rest - 2*floor(rest/2))*$supply
      alter vt{$weight} dc = $&level
      let rest = floor(rest/2)
    end
    let tune_time = tune_fall + $sweep_rearm_s
    let whole_us = floor(tune_time*1e6)
    let fraction_us = tune_time*1e6 - whole_us
    echo "replica tune code $code at $&whole_us $&fraction_us"
    let deadline = tune_time + $sweep_start_wait_s
    let code_period = 0
    set needed = "$&fresh_edges"
    set fresh = 1
    set armed = 0
    set edges = 0
    set held = 0
  end
end
delete all
echo "replica sweep done"
.endc
