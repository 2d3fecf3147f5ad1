// Controller bench around the macro model

`timescale 1ns/1ps

module ctrl_tb;

  parameter int TARGET = 0;

  localparam real CLOCK_NS       = 62.5;
  localparam real CLOCK_HZ       = 16.0e6;
  localparam int  COUNT_EDGES    = 8;
  localparam int  SKIP_EDGES     = 2;
  localparam int  SETTLE_CYCLES  = 1024;
  localparam int  TIMEOUT_CYCLES = 2048;
  localparam int  REARM_CYCLES   = 16;
  localparam int  NOMINAL_CODE   = 32;
  localparam int  CODES          = 64;
  localparam int  SEARCH_CYCLES  = 20000;
  localparam int  HOLD_CYCLES    = 200;

  // A count is good to one clock period, so a best code that is nearer the
  // target than the runner-up by this many counts must be found exactly.
  localparam real EXACT_MARGIN   = 4.0;
  localparam real TWO_PI         = 6.283185307179586;

  // Die spread around each parameter set
  // Wider than the measured mismatch, so that the dies also land on codes
  // between those of the parameter sets.
  localparam int  DIES              = 200;
  localparam int  FALL_DIES         = 24;
  localparam real DIE_CURRENT_SIGMA = 0.08;
  localparam real DIE_REPLICA_SIGMA = 0.02;

  // Mode straps of the code source
  localparam logic [1:0] MODE_FIELD  = 2'b00;
  localparam logic [1:0] MODE_SEARCH = 2'b01;
  localparam logic [1:0] MODE_FORCED = 2'b10;
  localparam logic [1:0] MODE_SPARE  = 2'b11;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [1:0] mode = MODE_FIELD;
  logic [5:0] fuse = 6'd54;
  logic [5:0] force_code = 6'd7;
  wire  [5:0] trim;
  wire        tune;
  wire        done;
  wire        fail;

  // OSC faults on the line from the comparator
  wire  replica_osc;
  logic osc_glitch = 1'b0;
  logic osc_stuck_high = 1'b0;
  logic osc_stuck_low = 1'b0;
  wire  osc_line = osc_stuck_high | (!osc_stuck_low & (replica_osc ^ osc_glitch));

  real  input_v = 0.0;
  real  output_p;
  real  output_n;

  natal_ladder_ctrl #(.TARGET(TARGET)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .osc(osc_line), .mode(mode),
    .fuse(fuse), .force_code(force_code), .trim(trim), .tune(tune), .done(done), .fail(fail)
  );

  // The ladder steps once in 1e12 ns, which no case reaches. Only the replica
  // matters here, and 10 ns ladder steps would take most of the run time.
  natal_ladder_model #(.STEP_NS(1.0e12)) macro (
    .trim(trim), .tune(tune), .vinp(input_v), .vinn(input_v),
    .voutp(output_p), .voutn(output_n), .osc(replica_osc)
  );

  always #(CLOCK_NS / 2.0) if (clock_running) clk = ~clk;

  // Bound the run in clock cycles
  longint cycles_run = 0;
  longint cycle_limit = 0;

  always @(posedge clk) begin
    cycles_run++;
    if (cycle_limit > 0 && cycles_run > cycle_limit)
      $fatal(1, "ctrl_tb: no end after %0d clock cycles", cycle_limit);
  end

  // Fixed-seed draws for the dies
  int unsigned draw_state = 32'd1103;

  function automatic real uniform();
    draw_state ^= draw_state << 13;
    draw_state ^= draw_state >> 17;
    draw_state ^= draw_state << 5;
    return (real'(draw_state) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(TWO_PI * uniform());
  endfunction

  // Parameter sets: the sign-off corners, then every listed point
  string params_dir;
  string points_file;
  string points [$];

  function automatic logic listed(input string name);
    foreach (points[index]) if (points[index] == name) return 1'b1;
    return 1'b0;
  endfunction

  function automatic string params_path(input string name);
    return {params_dir, "/", name, ".txt"};
  endfunction

  task automatic read_points;
    int    fd;
    int    fields;
    string line;
    string name;
    points.push_back("tt");
    points.push_back("ss_cold");
    points.push_back("ff_hot");
    points.push_back("slow_lowrc_hot");
    points.push_back("fast_highrc_cold");
    fd = $fopen(points_file, "r");
    if (fd == 0) $fatal(1, "ctrl_tb: cannot open the point list %s", points_file);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      name = "";
      fields = $sscanf(line, "%s", name);
      if (fields != 1 || name.len() == 0) $fatal(1, "ctrl_tb: unparsed line in %s: %s", points_file, line);
      if (!listed(name)) points.push_back(name);
    end
    $fclose(fd);

    // Open every file before the first case
    foreach (points[index]) begin
      fd = $fopen(params_path(points[index]), "r");
      if (fd == 0) $fatal(1, "ctrl_tb: no parameter file %s", params_path(points[index]));
      $fclose(fd);
    end
  endtask

  // Model's best code and its margin over the runner-up, in counts
  int  best_code;
  real best_margin;

  function automatic real model_count(input int code);
    return COUNT_EDGES * CLOCK_HZ / macro.replica_hz(code);
  endfunction

  function automatic real abs_real(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic find_best;
    real best_distance;
    real second_distance;
    real distance;
    best_distance = 1.0e9;
    second_distance = 1.0e9;
    best_code = -1;
    for (int code = 0; code < CODES; code++) begin
      if (!macro.replica_runs(code)) continue;
      distance = abs_real(model_count(code) - TARGET);
      if (distance < best_distance) begin
        second_distance = best_distance;
        best_distance = distance;
        best_code = code;
      end else if (distance < second_distance) begin
        second_distance = distance;
      end
    end
    best_margin = second_distance - best_distance;
  endtask

  // Set up the macro for one die
  string die_point;

  task automatic set_die(input string point, input real current_scale, input real replica_scale);
    die_point = point;
    macro.load(params_path(point));
    macro.die_current_scale = current_scale;
    macro.die_replica_scale = replica_scale;
    macro.replica_dead = 1'b0;
    find_best();
  endtask

  // Case verdicts
  int    failures = 0;
  int    cases = 0;
  string reasons;

  // Icarus returns an empty string from ?: on strings, so this uses if and else.
  task automatic expect_that(input logic ok, input string reason);
    if (ok) return;
    if (reasons.len() == 0) reasons = reason;
    else reasons = {reasons, "; ", reason};
  endtask

  task automatic verdict(input string name, input string details);
    cases++;
    if (reasons.len() == 0) begin
      $display("PASS  %-28s %s", name, details);
    end else begin
      failures++;
      $display("MISS  %-28s %s (%s)", name, reasons, details);
    end
    reasons = "";
  endtask

  // Watch the outputs during a search
  // A trial is recorded when TUNE rises with its code on TRIM, and again at each new
  // code while TUNE is high. A trial that TUNE drops is dead. One that waits through
  // the settle wait is stamped when the controller leaves the wait, others when their
  // code reaches TRIM. The first trial is the nominal code, so TRIM does not show when
  // it is applied, and that stamp is read from the controller's state.
  logic   watching = 1'b0;
  logic   fail_seen;
  logic   tune_seen;
  logic   tune_before;
  logic   rearm_wrong;
  int     tune_drops;
  int     low_cycles;
  longint first_drop;
  int     trials [$];
  longint trial_stamps [$];
  logic   trial_dead [$];

  // Stamp each rising edge of OSC with the clock cycle that takes it
  // OSC counts as high or low after two equal clock samples, as the datasheet asks of
  // the controller. Its own synchroniser delays every edge alike, so the cycles
  // between two stamps are the cycles that it counts between the same two edges.
  longint     sample_cycle = 0;
  logic [1:0] osc_samples = 2'b00;
  logic       osc_taken = 1'b0;
  longint     edge_stamps [$];

  always @(posedge clk) begin
    sample_cycle++;
    if (osc_samples == 2'b11 && !osc_taken) begin
      osc_taken <= 1'b1;
      if (watching) edge_stamps.push_back(sample_cycle);
    end else if (osc_samples == 2'b00) begin
      osc_taken <= 1'b0;
    end
    osc_samples <= {osc_samples[0], osc_line};
  end

  logic settle_before = 1'b0;

  always @(negedge clk) begin
    if (watching) begin
      if (fail !== 1'b0) fail_seen = 1'b1;

      // TUNE drops to re-arm the replica after a dead trial
      if (done !== 1'b1) begin
        if (tune !== 1'b1) low_cycles++;
        if (tune_before === 1'b1 && tune !== 1'b1) begin
          tune_drops++;
          if (first_drop < 0) first_drop = cycles_run;
          if (trials.size() > 0) trial_dead[trial_dead.size() - 1] = 1'b1;
        end
        if (tune_before !== 1'b1 && tune === 1'b1 && trials.size() > 0 && low_cycles != REARM_CYCLES)
          rearm_wrong = 1'b1;
        if (tune === 1'b1) low_cycles = 0;
      end

      if (tune === 1'b1 && done !== 1'b1) begin
        tune_seen = 1'b1;
        if (trials.size() == 0 || tune_before !== 1'b1 || trials[$] != int'(trim)) begin
          trials.push_back(int'(trim));
          trial_stamps.push_back((tune_before === 1'b1 && trials.size() > 1) ? sample_cycle : -1);
          trial_dead.push_back(1'b0);
        end else if (settle_before && dut.search.state !== dut.search.SETTLE
                     && trial_stamps[trial_stamps.size() - 1] < 0) begin
          trial_stamps[trial_stamps.size() - 1] = sample_cycle;
        end
      end
      tune_before = tune;
    end
    settle_before = (dut.search.state === dut.search.SETTLE);
  end

  // Count of one trial from the stamps
  // It runs from the edge after SKIP_EDGES edges that follow the code change to
  // COUNT_EDGES edges later, or is -1 where the replica gave too few edges.
  function automatic int stamped_count(input int trial);
    int after;
    longint first;
    after = 0;
    first = -1;
    if (trial_stamps[trial] < 0) return -1;
    foreach (edge_stamps[index]) begin
      if (edge_stamps[index] <= trial_stamps[trial]) continue;
      after++;
      if (after == SKIP_EDGES + 1) first = edge_stamps[index];
      if (after == SKIP_EDGES + COUNT_EDGES + 1) return int'(edge_stamps[index] - first);
    end
    return -1;
  endfunction

  // Code that the controller's rule gives on the stamped counts
  // Each trial on TRIM must be the one that the counts before it call for. A dead trial
  // clears its bit and leaves no count for code + 1. A dead code 0 ends the search at 0,
  // or at the nominal code with fail where no trial gave an edge.
  int   ruled_code;
  logic ruled_fail;
  logic osc_faulted = 1'b0;
  int   dead_trials;
  int   tolerated = 0;
  int   searches = 0;

  task automatic rule_on_counts;
    int   best, trial, index, count, code_count, next_count;
    logic code_measured, next_measured, dead;
    best = 0;
    code_measured = 1'b0;
    next_measured = 1'b0;
    ruled_code = -1;
    ruled_fail = 1'b0;
    dead_trials = 0;
    index = 0;
    for (int bit_index = 5; bit_index >= -1; bit_index--) begin
      if (bit_index < 0 && code_measured) break;
      trial = (bit_index < 0) ? 0 : best | (1 << bit_index);
      if (index >= trials.size() || trials[index] != trial) begin
        expect_that(1'b0, $sformatf("trial %0d on TRIM where the counts give trial code %0d", index, trial));
        return;
      end
      count = stamped_count(index);
      dead = trial_dead[index] || count < 0;
      expect_that(trial_dead[index] || count >= 0 || index == trials.size() - 1,
                  $sformatf("trial code %0d left with neither a count nor a re-arm", trial));
      expect_that(dead || macro.replica_runs(trial),
                  $sformatf("trial code %0d counted where the replica is dead", trial));
      expect_that(!dead || !macro.replica_runs(trial) || macro.replica_dead || osc_faulted,
                  $sformatf("trial code %0d dead where the replica runs", trial));
      index++;
      if (dead) begin
        dead_trials++;
        next_measured = 1'b0;
        if (bit_index < 0) begin
          ruled_fail = (edge_stamps.size() == 0);
          ruled_code = ruled_fail ? NOMINAL_CODE : 0;
          return;
        end
        continue;
      end
      if (bit_index < 0 || count > TARGET) begin
        best = trial;
        code_count = count;
        code_measured = 1'b1;
      end else begin
        next_count = count;
        next_measured = 1'b1;
      end
    end
    expect_that(index == trials.size(), $sformatf("%0d trials on TRIM where the counts give %0d", trials.size(),
                                                  index));
    ruled_code = best;
    if (next_measured && best != CODES - 1
        && (next_count > TARGET ? next_count - TARGET : TARGET - next_count)
           < (code_count > TARGET ? code_count - TARGET : TARGET - code_count))
      ruled_code = best + 1;
  endtask

  // Codes that the rule gives on the replica's settled counts
  // A trial's settled count is COUNT_EDGES of the die's steady replica periods in clock
  // periods. A controller's count lies within one clock period of it once the replica
  // has settled, so a bit can be kept where the settled count exceeds the target and
  // cleared where it lies under the target plus one, and the final step can go either
  // way where the two distances lie within two counts of each other. Every such branch
  // is followed. A count that takes in the settling after a code change is off by a
  // fraction of a clock period more, which near a boundary turns the search off them.
  // A trial at a dead code clears its bit and drops the count for code + 1. Icarus
  // crashes on queues of reals in automatic tasks, so the branches wait on fixed
  // stacks, which six bits and the code 0 measurement cannot overflow.
  localparam int BRANCHES = 128;
  int   settled_codes [$];
  int   bit_stack  [0:BRANCHES-1];
  int   best_stack [0:BRANCHES-1];
  real  code_stack [0:BRANCHES-1];
  real  next_stack [0:BRANCHES-1];
  logic ran_stack  [0:BRANCHES-1];
  int   stack_size;

  function automatic real settled_count(input int code);
    return COUNT_EDGES * CLOCK_HZ / macro.replica_hz(code);
  endfunction

  function automatic real distance_to_target(input real count);
    return (count > TARGET) ? count - TARGET : TARGET - count;
  endfunction

  function automatic logic settled_allows(input int code);
    for (int index = 0; index < settled_codes.size(); index++) if (settled_codes[index] == code) return 1'b1;
    return 1'b0;
  endfunction

  task automatic add_settled_code(input int code);
    if (!settled_allows(code)) settled_codes.push_back(code);
  endtask

  task automatic push_branch(input int bit_index, input int best, input real code_count, input real next_count,
                             input logic ran);
    if (stack_size == BRANCHES) $fatal(1, "ctrl_tb: more than %0d branches of the settled search", BRANCHES);
    bit_stack[stack_size] = bit_index;
    best_stack[stack_size] = best;
    code_stack[stack_size] = code_count;
    next_stack[stack_size] = next_count;
    ran_stack[stack_size] = ran;
    stack_size++;
  endtask

  task automatic find_settled_codes;
    int   bit_index, best, trial;
    real  code_count, next_count, count, near, far;
    logic ran;
    settled_codes.delete();
    stack_size = 0;
    push_branch(5, 0, -1.0, -1.0, 1'b0);
    while (stack_size > 0) begin
      stack_size--;
      bit_index = bit_stack[stack_size];
      best = best_stack[stack_size];
      code_count = code_stack[stack_size];
      next_count = next_stack[stack_size];
      ran = ran_stack[stack_size];

      // Pick code or code + 1
      if (bit_index < 0 && code_count >= 0.0) begin
        if (next_count < 0.0) begin
          add_settled_code(best);
        end else begin
          near = distance_to_target(next_count);
          far = distance_to_target(code_count);
          if (near < far + 2.0 && best != CODES - 1) add_settled_code(best + 1);
          if (near > far - 2.0) add_settled_code(best);
        end
      end else begin

        // Keep or clear the bit, or measure code 0
        trial = (bit_index < 0) ? 0 : best | (1 << bit_index);
        if (macro.replica_runs(trial)) begin
          count = settled_count(trial);
          if (bit_index < 0 || count > TARGET) push_branch(bit_index - 1, trial, count, next_count, 1'b1);
          if (bit_index >= 0 && count < TARGET + 1.0) push_branch(bit_index - 1, best, code_count, count, 1'b1);
        end else if (bit_index < 0) begin
          add_settled_code(ran ? 0 : NOMINAL_CODE);
        end else begin
          push_branch(bit_index - 1, best, code_count, -1.0, ran);
        end
      end
    end
  endtask

  // Each bit against its trial's settled count, along the trials on TRIM
  // A bit shows as kept or cleared in the next trial, and the last bit in the final
  // code, which leaves it open where that code is the trial itself.
  int settled_bits_off = 0;

  task automatic judge_trials_settled;
    int   bit_index, trial, next;
    logic kept, known;
    real  count;
    for (int index = 0; index < trials.size(); index++) begin
      trial = trials[index];
      bit_index = -1;
      for (int weight = 5; weight >= 0; weight--) if (trial & (1 << weight)) bit_index = weight;
      if (bit_index < 0 || !macro.replica_runs(trial)) continue;
      known = 1'b1;
      if (index + 1 < trials.size()) begin
        next = trials[index + 1];
        kept = (next & (1 << bit_index)) != 0;
      end else begin
        next = int'(trim);
        kept = (next == trial + 1);
        known = (next != trial);
      end
      count = settled_count(trial);
      if (known && (kept ? count <= TARGET : count >= TARGET + 1.0)) begin
        settled_bits_off++;
        expect_that(1'b0, $sformatf("trial code %0d %s its bit, where its settled count %0.2f %s it", trial,
                                    kept ? "kept" : "cleared", count, kept ? "clears" : "keeps"));
        return;
      end
    end
  endtask

  function automatic string settled_list;
    string text;
    text = "";
    for (int index = 0; index < settled_codes.size(); index++)
      if (index == 0) text = $sformatf("%0d", settled_codes[index]);
      else text = $sformatf("%s or %0d", text, settled_codes[index]);
    return text;
  endfunction

  function automatic logic tried(input int code);
    for (int index = 0; index < trials.size(); index++) if (trials[index] == code) return 1'b1;
    return 1'b0;
  endfunction

  // Watch TUNE and TRIM outside search mode
  logic guarding = 1'b0;
  logic tune_rose;
  logic trim_wrong;
  logic [5:0] guarded_code;

  always @(tune or trim or guarding) begin
    #0;
    if (guarding) begin
      if (tune !== 1'b0) tune_rose = 1'b1;
      if (trim !== guarded_code) trim_wrong = 1'b1;
    end
  end

  task automatic guard(input logic [5:0] code);
    guarded_code = code;
    tune_rose = 1'b0;
    trim_wrong = 1'b0;
    guarding = 1'b1;
  endtask

  // Pulse start between clock edges
  task automatic pulse_start;
    @(negedge clk);
    #(CLOCK_NS / 4.0) start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
  endtask

  // Begin a search and watch it
  longint search_begin;
  longint last_rise = 0;
  int     search_cycles;

  always @(posedge osc_line) last_rise = cycles_run;

  task automatic clear_trials;
    trials.delete();
    trial_stamps.delete();
    trial_dead.delete();
    edge_stamps.delete();
    tune_before = 1'b0;
    rearm_wrong = 1'b0;
    tune_drops = 0;
    low_cycles = 0;
    first_drop = -1;
  endtask

  task automatic begin_search;
    fail_seen = 1'b0;
    tune_seen = 1'b0;
    clear_trials();
    search_begin = cycles_run;
    search_cycles = 0;
    pulse_start();
    watching = 1'b1;
  endtask

  // Wait for done, bounded in clock cycles
  task automatic wait_done;
    while (done !== 1'b1 && cycles_run - search_begin < SEARCH_CYCLES) @(negedge clk);
    search_cycles = int'(cycles_run - search_begin);
    watching = 1'b0;
  endtask

  // Checks on a finished search
  // The code must be the model's best running code, within the tolerance where the
  // runner-up is near, and exactly the code of the stamped counts.
  int   searched;
  int   settled_off = 0;
  int   dead_searches = 0;

  task automatic check_search(input int tolerance);
    int held;
    searched = int'(trim);
    rule_on_counts();
    if (dead_trials > 0) dead_searches++;
    searches++;
    if (best_margin >= EXACT_MARGIN) tolerance = 0;
    else tolerated++;
    expect_that(done === 1'b1, $sformatf("no done in %0d cycles", search_cycles));
    expect_that(fail === ruled_fail && (!fail_seen || ruled_fail), $sformatf("fail %b, the counts give %b", fail,
                                                                         ruled_fail));
    expect_that(tune_seen, "TUNE never rose");
    expect_that(!rearm_wrong, $sformatf("TUNE low for other than %0d cycles to re-arm", REARM_CYCLES));
    if (!osc_faulted)
      expect_that(!$isunknown(trim) && (searched - best_code <= tolerance)
                  && (best_code - searched <= tolerance),
                  $sformatf("code %0d, best %0d", searched, best_code));
    expect_that(searched == ruled_code, $sformatf("code %0d, the stamped counts give %0d", searched, ruled_code));
    if (!osc_faulted) begin
      judge_trials_settled();
      find_settled_codes();
      if (!settled_allows(searched)) settled_off++;
      expect_that(settled_allows(searched), $sformatf("code %0d, the settled counts give %s", searched,
                                                      settled_list()));
    end
    expect_that(tried(searched), $sformatf("code %0d was never a trial on TRIM", searched));
    held = 0;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      if (trim === searched[5:0] && tune === 1'b0 && done === 1'b1 && fail === ruled_fail) held++;
    end
    expect_that(held == HOLD_CYCLES, "TRIM, TUNE, done or fail moved after done");
  endtask

  function automatic string search_details;
    return $sformatf("%s current x%.3f replica x%.3f, code %0d, best %0d by %.1f counts, %0d dead, fail %b, %0d cycles",
                     die_point, macro.die_current_scale, macro.die_replica_scale, int'(trim),
                     best_code, best_margin, dead_trials, fail, search_cycles);
  endfunction

  // One plain search
  task automatic search_case(input string name);
    begin_search();
    wait_done();
    check_search(1);
    verdict(name, search_details());
  endtask

  // Search with every trial dead, which must fail with the nominal code
  // Each of the six bits and code 0 times out, with a re-arm between two trials.
  task automatic dead_case(input string name);
    int cycles;
    wait_done();
    rule_on_counts();
    cycles = int'(cycles_run - search_begin);
    expect_that(done === 1'b1, $sformatf("no done in %0d cycles", search_cycles));
    expect_that(fail === 1'b1 && ruled_fail, "fail low");
    expect_that(trim === NOMINAL_CODE[5:0], $sformatf("code %0d, nominal %0d", trim, NOMINAL_CODE));
    expect_that(tune === 1'b0, "TUNE high");
    expect_that(dead_trials == 7 && tune_drops == 6 && !rearm_wrong,
                $sformatf("%0d dead trials and %0d re-arms", dead_trials, tune_drops));
    expect_that(cycles >= 7 * TIMEOUT_CYCLES + 6 * REARM_CYCLES && cycles <= 7 * TIMEOUT_CYCLES + 6 * REARM_CYCLES + 24,
                $sformatf("fail %0d cycles after the start", cycles));
    verdict(name, $sformatf("%s, fail %b code %0d, %0d cycles after the start", die_point, fail, trim, cycles));
  endtask

  // Search whose OSC line fails during a count
  // The trial in progress times out counted from the last edge, and every later trial
  // is dead, so the search ends on the rule with no fail.
  task automatic stuck_case(input string name);
    int cycles;
    wait_done();
    cycles = int'(first_drop - last_rise);
    osc_faulted = 1'b1;
    check_search(1);
    osc_faulted = 1'b0;
    expect_that(dead_trials > 0, "no dead trial");
    expect_that(first_drop > 0 && cycles >= TIMEOUT_CYCLES && cycles <= TIMEOUT_CYCLES + 8,
                $sformatf("first re-arm %0d cycles after the last edge", cycles));
    verdict(name, $sformatf("%s, time-out %0d cycles after the last edge", search_details(), cycles));
  endtask

  // Trial codes that the controller's rule gives on the model
  int predicted [$];

  task automatic predict_trials;
    int found;
    int trial;
    found = 0;
    predicted.delete();
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial = found | (1 << bit_index);
      predicted.push_back(trial);
      if (model_count(trial) > TARGET) found = trial;
    end
  endtask

  // Wait for a level of the replica, bounded in clock cycles
  task automatic wait_replica(input logic level);
    while (replica_osc !== level && cycles_run - search_begin < SEARCH_CYCLES)
      @(replica_osc or negedge clk);
  endtask

  // Wait for the n-th trial to be applied, then for some replica rising edges
  task automatic wait_trial(input int index, input int edges);
    while (!(trials.size() > index && trial_stamps[index] >= 0) && cycles_run - search_begin < SEARCH_CYCLES)
      @(negedge clk);
    repeat (edges) begin
      wait_replica(1'b0);
      wait_replica(1'b1);
    end
  endtask

  // Cases in field and forced mode
  task automatic off_mode_case(input string name, input logic [1:0] strap, input logic [5:0] code);
    mode = strap;
    #1;
    guard(code);
    expect_that(trim === code, $sformatf("TRIM %b on entry", trim));
    pulse_start();
    repeat (TIMEOUT_CYCLES + 1000) @(negedge clk);
    pulse_start();
    repeat (3000) @(negedge clk);
    guarding = 1'b0;
    expect_that(!tune_rose, "TUNE rose");
    expect_that(!trim_wrong, "TRIM left the selected code");
    verdict(name, $sformatf("TRIM %0d, two start pulses", code));
  endtask

  // Leave search mode during a search
  task automatic mode_change_case(input string name, input logic [1:0] strap, input logic [5:0] code);
    set_die("tt", 1.0, 1.0);
    mode = MODE_SEARCH;
    begin_search();
    repeat (3000) @(negedge clk);
    watching = 1'b0;
    expect_that(tune === 1'b1, "no search running");
    mode = strap;
    #1;
    guard(code);
    expect_that(tune === 1'b0, "TUNE high at once");
    expect_that(trim === code, $sformatf("TRIM %b at once", trim));
    repeat (SEARCH_CYCLES) @(negedge clk);
    guarding = 1'b0;
    expect_that(!tune_rose, "TUNE rose");
    expect_that(!trim_wrong, "TRIM left the selected code");
    verdict(name, $sformatf("TRIM %0d", code));
    mode = MODE_SEARCH;
  endtask

  // Bench
  initial begin
    int point;
    int glitched;
    int nominal_cycles;

    if (TARGET <= 0) $fatal(1, "ctrl_tb: give TARGET");
    if (!$value$plusargs("params=%s", params_dir)) params_dir = "model/params";
    if (!$value$plusargs("points=%s", points_file)) points_file = {params_dir, "/points.txt"};
    read_points();
    if (!$value$plusargs("cycle_limit=%d", cycle_limit))
      cycle_limit = longint'(points.size() + DIES + 20) * SEARCH_CYCLES;
    $display("ctrl_tb: TARGET %0d, %0d parameter sets from %s, %0d dies", TARGET, points.size(),
             params_dir, DIES);

    // Fuses reach TRIM in reset, before the first clock edge
    fuse = 6'd54;
    #100;
    expect_that(trim === fuse, $sformatf("TRIM %b in reset, fuses %b", trim, fuse));
    fuse = 6'd9;
    #10;
    expect_that(trim === fuse, $sformatf("TRIM %b after a fuse change, fuses %b", trim, fuse));
    expect_that(tune === 1'b0, "TUNE high in reset");
    verdict("field mode in reset", "no clock edge yet");

    clock_running = 1'b1;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    set_die("tt", 1.0, 1.0);
    off_mode_case("field mode", MODE_FIELD, fuse);
    off_mode_case("spare strap", MODE_SPARE, fuse);
    off_mode_case("forced mode", MODE_FORCED, force_code);
    force_code = 6'd62;
    #1;
    expect_that(trim === force_code, $sformatf("TRIM %b, forced %b", trim, force_code));
    verdict("forced code change", "TRIM follows at once");

    // Searches at each parameter set
    // The start pulses above began searches inside the controller, so the
    // strap change to search mode gets a reset of its own, as on the tester.
    mode = MODE_SEARCH;
    rst_n = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    expect_that(trim === NOMINAL_CODE[5:0] && tune === 1'b0, $sformatf("TRIM %0d TUNE %b", trim, tune));
    verdict("search mode idle", "nominal code before a start");

    foreach (points[index]) begin
      set_die(points[index], 1.0, 1.0);
      search_case(points[index]);
      if (points[index] == "tt") nominal_cycles = search_cycles;
    end

    // Dies spread around the parameter sets
    for (int die = 0; die < DIES; die++) begin
      point = int'(uniform() * points.size()) % points.size();
      set_die(points[point], $exp(DIE_CURRENT_SIGMA * gaussian()), $exp(DIE_REPLICA_SIGMA * gaussian()));
      search_case($sformatf("die %0d", die));
    end

    // Counts after a large fall of the current
    // Each die puts trial code 16, which follows the fall from code 32, 1.02 counts above
    // the target, where the bit must stay. A count that takes in the first whole period
    // after the change runs about half a count short there, and whether that clears the
    // bit depends on where the clock edges fall, so the replica's start is moved by a
    // share of a clock period from one die to the next.
    for (int step = 0; step < FALL_DIES; step++) begin
      set_die("tt", 1.0, 1.0);
      set_die("tt", 1.0, settled_count(16) / (TARGET + 1.02));
      macro.replica_start_periods += step * CLOCK_NS * 1.0e-9 * macro.replica_hz(NOMINAL_CODE) / FALL_DIES;
      search_case($sformatf("count after a fall %0d", step));
    end

    // Searches that end at the ends of the range
    set_die("tt", 1.0, 1.0);
    set_die("tt", 1.0, model_count(0) / (0.92 * TARGET));
    begin_search();
    wait_done();
    check_search(1);
    verdict("end at code 0", search_details());

    set_die("tt", 1.0, 1.0);
    set_die("tt", 1.0, model_count(63) / (1.08 * TARGET));
    begin_search();
    wait_done();
    check_search(1);
    verdict("end at code 63", search_details());

    // Replica dead above a code, from the model's dead-code limit
    // The first die's best code lies beyond the limit, so the search ends on the last
    // running code. The second's lies under it, past dead trials above it. The third
    // meets a dead first trial.
    set_die("tt", 1.0, 1.0);
    set_die("tt", 1.0, model_count(50) / TARGET);
    macro.replica_last_code = 40;
    find_best();
    search_case("dead above, best beyond");

    set_die("tt", 1.0, 1.0);
    set_die("tt", 1.0, model_count(41) / (TARGET + 2.0));
    macro.replica_last_code = 45;
    find_best();
    search_case("dead above, best below");

    set_die("tt", 1.0, 1.0);
    set_die("tt", 1.0, model_count(20) / (TARGET + 2.0));
    macro.replica_last_code = 28;
    find_best();
    search_case("dead first trial");

    // Dead replica
    set_die("tt", 1.0, 1.0);
    macro.replica_dead = 1'b1;
    begin_search();
    dead_case("dead replica");
    macro.replica_dead = 1'b0;

    set_die("tt", 1.0, 1.0);
    macro.replica_last_code = -1;
    begin_search();
    dead_case("dead at every code");

    // Start during a search restarts it
    // The search from the restart must take as long as the plain one at tt,
    // within three replica periods.
    set_die("tt", 1.0, 1.0);
    begin_search();
    repeat (2500) @(negedge clk);
    expect_that(tune === 1'b1 && done === 1'b0 && trials.size() > 1, "no search running before the restart");
    watching = 1'b0;
    clear_trials();
    search_begin = cycles_run;
    pulse_start();
    watching = 1'b1;
    wait_done();
    expect_that(search_cycles > nominal_cycles - 3 * CLOCK_HZ / macro.replica_hz(NOMINAL_CODE),
                $sformatf("done %0d cycles after the restart, %0d in a plain search", search_cycles,
                          nominal_cycles));
    check_search(1);
    verdict("start during a search", search_details());

    // Reset during a search
    set_die("ss_cold", 1.0, 1.0);
    begin_search();
    repeat (3000) @(negedge clk);
    watching = 1'b0;
    expect_that(tune === 1'b1, "no search running before reset");
    rst_n = 1'b0;
    #1;
    expect_that(tune === 1'b0 && done === 1'b0 && fail === 1'b0 && trim === NOMINAL_CODE[5:0],
                $sformatf("in reset TRIM %0d TUNE %b done %b fail %b", trim, tune, done, fail));
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    expect_that(tune === 1'b0 && done === 1'b0 && trim === NOMINAL_CODE[5:0], "not idle after reset");
    begin_search();
    wait_done();
    check_search(1);
    verdict("reset during a search", search_details());

    // Glitch during a count that keeps its bit
    // The glitch goes into the first trial whose count lies above the target by
    // less than one replica period, where one extra edge would clear the bit.
    // The 40 ns pulse sits in a low half of OSC and straddles a clock edge, so
    // the synchroniser is certain to take it.
    set_die("tt", 1.0, 1.0);
    predict_trials();
    glitched = 0;
    while (glitched < predicted.size() - 1
           && !(model_count(predicted[glitched]) > TARGET
                && model_count(predicted[glitched]) < TARGET * (COUNT_EDGES + 1.0) / COUNT_EDGES))
      glitched++;
    begin_search();
    wait_trial(glitched, 5);
    wait_replica(1'b0);
    #(0.25e9 / macro.replica_hz(trim));
    @(posedge clk);
    #(CLOCK_NS - 20.0) osc_glitch = 1'b1;
    #40.0 osc_glitch = 1'b0;
    wait_done();
    osc_faulted = 1'b1;
    check_search(1);
    osc_faulted = 1'b0;
    verdict("glitch on OSC", $sformatf("%s, glitch at trial code %0d", search_details(),
                                       predicted[glitched]));

    // OSC stuck during a count
    set_die("tt", 1.0, 1.0);
    begin_search();
    wait_trial(1, 5);
    #(0.25e9 / macro.replica_hz(trim));
    osc_stuck_high = 1'b1;
    stuck_case("OSC stuck high");
    osc_stuck_high = 1'b0;

    set_die("tt", 1.0, 1.0);
    begin_search();
    wait_trial(1, 5);
    wait_replica(1'b0);
    #(0.25e9 / macro.replica_hz(trim));
    osc_stuck_low = 1'b1;
    stuck_case("OSC stuck low");
    osc_stuck_low = 1'b0;

    // A search after the failures
    set_die("tt", 1.0, 1.0);
    search_case("search after fail");

    // Leave search mode during a search
    mode_change_case("field mode during a search", MODE_FIELD, fuse);
    mode_change_case("forced mode during a search", MODE_FORCED, force_code);

    $display("ctrl_tb: %0d of %0d searches had their best code ahead of the next by under %.0f counts and were",
             tolerated, searches, EXACT_MARGIN);
    $display("ctrl_tb: allowed one code either side of it; every search was held to the code of its stamped counts");
    $display("ctrl_tb: %0d searches met a dead trial and were held to the rule", dead_searches);
    $display("ctrl_tb: %0d searches set a bit against its trial's settled count, and %0d ended off every code",
             settled_bits_off, settled_off);
    $display("ctrl_tb: that the replica's settled counts give");
    $display("ctrl_tb: %0d cases in %0d clock cycles", cases, cycles_run);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
