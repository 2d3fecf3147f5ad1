// Code source testbench

`timescale 1ns/1ps

module code_source_tb;

  localparam logic [1:0] FIELD  = 2'b00;
  localparam logic [1:0] SEARCH = 2'b01;
  localparam logic [1:0] FORCED = 2'b10;
  localparam logic [1:0] SPARE  = 2'b11;

  logic [1:0] mode;
  logic [5:0] fuse;
  logic [5:0] force_code;
  logic [5:0] search_code;
  logic       search_tune;
  wire  [5:0] trim;
  wire        tune;

  int passed = 0;
  int failed = 0;

  code_source dut (
    .mode(mode), .fuse(fuse), .force_code(force_code),
    .search_code(search_code), .search_tune(search_tune),
    .trim(trim), .tune(tune)
  );

  task automatic check(input string what, input logic [5:0] want_trim, input logic want_tune);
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
  task automatic drive(input logic [1:0] strap, input logic [5:0] fused,
                       input logic [5:0] forced, input logic [5:0] searched,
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
    drive(FIELD, 6'd54, 6'd9, 6'bxxxxxx, 1'bx);
    check("fuses at power-up", 6'd54, 1'b0);
    drive(SPARE, 6'd3, 6'd9, 6'bxxxxxx, 1'bx);
    check("spare strap at power-up", 6'd3, 1'b0);
    drive(FORCED, 6'd3, 6'd59, 6'bxxxxxx, 1'bx);
    check("forced code at power-up", 6'd59, 1'b0);

    // Walk every code in each mode, other sources on different codes
    $display("every code in each mode");
    for (int code = 0; code < 64; code++) begin
      drive(FIELD, 6'(code), ~6'(code), 6'(code + 7), 1'b1);
      check("field code", 6'(code), 1'b0);
      drive(SPARE, 6'(code), ~6'(code), 6'(code + 7), 1'b1);
      check("spare code", 6'(code), 1'b0);
      drive(FORCED, 6'(code + 13), 6'(code), ~6'(code), 1'b1);
      check("forced code", 6'(code), 1'b0);
      drive(SEARCH, ~6'(code), 6'(code + 5), 6'(code), 1'b0);
      check("search code, idle", 6'(code), 1'b0);
    end

    // Follow the search's tune in both directions
    $display("tune during a search");
    drive(SEARCH, 6'd4, 6'd30, 6'd32, 1'b0);
    check("search before start", 6'd32, 1'b0);
    search_tune = 1'b1;
    check("search running", 6'd32, 1'b1);
    search_code = 6'd48;
    check("search trial code", 6'd48, 1'b1);
    search_tune = 1'b0;
    search_code = 6'd40;
    check("search re-arm", 6'd40, 1'b0);
    search_tune = 1'b1;
    check("search after re-arm", 6'd40, 1'b1);
    search_code = 6'd43;
    search_tune = 1'b0;
    check("search done", 6'd43, 1'b0);

    // Leave a search while the controller still tunes
    $display("tune low outside a search");
    drive(SEARCH, 6'd4, 6'd62, 6'd48, 1'b1);
    check("search running", 6'd48, 1'b1);
    mode = FIELD;
    check("field with search running", 6'd4, 1'b0);
    mode = FORCED;
    check("forced with search running", 6'd62, 1'b0);
    mode = SPARE;
    check("spare with search running", 6'd4, 1'b0);
    mode = SEARCH;
    check("search again", 6'd48, 1'b1);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "code_source_tb failed");
    $finish;
  end

endmodule
