// Trim controller reset test

`timescale 1ns/1ps

module trim_ctrl_reset_tb;

  parameter int TARGET = 487;

  localparam real CLOCK_NS      = 62.5;
  localparam int  NOMINAL_CODE  = 32;
  localparam int  SEARCH_CYCLES = 20000;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n = 1'b1;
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

  always #(CLOCK_NS / 2.0) if (clock_running) clk = ~clk;

  // Replica model
  real    period_at_nominal;
  logic   replica_alive = 1'b1;
  integer seed = 7;

  // Mirror current in reference units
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

  function automatic real replica_period(input logic [5:0] trial);
    if ($isunknown(trial)) return 1000.0;
    return period_at_nominal * (mirror(NOMINAL_CODE) / mirror(trial)) ** 0.55;
  endfunction

  initial begin : replica
    real period;
    forever begin
      osc = 1'b0;
      wait (tune === 1'b1);
      #(4000.0 * ($unsigned($random(seed)) % 1000) / 1000.0);
      while (tune === 1'b1 && replica_alive) begin
        period = replica_period(code);
        osc = 1'b1;
        #(period / 2.0) osc = 1'b0;
        #(period / 2.0);
      end
      osc = 1'b0;
      wait (tune !== 1'b1);
    end
  end

  // Count unknown bits
  logic armed = 1'b0;
  int   unknown_output_bits = 0;
  int   unknown_state_bits = 0;

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int total;
    total = 0;
    for (int index = 0; index < width; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) total++;
    return total;
  endfunction

  function automatic int output_unknowns;
    return unknown_bits({code, tune, done, fail}, 9);
  endfunction

  function automatic int state_unknowns;
    return unknown_bits(dut.state, $bits(dut.state))
         + unknown_bits(dut.best, 6)
         + unknown_bits(dut.trial_bit, 6)
         + unknown_bits(dut.clocks, $bits(dut.clocks))
         + unknown_bits(dut.edges, $bits(dut.edges))
         + unknown_bits(dut.watchdog, $bits(dut.watchdog))
         + unknown_bits(dut.count_code, $bits(dut.count_code))
         + unknown_bits(dut.count_next, $bits(dut.count_next))
         + unknown_bits(dut.code_measured, 1)
         + unknown_bits(dut.next_measured, 1)
         + unknown_bits(dut.edge_seen, 1)
         + unknown_bits(dut.osc_sync, 3)
         + unknown_bits(dut.start_sync, 3)
         + unknown_bits(dut.reset_sync, 2);
  endfunction

  // Watch outputs on every change and clock edge
  always @(code or tune or done or fail) begin
    #0;
    if (armed) unknown_output_bits += output_unknowns();
  end

  always @(clk) begin
    if (armed) begin
      unknown_output_bits += output_unknowns();
      unknown_state_bits += state_unknowns();
    end
  end

  int passed = 0;
  int failed = 0;

  task automatic check(input string what, input logic ok);
    if (ok) begin
      passed = passed + 1;
      $display("  ok    %s", what);
    end else begin
      failed = failed + 1;
      $display("  FAIL  %s", what);
    end
  endtask

  function automatic logic reset_values;
    return code === NOMINAL_CODE[5:0] && tune === 1'b0 && done === 1'b0 && fail === 1'b0;
  endfunction

  // Apply reset now and check it at once and after a hold
  task automatic apply_reset(input string name, input int hold_cycles);
    rst_n = 1'b0;
    #1;
    $display("reset %s at %0d us: code %b tune %b done %b fail %b",
             name, $time / 1000, code, tune, done, fail);
    check($sformatf("%s outputs take reset values at once", name), reset_values());
    check($sformatf("%s state known at once", name), state_unknowns() == 0);
    repeat (hold_cycles) @(negedge clk);
    check($sformatf("%s outputs held in reset", name), reset_values());
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    check($sformatf("%s idle after release", name), reset_values() && output_unknowns() == 0);
  endtask

  task automatic pulse_start;
    @(negedge clk);
    #(CLOCK_NS / 4.0) start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
  endtask

  // Wait for a search phase, bounded in clock cycles
  task automatic wait_phase(input string what, input logic [2:0] state, input logic [5:0] trial_bit);
    int cycles;
    cycles = 0;
    while (!(dut.state === state && dut.trial_bit === trial_bit) && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    check($sformatf("reached %s", what), cycles < SEARCH_CYCLES);
  endtask

  task automatic wait_done;
    int cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // Run a whole search after reset and check its code
  task automatic search_after(input string name, input int expected);
    int cycles;
    pulse_start();
    cycles = 0;
    while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    $display("  search after %s: code %0d fail %b in %0d cycles", name, code, fail, cycles);
    check($sformatf("search after %s gives code %0d", name, expected),
          done === 1'b1 && fail === 1'b0 && code === expected[5:0]);
  endtask

  // Bound the whole test
  initial begin
    #(400000.0 * CLOCK_NS);
    $display("test did not finish in 400000 cycles");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

  initial begin
    $display("trim_ctrl reset test, TARGET %0d", TARGET);
    period_at_nominal = 0.76 * TARGET * CLOCK_NS / 8.0;

    // Reset with no clock running
    #10;
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    $display("reset before clock: code %b tune %b done %b fail %b", code, tune, done, fail);
    check("reset before clock gives reset values", reset_values());
    clock_running = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    check("idle after first release", reset_values());
    search_after("power-up", 12);

    // Reset while idle after done
    apply_reset("after done", 5);

    // Reset in each phase of a search
    pulse_start();
    repeat (500) @(negedge clk);
    check("search in settle", dut.state === dut.SETTLE);
    apply_reset("in settle", 5);

    pulse_start();
    wait_phase("skip of bit 5", dut.SKIP, 6'b100000);
    #7;
    apply_reset("in skip", 5);

    pulse_start();
    wait_phase("count of bit 2", dut.COUNT, 6'b000100);
    repeat (100) @(negedge clk);
    apply_reset("in count", 5);
    search_after("count reset", 12);

    // Reset on a clock edge
    pulse_start();
    repeat (2000) @(posedge clk);
    apply_reset("on clock edge", 5);

    // Reset during the code 0 measurement
    period_at_nominal = 0.6 * TARGET * CLOCK_NS / 8.0;
    pulse_start();
    wait_phase("count of code 0", dut.COUNT, 6'd0);
    repeat (50) @(negedge clk);
    apply_reset("in code 0 measurement", 5);
    search_after("code 0 reset", 0);

    // Reset while TUNE is down to re-arm the replica
    period_at_nominal = 0.76 * TARGET * CLOCK_NS / 8.0;
    replica_alive = 1'b0;
    pulse_start();
    wait_phase("re-arm after a dead trial", dut.REARM, 6'b010000);
    repeat (5) @(negedge clk);
    apply_reset("in re-arm", 5);
    replica_alive = 1'b1;
    search_after("re-arm reset", 12);

    // Reset a failed search
    replica_alive = 1'b0;
    pulse_start();
    wait_done();
    @(negedge clk);
    check("dead replica sets fail", fail === 1'b1);
    apply_reset("after fail", 5);
    replica_alive = 1'b1;

    // Reset with start held high
    // The synchroniser clears in reset, so start still high at release is
    // taken as a new start edge.
    period_at_nominal = 0.76 * TARGET * CLOCK_NS / 8.0;
    pulse_start();
    repeat (3000) @(negedge clk);
    start = 1'b1;
    rst_n = 1'b0;
    #1;
    check("reset with start high gives reset values", reset_values());
    repeat (5) @(negedge clk);
    check("outputs held in reset with start high", reset_values());
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    check("search begins at release with start high", tune === 1'b1 && done === 1'b0);
    start = 1'b0;
    wait_done();
    @(negedge clk);
    check("search from held start gives code 12", code === 6'd12 && fail === 1'b0);

    // Reset pulse shorter than a clock period
    pulse_start();
    repeat (1500) @(negedge clk);
    #5;
    rst_n = 1'b0;
    #10;
    check("short reset pulse gives reset values", reset_values());
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    check("idle after short reset pulse", reset_values());
    search_after("short reset", 12);

    armed = 1'b0;
    $display("unknown output bits = %0d", unknown_output_bits);
    $display("unknown state bits = %0d", unknown_state_bits);
    check("no unknown output bit after reset", unknown_output_bits == 0);
    check("no unknown state bit after reset", unknown_state_bits == 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
