// Trim controller with the tester clock

`timescale 1ns/1ps
`default_nettype none

module clocked_trim_ctrl #(
  parameter int TARGET = 487
) (
  input  wire logic       rst_n,
  input  wire logic       start,
  input  wire logic       osc,
  output logic      [5:0] code,
  output logic            tune,
  output logic            done,
  output logic            fail
);

  // Run the 16 MHz tester clock
  // Rising edges come a quarter period after each 62.5 ns boundary. The
  // tester's RST_N and START ramps begin on boundaries, so each crosses
  // 14 ns before the edge that samples it and never races one.
  logic clk;

  initial begin
    clk = 1'b0;
    #15.625;
    forever begin
      clk = 1'b1;
      #31.25;
      clk = 1'b0;
      #31.25;
    end
  end

  // Keep the product's own counts
  trim_ctrl #(.TARGET(TARGET)) ctrl (
    .clk,
    .rst_n,
    .start,
    .osc,
    .code,
    .tune,
    .done,
    .fail
  );

endmodule

`default_nettype wire
