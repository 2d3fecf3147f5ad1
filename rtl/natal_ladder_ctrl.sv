// Trim controller and code source

`timescale 1ns/1ps
`default_nettype none

module natal_ladder_ctrl #(
  // 16 MHz periods over eight replica periods at the 250 kHz edge, from the typical
  // corner's ratio of edge to replica frequency; the benches take it from benches/trim_target.spice
  parameter int TARGET = 487
) (
  input  wire logic       clk,
  input  wire logic       rst_n,
  input  wire logic       start,
  input  wire logic       osc,
  input  wire logic [1:0] mode,
  input  wire logic [5:0] fuse,
  input  wire logic [5:0] force_code,
  output logic      [5:0] trim,
  output logic            tune,
  output logic            done,
  output logic            fail
);

  logic [5:0] search_code;
  logic       search_tune;

  trim_ctrl #(.TARGET(TARGET)) search (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .osc   (osc),
    .code  (search_code),
    .tune  (search_tune),
    .done  (done),
    .fail  (fail)
  );

  code_source source (
    .mode        (mode),
    .fuse        (fuse),
    .force_code  (force_code),
    .search_code (search_code),
    .search_tune (search_tune),
    .trim        (trim),
    .tune        (tune)
  );

endmodule

`default_nettype wire
