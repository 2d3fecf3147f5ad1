// Trim code source

`timescale 1ns/1ps
`default_nettype none

module code_source (
  input  wire logic [1:0] mode,
  input  wire logic [5:0] fuse,
  input  wire logic [5:0] force_code,
  input  wire logic [5:0] search_code,
  input  wire logic       search_tune,
  output logic      [5:0] trim,
  output logic            tune
);

  // Strap values (2'b11 is spare and selects the fuses)
  localparam logic [1:0] MODE_FIELD  = 2'b00;
  localparam logic [1:0] MODE_SEARCH = 2'b01;
  localparam logic [1:0] MODE_FORCED = 2'b10;

  logic searching;

  assign searching = (mode == MODE_SEARCH);

  // Select the code
  // Kept combinational so that the fuses reach TRIM from power-up, before
  // reset is released and with no clock running.
  always_comb begin
    case (mode)
      MODE_SEARCH: trim = search_code;
      MODE_FORCED: trim = force_code;
      default:     trim = fuse;
    endcase
  end

  // Enable the replica during a search only
  assign tune = searching & search_tune;

endmodule

`default_nettype wire
