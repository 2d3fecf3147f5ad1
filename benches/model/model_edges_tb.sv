// Model edges and replica frequencies at a list of codes

`timescale 1ns/1ps

module model_edges_tb;

  logic [5:0] trim = 6'd0;
  logic       tune = 1'b0;
  real        vinp = 0.0;
  real        vinn = 0.0;
  real        voutp;
  real        voutn;
  wire        osc;

  natal_ladder_model model (
    .trim(trim), .tune(tune), .vinp(vinp), .vinn(vinn),
    .voutp(voutp), .voutn(voutn), .osc(osc)
  );

  // Print each code's figures
  // With +replica_only the edge is left out and printed as 0, for the replica's fit. A
  // field point's file holds no replica, whose frequency is then printed as 0.
  initial begin
    string params;
    int    first;
    int    last;
    logic  replica_only;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_edges_tb: give +params=FILE");
    if (!$value$plusargs("first=%d", first)) first = 0;
    if (!$value$plusargs("last=%d", last)) last = 63;
    replica_only = $test$plusargs("replica_only");
    model.load(params);
    $display("model corner %s", model.corner);
    for (int code = first; code <= last; code++)
      $display("model code %0d current_a %.6e gm_s %.6e edge_hz %.6e replica_hz %.6e",
               code, model.cell_current(code), model.cell_gm(model.cell_current(code)),
               replica_only ? 0.0 : model.edge_hz(code), model.has_replica ? model.replica_hz(code) : 0.0);
    $finish;
  end

endmodule
