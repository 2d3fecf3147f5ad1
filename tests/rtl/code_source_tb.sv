// Code source testbench

`timescale 1ns/1ps

module code_source_tb;

  localparam logic [1:0] FIELD  = 2'b00;
  localparam logic [1:0] SEARCH = 2'b01;
  localparam logic [1:0] FORCED = 2'b10;
  localparam logic [1:0] SPARE  = 2'b11;

  logic [1:0] mode;
  logic [4:0] fuse;
  logic [4:0] force_code;
  logic [4:0] search_code;
  logic       search_tune;
  wire  [4:0] trim;
  wire        tune;

  int passed = 0;
  int failed = 0;

  code_source dut (
    .mode(mode), .fuse(fuse), .force_code(force_code),
    .search_code(search_code), .search_tune(search_tune),
    .trim(trim), .tune(tune)
  );

  task automatic check(input string what, input logic [4:0] want_trim, input logic want_tune);
    #1;
    if (trim === want_trim && tune === want_tune) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: mode %b trim %b tune %b, expected trim %b tune %b",
               what, mode, trim, tune, want_trim, want_tune);
    end
  endtask

  // Apply three different codes so that a swapped selection shows
  task automatic drive(input logic [1:0] strap, input logic [4:0] fused,
                       input logic [4:0] forced, input logic [4:0] searched,
                       input logic searching);
    mode        = strap;
    fuse        = fused;
    force_code  = forced;
    search_code = searched;
    search_tune = searching;
  endtask

  initial begin
    // Start in the field with the controller still unknown
    // Before reset and with no clock, trim_ctrl drives X on code and tune,
    // and the fuses must still reach TRIM with TUNE low.
    $display("field mode at power-up, controller outputs unknown");
    drive(FIELD, 5'd22, 5'd9, 5'bxxxxx, 1'bx);
    check("fuses at power-up", 5'd22, 1'b0);
    drive(SPARE, 5'd3, 5'd9, 5'bxxxxx, 1'bx);
    check("spare strap at power-up", 5'd3, 1'b0);
    drive(FORCED, 5'd3, 5'd27, 5'bxxxxx, 1'bx);
    check("forced code at power-up", 5'd27, 1'b0);

    // Walk every code in each mode, other sources on different codes
    $display("every code in each mode");
    for (int code = 0; code < 32; code++) begin
      drive(FIELD, 5'(code), ~5'(code), 5'(code + 7), 1'b1);
      check("field code", 5'(code), 1'b0);
      drive(SPARE, 5'(code), ~5'(code), 5'(code + 7), 1'b1);
      check("spare code", 5'(code), 1'b0);
      drive(FORCED, 5'(code + 13), 5'(code), ~5'(code), 1'b1);
      check("forced code", 5'(code), 1'b0);
      drive(SEARCH, ~5'(code), 5'(code + 5), 5'(code), 1'b0);
      check("search code, idle", 5'(code), 1'b0);
    end

    // Follow the search's tune in both directions
    $display("tune during a search");
    drive(SEARCH, 5'd4, 5'd30, 5'd11, 1'b0);
    check("search before start", 5'd11, 1'b0);
    search_tune = 1'b1;
    check("search running", 5'd11, 1'b1);
    search_code = 5'd16;
    check("search trial code", 5'd16, 1'b1);
    search_code = 5'd19;
    search_tune = 1'b0;
    check("search done", 5'd19, 1'b0);

    // Leave a search while the controller still tunes
    $display("tune low outside a search");
    drive(SEARCH, 5'd4, 5'd30, 5'd16, 1'b1);
    check("search running", 5'd16, 1'b1);
    mode = FIELD;
    check("field with search running", 5'd4, 1'b0);
    mode = FORCED;
    check("forced with search running", 5'd30, 1'b0);
    mode = SPARE;
    check("spare with search running", 5'd4, 1'b0);
    mode = SEARCH;
    check("search again", 5'd16, 1'b1);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "code_source_tb failed");
    $finish;
  end

endmodule
