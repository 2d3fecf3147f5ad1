// Controller reset test

`timescale 1ns/1ps

module ctrl_reset_tb;

  parameter int TARGET = 0;

  localparam real CLOCK_NS      = 62.5;
  localparam int  SEARCH_CYCLES = 20000;
  localparam int  CYCLE_LIMIT   = 600000;

  // Mode straps of the code source
  localparam logic [1:0] MODE_FIELD  = 2'b00;
  localparam logic [1:0] MODE_SEARCH = 2'b01;
  localparam logic [1:0] MODE_FORCED = 2'b10;
  localparam logic [1:0] MODE_SPARE  = 2'b11;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       osc = 1'b0;
  logic [1:0] mode = MODE_SEARCH;
  logic [5:0] fuse = 6'd51;
  logic [5:0] force_code = 6'd4;
  wire  [5:0] trim;
  wire        tune;
  wire        done;
  wire        fail;

  natal_ladder_ctrl #(.TARGET(TARGET)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .osc(osc), .mode(mode),
    .fuse(fuse), .force_code(force_code), .trim(trim), .tune(tune), .done(done), .fail(fail)
  );

  always #(CLOCK_NS / 2.0) if (clock_running) clk = ~clk;

  // Bound the run in clock cycles
  int cycles_run = 0;

  always @(posedge clk) begin
    cycles_run++;
    if (cycles_run > CYCLE_LIMIT) begin
      $fatal(1, "ctrl_reset_tb: no end after %0d clock cycles", CYCLE_LIMIT);
    end
  end

  // Replica that runs while TUNE is high, faster at higher codes
  real    period_at_nominal;
  logic   replica_alive = 1'b1;
  integer seed = 5;

  function automatic real mirror(input int code);
    real divider;
    case (code >> 4)
      0:       divider = 45.0;
      1:       divider = 30.0;
      2:       divider = 20.0;
      default: divider = 40.0 / 3.0;
    endcase
    return (32 + (code & 15)) / divider;
  endfunction

  initial begin : replica
    real period;
    forever begin
      osc = 1'b0;
      wait (tune === 1'b1);
      #(3000.0 * ($unsigned($random(seed)) % 1000) / 1000.0);
      while (tune === 1'b1 && replica_alive) begin
        period = $isunknown(trim) ? period_at_nominal : period_at_nominal * (1.6 / mirror(trim)) ** 0.55;
        osc = 1'b1;
        #(period / 2.0) osc = 1'b0;
        #(period / 2.0);
      end
      osc = 1'b0;
      wait (tune !== 1'b1);
    end
  end

  // Count unknown output bits on every output change and clock edge
  logic armed = 1'b0;
  int   unknown_total = 0;
  int   unknown_phase = 0;
  int   samples = 0;

  function automatic int unknowns;
    logic [8:0] outputs;
    int         total;
    outputs = {trim, tune, done, fail};
    total = 0;
    for (int index = 0; index < 9; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) total++;
    return total;
  endfunction

  task automatic sample;
    if (armed) begin
      samples++;
      unknown_phase += unknowns();
    end
  endtask

  always @(trim or tune or done or fail) begin
    #0;
    sample();
  end

  always @(clk) sample();

  // Close one phase and report it
  task automatic phase_end(input string name);
    sample();
    $display("phase %-36s unknown bits %0d, TRIM %b TUNE %b done %b fail %b",
             name, unknown_phase, trim, tune, done, fail);
    unknown_total += unknown_phase;
    unknown_phase = 0;
  endtask

  task automatic pulse_start;
    @(negedge clk);
    #(CLOCK_NS / 4.0) start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_done;
    int cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // Reset with the clock stopped, then released and run
  task automatic reset_stopped(input string name);
    clock_running = 1'b0;
    #200;
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    #2000;
    fuse = ~fuse;
    force_code = ~force_code;
    #2000;
    rst_n = 1'b1;
    #2000;
    phase_end({name, ", clock stopped"});
    clock_running = 1'b1;
  endtask

  // Reset with the clock running, then a search
  task automatic reset_running(input string name);
    @(negedge clk);
    rst_n = 1'b0;
    repeat (8) @(negedge clk);
    #11 rst_n = 1'b1;
    repeat (20) @(negedge clk);
    pulse_start();
    wait_done();
    repeat (20) @(negedge clk);
    phase_end({name, ", clock running"});
  endtask

  // Reset some cycles into a search
  task automatic reset_during_search(input int cycles, input int hold_cycles);
    pulse_start();
    repeat (cycles) @(negedge clk);
    #17 rst_n = 1'b0;
    repeat (hold_cycles) @(negedge clk);
    #5 rst_n = 1'b1;
    repeat (20) @(negedge clk);
    pulse_start();
    wait_done();
    repeat (20) @(negedge clk);
    phase_end($sformatf("reset %0d cycles into a search", cycles));
  endtask

  initial begin
    if (TARGET <= 0) $fatal(1, "ctrl_reset_tb: give TARGET");
    period_at_nominal = TARGET * CLOCK_NS / 8.0;
    $display("ctrl_reset_tb: TARGET %0d", TARGET);

    // Each strap with the clock stopped, then running
    mode = MODE_SEARCH;
    reset_stopped("search mode");
    reset_running("search mode");

    mode = MODE_FIELD;
    reset_stopped("field mode");
    reset_running("field mode");

    mode = MODE_FORCED;
    reset_stopped("forced mode");
    reset_running("forced mode");

    mode = MODE_SPARE;
    reset_stopped("spare strap");
    reset_running("spare strap");

    // Reset during searches, in the settle wait, in early and late trials
    mode = MODE_SEARCH;
    reset_during_search(300, 3);
    reset_during_search(1500, 1);
    reset_during_search(2600, 6);
    reset_during_search(4200, 2);

    // Reset while TUNE is down to re-arm a dead replica
    replica_alive = 1'b0;
    pulse_start();
    repeat (2056) @(negedge clk);
    if (tune !== 1'b0 || done !== 1'b0) $fatal(1, "ctrl_reset_tb: no re-arm after a dead trial");
    #13 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #5 rst_n = 1'b1;
    replica_alive = 1'b1;
    repeat (20) @(negedge clk);
    pulse_start();
    wait_done();
    repeat (20) @(negedge clk);
    phase_end("reset during a re-arm");

    // Reset during a search with the clock stopped
    pulse_start();
    repeat (2000) @(negedge clk);
    clock_running = 1'b0;
    #500 rst_n = 1'b0;
    #3000 rst_n = 1'b1;
    #500 clock_running = 1'b1;
    repeat (20) @(negedge clk);
    pulse_start();
    wait_done();
    phase_end("reset in a search with the clock stopped");

    // Reset pulse shorter than a clock period
    pulse_start();
    repeat (1800) @(negedge clk);
    #7 rst_n = 1'b0;
    #9 rst_n = 1'b1;
    repeat (20) @(negedge clk);
    pulse_start();
    wait_done();
    phase_end("short reset pulse in a search");

    armed = 1'b0;
    if (samples < 1000) $fatal(1, "ctrl_reset_tb: only %0d samples of the outputs", samples);
    $display("ctrl_reset_tb: %0d samples in %0d clock cycles", samples, cycles_run);
    $display("unknown_bits = %0d", unknown_total);
    $finish;
  end

endmodule
