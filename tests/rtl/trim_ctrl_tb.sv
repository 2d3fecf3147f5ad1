// Trim controller testbench

`timescale 1ns/1ps

module trim_ctrl_tb;

  parameter int TARGET = 487;

  localparam real CLOCK_NS       = 62.5;
  localparam int  SETTLE_CYCLES  = 1024;
  localparam int  TIMEOUT_CYCLES = 2048;
  localparam int  REARM_CYCLES   = 16;
  localparam int  NOMINAL_CODE   = 32;
  localparam int  COUNT_EDGES    = 8;
  localparam int  TRIAL_EDGES    = 11;
  localparam int  CASE_CYCLES    = 40000;
  localparam int  TRIALS         = 16;

  // Replica period for a count equal to TARGET
  localparam real TARGET_PERIOD_NS = TARGET * CLOCK_NS / COUNT_EDGES;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       osc = 1'b0;
  wire  [5:0] code;
  wire        tune;
  wire        done;
  wire        fail;

  trim_ctrl #(.TARGET(TARGET)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .osc(osc),
    .code(code), .tune(tune), .done(done), .fail(fail)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // Replica model settings
  real    period_at_nominal;   // ns at code 32
  logic   replica_alive = 1'b0;
  int     dead_from;           // codes dead_from to dead_to give no edge
  int     dead_to;
  real    start_delay_ns;      // from tune to the first edge
  int     stop_after_edges;    // 0 runs for ever, else edges after each rise of tune
  real    high_ns;             // 0 gives a square wave
  logic   clock_aligned;       // first edge on a clk rising edge
  int     replica_edges;
  integer seed = 20240611;

  int passed = 0;
  int failed = 0;

  // Cell current of the mirror in reference units
  function automatic real mirror(input int trial);
    real divider;
    case (trial >> 4)
      0:       divider = 45.0;
      1:       divider = 30.0;
      2:       divider = 20.0;
      default: divider = 40.0 / 3.0;
    endcase
    return (32 + (trial & 15)) / divider;
  endfunction

  function automatic real replica_period(input int trial);
    return period_at_nominal * (mirror(NOMINAL_CODE) / mirror(trial)) ** 0.55;
  endfunction

  function automatic real ideal_count(input int trial);
    return COUNT_EDGES * replica_period(trial) / CLOCK_NS;
  endfunction

  function automatic logic runs(input int trial);
    return replica_alive && !(trial >= dead_from && trial <= dead_to);
  endfunction

  function automatic real abs_real(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Run the replica while tune is high and its code runs
  // After a code change the model runs 30% slow for two whole cycles, so a
  // count that starts before the third rising edge comes out wrong. A dead code
  // stops it, and only a new rise of tune at a running code starts it again.
  localparam int  DISTURBED_CYCLES = 2;
  localparam real DISTURBED_SCALE  = 1.3;

  initial begin : replica
    real        period;
    real        high;
    real        phase;
    logic [5:0] last_code;
    int         disturbed;
    real        waited;
    real        step;
    forever begin
      osc = 1'b0;
      wait (tune === 1'b1);
      replica_edges = 0;
      phase = replica_period(NOMINAL_CODE) * ($unsigned($random(seed)) % 1000) / 1000.0;
      if (clock_aligned) begin
        @(posedge clk);
        phase = 0.0;
      end

      // Start afresh if tune drops before the first edge
      waited = 0.0;
      while (tune === 1'b1 && waited < start_delay_ns + phase) begin
        step = (start_delay_ns + phase - waited < 50.0) ? start_delay_ns + phase - waited : 50.0;
        #(step);
        waited += step;
      end
      last_code = code;
      disturbed = 0;
      while (tune === 1'b1 && runs(code)
             && (stop_after_edges == 0 || replica_edges < stop_after_edges)) begin
        if (code !== last_code) disturbed = DISTURBED_CYCLES;
        last_code = code;
        period = replica_period(code);
        if (disturbed > 0) begin
          period = period * DISTURBED_SCALE;
          disturbed = disturbed - 1;
        end
        high = (high_ns > 0.0) ? high_ns : period / 2.0;
        osc = 1'b1;
        replica_edges = replica_edges + 1;
        #(high) osc = 1'b0;
        #(period - high);
      end
      osc = 1'b0;
      wait (tune !== 1'b1);
    end
  end

  // Record trials during the search
  // A trial begins at the start and at each new code before done. It is dead
  // when the controller times out on it, and its edges are the replica's rising
  // edges while it was on.
  int   trials [0:TRIALS-1];
  logic trial_dead [0:TRIALS-1];
  int   trial_edges [0:TRIALS-1];
  int   trial_count;
  logic recording = 1'b0;
  logic done_glitch;
  logic saw_done;
  int   tune_drops;
  int   short_drops;
  int   low_cycles;
  logic tune_last;

  task automatic begin_trials;
    trial_count = 1;
    trials[0] = NOMINAL_CODE;
    trial_dead[0] = 1'b0;
    trial_edges[0] = 0;
    tune_last = 1'b1;
    low_cycles = 0;
  endtask

  always @(posedge osc) if (recording && tune === 1'b1 && trial_count > 0 && trial_count <= TRIALS)
    trial_edges[trial_count - 1]++;

  always @(negedge clk) begin
    if (recording) begin
      if (done === 1'b1) saw_done = 1'b1;
      else if (saw_done) done_glitch = 1'b1;
      if (dut.timed_out === 1'b1 && trial_count > 0 && trial_count <= TRIALS)
        trial_dead[trial_count - 1] = 1'b1;

      // TUNE drops only to re-arm the replica, for REARM_CYCLES
      if (done !== 1'b1) begin
        if (tune !== 1'b1) low_cycles++;
        if (tune_last === 1'b1 && tune !== 1'b1) tune_drops++;
        if (tune_last !== 1'b1 && tune === 1'b1 && low_cycles != REARM_CYCLES) short_drops++;
        if (tune === 1'b1) low_cycles = 0;
        tune_last = tune;
      end

      if (done !== 1'b1 && trial_count > 0 && int'(code) != trials[trial_count - 1]) begin
        if (trial_count < TRIALS) begin
          trials[trial_count] = code;
          trial_dead[trial_count] = 1'b0;
          trial_edges[trial_count] = 0;
        end
        trial_count = trial_count + 1;
      end
    end
  end

  task automatic check(input string what, input logic ok);
    if (ok) begin
      passed = passed + 1;
      $display("  ok    %s", what);
    end else begin
      failed = failed + 1;
      $display("  FAIL  %s", what);
    end
  endtask

  // Nearest running code from the model alone
  int  nearest;
  real nearest_margin;

  task automatic find_nearest;
    real best_distance;
    real second_distance;
    real distance;
    best_distance = 1.0e9;
    second_distance = 1.0e9;
    nearest = -1;
    for (int trial = 0; trial < 64; trial++) begin
      if (!runs(trial)) continue;
      distance = abs_real(ideal_count(trial) - TARGET);
      if (distance < best_distance) begin
        second_distance = best_distance;
        best_distance = distance;
        nearest = trial;
      end else if (distance < second_distance) begin
        second_distance = distance;
      end
    end
    nearest_margin = second_distance - best_distance;
  endtask

  // Walk the search rule on ideal counts
  // With observed set, each trial's death is taken from the recorded trials and
  // a trial off the rule ends the walk; otherwise it is taken from the dead codes.
  int   expected;
  logic expected_fail;
  int   expected_trials [0:TRIALS-1];
  logic expected_dead [0:TRIALS-1];
  int   expected_trial_count;
  int   expected_dead_count;
  real  closest_trial;
  logic sequence_ok;

  task automatic walk_rule(input logic observed);
    int   found, trial, index;
    logic code_measured, next_measured, dead, any_edge;
    real  code_count, next_count, count;
    found = 0;
    code_measured = 1'b0;
    next_measured = 1'b0;
    any_edge = 1'b0;
    index = 0;
    closest_trial = 1.0e9;
    sequence_ok = 1'b1;
    expected_dead_count = 0;
    expected_fail = 1'b0;
    for (int bit_index = 5; bit_index >= -1; bit_index--) begin
      if (bit_index < 0 && code_measured) break;
      trial = (bit_index < 0) ? 0 : found | (1 << bit_index);
      if (observed && (index >= trial_count || index >= TRIALS || trials[index] != trial)) begin
        sequence_ok = 1'b0;
        return;
      end
      dead = observed ? trial_dead[index] : !runs(trial);
      if (observed ? trial_edges[index] > 0 : !dead) any_edge = 1'b1;
      expected_trials[index] = trial;
      expected_dead[index] = dead;
      index++;
      if (dead) begin
        expected_dead_count++;
        next_measured = 1'b0;
        if (bit_index < 0) break;
        continue;
      end
      count = ideal_count(trial);
      if (abs_real(count - TARGET) < closest_trial) closest_trial = abs_real(count - TARGET);
      if (bit_index < 0 || count > TARGET) begin
        found = trial;
        code_count = count;
        code_measured = 1'b1;
      end else begin
        next_count = count;
        next_measured = 1'b1;
      end
    end
    expected_trial_count = index;
    expected = found;
    if (code_measured && next_measured && found != 63
        && abs_real(next_count - TARGET) < abs_real(code_count - TARGET))
      expected = found + 1;
    if (!any_edge) begin
      expected = NOMINAL_CODE;
      expected_fail = 1'b1;
    end
    if (observed && index != trial_count) sequence_ok = 1'b0;
  endtask

  // Pulse start between clock edges
  task automatic pulse_start;
    @(negedge clk);
    #(CLOCK_NS / 4.0) start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
  endtask

  // Wait for done, bounded in clock cycles
  task automatic wait_done(output int cycles);
    cycles = 4;
    while (done !== 1'b1 && cycles < CASE_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  function automatic string trial_list;
    string text;
    text = "";
    for (int index = 0; index < trial_count && index < TRIALS; index++)
      text = {text, $sformatf("%0d%s ", trials[index], trial_dead[index] ? "x" : "")};
    return text;
  endfunction

  function automatic logic trials_match;
    if (trial_count != expected_trial_count) return 1'b0;
    for (int index = 0; index < trial_count; index++)
      if (trials[index] != expected_trials[index] || trial_dead[index] != expected_dead[index]) return 1'b0;
    return 1'b1;
  endfunction

  // Set the replica for one case
  task automatic replica_setup(input real scale);
    period_at_nominal = TARGET_PERIOD_NS * scale;
    replica_alive = 1'b1;
    dead_from = 64;
    dead_to = 63;
    start_delay_ns = 0.0;
    stop_after_edges = 0;
    high_ns = 0.0;
    clock_aligned = 1'b0;
  endtask

  // Scale that puts a count at a code, in counts above the target
  function automatic real scale_for(input int trial, input real above);
    return (TARGET + above) / TARGET * (mirror(trial) / mirror(NOMINAL_CODE)) ** 0.55;
  endfunction

  // Run one search and check it against the rule
  // Dead codes are known up front, except where the replica stops by itself;
  // then the rule follows the recorded trials.
  task automatic search_case(input string name, input int restart_after_cycles = 0,
                             input logic stalls = 1'b0);
    int  cycles;
    int  held;
    int  live_trials;
    int  rearms;
    real bound;
    find_nearest();
    walk_rule(1'b0);
    $display("case %s: replica %.1f kHz at code 32, nearest code %0d (margin %.1f counts), rule gives %0d%s",
             name, 1.0e6 / period_at_nominal, nearest, nearest_margin, expected, expected_fail ? " with fail" : "");
    if (!stalls && expected_dead_count == 0)
      check($sformatf("%s model gives one nearest code and the rule finds it", name),
            nearest_margin >= 2.0 && expected == nearest);

    done_glitch = 1'b0;
    saw_done = 1'b0;
    tune_drops = 0;
    short_drops = 0;
    pulse_start();
    begin_trials();
    recording = 1'b1;
    if (restart_after_cycles > 0) begin
      repeat (restart_after_cycles) @(posedge clk);
      $display("  restart after %0d cycles, trials so far: %s", restart_after_cycles, trial_list());
      check($sformatf("%s search running before restart", name),
            tune === 1'b1 && done === 1'b0 && trial_count > 1);
      recording = 1'b0;
      pulse_start();
      begin_trials();
      tune_drops = 0;
      short_drops = 0;
      recording = 1'b1;
    end
    wait_done(cycles);
    recording = 1'b0;

    $display("  code %0d, fail %b, %0d cycles from start, trials (x dead): %s",
             code, fail, cycles, trial_list());
    if (stalls) begin
      walk_rule(1'b1);
      check($sformatf("%s trials follow the rule", name), sequence_ok);
      check($sformatf("%s a dead trial", name), expected_dead_count > 0);
    end
    check($sformatf("%s done", name), done === 1'b1);
    check($sformatf("%s code %0d", name, expected), code === expected[5:0]);
    check($sformatf("%s fail %b", name, expected_fail), fail === expected_fail);
    check($sformatf("%s tune low after done", name), tune === 1'b0);
    check($sformatf("%s done steady", name), !done_glitch);
    check($sformatf("%s tune drops once for each dead trial before the last, for %0d cycles", name,
                    REARM_CYCLES),
          short_drops == 0
          && tune_drops == expected_dead_count - ((expected_trial_count > 0
                                                  && expected_dead[expected_trial_count - 1]) ? 1 : 0));
    if (stalls || closest_trial >= 2.0)
      check($sformatf("%s trial sequence", name), trials_match());
    else
      $display("  trial sequence not compared, a trial lies within 2 counts of target");

    // Each live trial takes at most TRIAL_EDGES + 1 of the slowest periods, each
    // dead one the time-out and re-arm, and each re-arm a settle wait and a start
    live_trials = expected_trial_count - expected_dead_count;
    rearms = expected_dead_count;
    bound = SETTLE_CYCLES + 8 + (start_delay_ns + replica_period(0)) / CLOCK_NS
            + live_trials * (TRIAL_EDGES + 1) * replica_period(0) / CLOCK_NS
            + expected_dead_count * (TIMEOUT_CYCLES + REARM_CYCLES + 4)
            + rearms * (SETTLE_CYCLES + (start_delay_ns + 2.0 * replica_period(0)) / CLOCK_NS);
    check($sformatf("%s search time", name),
          cycles > ((live_trials > 0) ? SETTLE_CYCLES : 0) + expected_dead_count * TIMEOUT_CYCLES
          && cycles < bound);

    held = 0;
    repeat (200) begin
      @(posedge clk);
      if (code === expected[5:0] && done === 1'b1 && tune === 1'b0 && fail === expected_fail) held++;
    end
    check($sformatf("%s code held", name), held == 200);
  endtask

  // Bound the whole test
  initial begin
    #(1200000.0 * CLOCK_NS);
    $display("test did not finish in 1200000 cycles");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

  initial begin
    $display("trim_ctrl testbench, TARGET %0d", TARGET);
    replica_setup(1.0);
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    // Idle after reset
    $display("case idle");
    check("idle code nominal", code === NOMINAL_CODE[5:0]);
    check("idle outputs low", tune === 1'b0 && done === 1'b0 && fail === 1'b0);

    // Searches that end inside the range
    replica_setup(1.0);
    search_case("nominal");

    replica_setup(1.27);
    search_case("slow");

    replica_setup(0.76);
    search_case("fast");

    replica_setup(scale_for(44, -1.5));
    search_case("code+1 nearer");

    replica_setup(scale_for(43, 1.5));
    search_case("code nearer");

    replica_setup(scale_for(32, -1.2));
    search_case("carry to 32");

    // Searches that end at the limits
    replica_setup(1.6);
    search_case("clamp at 63");

    replica_setup(0.6);
    search_case("end at 0 fast");

    replica_setup(scale_for(0, 2.0));
    search_case("end at 0 slow");

    // Awkward replica waveforms
    replica_setup(1.1);
    high_ns = 70.0;
    search_case("narrow pulses");

    replica_setup(1.0);
    clock_aligned = 1'b1;
    search_case("edges on clk");

    replica_setup(0.88);
    start_delay_ns = 100000.0;
    search_case("late start");

    // Start during a search
    replica_setup(1.15);
    search_case("restart", 2500);

    // Dead trials
    replica_setup(0.85);
    dead_from = 32;
    search_case("dead first trial");

    replica_setup(scale_for(50, 2.0));
    dead_from = 45;
    search_case("dead above a code");

    replica_setup(scale_for(25, 2.0));
    dead_to = 20;
    dead_from = 0;
    search_case("dead below a code");

    replica_setup(scale_for(40, 1.5));
    dead_to = 9;
    dead_from = 0;
    search_case("dead below a code not reached");

    replica_setup(scale_for(47, -1.0));
    dead_from = 40;
    dead_to = 46;
    search_case("dead trial in the middle");

    // Searches with every trial dead
    replica_setup(1.0);
    replica_alive = 1'b0;
    search_case("dead replica");

    replica_setup(1.0);
    stop_after_edges = 32;
    search_case("stall during count", 0, 1'b1);

    replica_setup(1.0);
    start_delay_ns = 140000.0;
    search_case("start too late", 0, 1'b1);

    // Recover after a failure
    replica_setup(1.0);
    search_case("search after fail");

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
