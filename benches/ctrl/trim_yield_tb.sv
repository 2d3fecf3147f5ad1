// Trim of a die population on the model

`timescale 1ns/1ps

module trim_yield_tb;

  parameter int TARGET = 0;

  localparam real CLOCK_NS      = 62.5;
  localparam int  SEARCH_CYCLES = 20000;
  localparam int  NOMINAL_CODE  = 32;

  // Search strap of the code source
  localparam logic [1:0] MODE_SEARCH = 2'b01;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  wire  [5:0] trim;
  wire        tune;
  wire        done;
  wire        fail;
  wire        osc;
  real        input_v = 0.0;
  real        output_p;
  real        output_n;

  natal_ladder_ctrl #(.TARGET(TARGET)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .osc(osc), .mode(MODE_SEARCH),
    .fuse(6'd0), .force_code(6'd0), .trim(trim), .tune(tune), .done(done), .fail(fail)
  );

  // The ladder steps once in 1e12 ns, which no search reaches, because only
  // the replica and the edge function are used.
  natal_ladder_model #(.STEP_NS(1.0e12)) macro (
    .trim(trim), .tune(tune), .vinp(input_v), .vinn(input_v),
    .voutp(output_p), .voutn(output_n), .osc(osc)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  task automatic pulse_start;
    @(negedge clk);
    #(CLOCK_NS / 4.0) start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
  endtask

  // Search each listed die at the trim condition, then freeze its code in the field
  initial begin
    string           dies_file;
    string           params_dir;
    string           line;
    logic [8*40-1:0] trim_point;
    logic [8*40-1:0] field_points [0:5];
    int              fd;
    int              fields;
    int              die;
    int              cycles;
    int              count;
    int              code;
    real             edge_scale;
    real             replica_scale;
    real             current;
    real             current_scale;
    real             slope;
    real             trimmed_hz;
    real             cold_hz;
    real             hot_hz;
    real             field_hz;

    if (TARGET <= 0) $fatal(1, "trim_yield_tb: give TARGET");
    if (!$value$plusargs("dies=%s", dies_file)) $fatal(1, "trim_yield_tb: give +dies=FILE");
    $display("trim_yield_tb: TARGET %0d", TARGET);
    if (!$value$plusargs("params=%s", params_dir)) $fatal(1, "trim_yield_tb: give +params=DIR");
    fd = $fopen(dies_file, "r");
    if (fd == 0) $fatal(1, "trim_yield_tb: cannot open %s", dies_file);

    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    count = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      trim_point = '0;
      foreach (field_points[index]) field_points[index] = '0;
      fields = $sscanf(line, "%d %s %s %s %s %s %s %s %f %f", die, trim_point, field_points[0], field_points[1],
                       field_points[2], field_points[3], field_points[4], field_points[5], edge_scale,
                       replica_scale);
      if (fields != 10 || edge_scale <= 0.0 || replica_scale <= 0.0)
        $fatal(1, "trim_yield_tb: unparsed line in %s: %s", dies_file, line);

      // Scale the current so that g at the nominal code moves as the edge
      macro.load({params_dir, "/", $sformatf("%0s", trim_point), ".txt"});
      macro.die_current_scale = 1.0;
      current = macro.cell_current(NOMINAL_CODE);
      slope = $ln(macro.cell_gm(current * 1.02) / macro.cell_gm(current / 1.02)) / $ln(1.02 * 1.02);
      if (!(slope > 0.1 && slope < 2.0))
        $fatal(1, "trim_yield_tb: g against current has slope %f at %0s", slope, trim_point);
      current_scale = $exp($ln(edge_scale) / slope);
      macro.die_current_scale = current_scale;
      macro.die_replica_scale = replica_scale;

      // Search at the trim condition
      pulse_start();
      cycles = 5;
      while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
        @(negedge clk);
        cycles++;
      end
      if (done !== 1'b1) $fatal(1, "trim_yield_tb: die %0d gave no done in %0d cycles", die, cycles);
      code = int'(trim);
      trimmed_hz = macro.edge_hz(code);

      // Freeze the code at both ends of the temperature range, each at three supplies
      // The first three points are cold and give the highest edge, the last three hot
      // and give the lowest.
      cold_hz = 0.0;
      hot_hz = 1.0e12;
      foreach (field_points[index]) begin
        macro.load({params_dir, "/", $sformatf("%0s", field_points[index]), ".txt"});
        macro.die_current_scale = current_scale;
        field_hz = macro.edge_hz(code);
        if (index < 3 && field_hz > cold_hz) cold_hz = field_hz;
        if (index >= 3 && field_hz < hot_hz) hot_hz = field_hz;
      end

      $display("die %0d point %0s current_scale %.6f code %0d fail %0d cycles %0d edge_hz %.6e cold_hz %.6e hot_hz %.6e",
               die, trim_point, current_scale, code, fail, cycles, trimmed_hz, cold_hz, hot_hz);
      count++;
    end
    $fclose(fd);
    $display("trim_yield_tb: %0d dies", count);
    $finish;
  end

endmodule
