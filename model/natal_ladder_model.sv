// natal_ladder real-number model

`timescale 1ns/1ps
`default_nettype none

module natal_ladder_model #(
  parameter real STEP_NS = 10.0
) (
  input  wire logic [5:0] trim,
  input  wire logic       tune,
  input  real             vinp,
  input  real             vinn,
  output real             voutp,
  output real             voutn,
  output logic            osc
);

  localparam real TWO_PI = 6.283185307179586;

  // Ladder connections
  // Node 1 takes the outputs of the two input cells, its termination and the
  // gyrator half from node 2, and the inputs of its termination and the
  // gyrator half to node 2. Nodes 2 and 3 each take two outputs and two inputs.
  localparam int INPUT_CELLS = 2;

  function automatic int outputs_on_node(input int row);
    return (row == 1) ? 4 : 2;
  endfunction

  function automatic int inputs_on_node(input int row);
    return 2;
  endfunction

  // Replica settling after a code change
  // The first whole period after a change keeps this share of the step from the old
  // period to the new one, and later periods have none. The whole circuit at tt gave
  // 3.58% after the current fell (five-bit code 16 to 8) and 0.52% after it rose (8 to 12),
  // read by tools/model_fit.py from the function bench's table. The first of these
  // moves the count of a controller that skips no edge by half a clock period.
  localparam real TAIL_FALL = 0.0358;
  localparam real TAIL_RISE = 0.0052;
  localparam real PHASE_STEP_NS = 50.0;

  // Parameters of one corner, from the block runs
  string corner = "";
  localparam int CODES = 64;
  real   mirror_current [0:CODES-1];  // cell current at each code
  real   gm_delay_s;           // excess phase of g, as a delay

  // Cell against its current, as the block run tabulates it at the mirror's 64 currents
  localparam int CELL_POINTS = 64;
  real   table_current [0:CELL_POINTS-1];  // rising
  real   table_g       [0:CELL_POINTS-1];
  real   table_go      [0:CELL_POINTS-1];
  real   table_cin     [0:CELL_POINTS-1];
  real   table_cout    [0:CELL_POINTS-1];

  real   unit_cap_f;           // one 10.45 um MIM unit
  real   mim_units [1:3][0:3]; // nodal capacitance matrix in MIM units (column 0 is the input)
  real   wire_f    [1:3][0:3]; // the same, from the extracted core's wiring and the load
  real   vcm_v;
  real   replica_factor;       // replica frequency over its small-signal g / 2 pi C
  logic  has_replica;          // a field point's file leaves the replica out
  int    replica_last_code;    // highest code at which the replica runs
  real   replica_start_periods;  // first edge after TUNE rises, in periods
  real   replica_units_out;    // MIM units across node OUT, differential
  real   replica_units_q;
  real   replica_wire_out_f;   // wiring of node OUT, differential
  real   replica_wire_q_f;

  // Die-to-die and mismatch terms, 1 on a nominal die
  real   die_current_scale = 1.0;  // reference and mirror
  real   die_replica_scale = 1.0;  // replica frequency against the filter's edge
  logic  replica_dead = 1'b0;

  // Code at which the time-domain matrices were last taken
  logic [5:0] applied_code = 6'bx;

  // Read one corner's parameters
  // Keys are read into a vector, which Icarus compares with string literals.
  task automatic load(input string path);
    int              fd;
    int              fields;
    int              count;
    int              replica_count;
    int              points;
    int              mirrors;
    int              code;
    real             current;
    string           line;
    logic [8*24-1:0] key;
    real             value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "natal_ladder_model: cannot open %s", path);
    count = 0;
    replica_count = 0;
    points = 0;
    mirrors = 0;
    for (int index = 0; index < CODES; index++) mirror_current[index] = 0.0;
    for (int row = 1; row <= 3; row++)
      for (int column = 0; column <= 3; column++) begin
        mim_units[row][column] = 0.0;
        wire_f[row][column] = 0.0;
      end
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if (line.substr(0, 6) == "corner ") begin
        corner = line.substr(7, line.len() - 2);
        continue;
      end
      if (line.substr(0, 6) == "mirror ") begin
        fields = $sscanf(line, "mirror %d %f", code, current);
        if (fields != 2 || code < 0 || code >= CODES || current <= 0.0 || mirror_current[code] != 0.0)
          $fatal(1, "natal_ladder_model: unparsed or repeated mirror line in %s: %s", path, line);
        mirror_current[code] = current;
        mirrors++;
        continue;
      end
      if (line.substr(0, 4) == "cell ") begin
        if (points == CELL_POINTS)
          $fatal(1, "natal_ladder_model: %s holds more than %0d cell rows", path, CELL_POINTS);
        fields = $sscanf(line, "cell %f %f %f %f %f", table_current[points], table_g[points], table_go[points],
                         table_cin[points], table_cout[points]);
        if (fields != 5) $fatal(1, "natal_ladder_model: unparsed line in %s: %s", path, line);
        if (table_current[points] <= 0.0 || table_g[points] <= 0.0
            || (points > 0 && table_current[points] <= table_current[points - 1]))
          $fatal(1, "natal_ladder_model: %s: cell rows need positive g and rising current", path);
        points++;
        continue;
      end
      key = '0;
      fields = $sscanf(line, "%s %f", key, value);
      if (fields != 2) $fatal(1, "natal_ladder_model: unparsed line in %s: %s", path, line);
      count++;
      if      (key == "gm_delay_s")       gm_delay_s = value;
      else if (key == "unit_cap_f")       unit_cap_f = value;
      else if (key == "vcm_v")            vcm_v = value;
      else if (key == "replica_factor")        begin replica_factor = value;         replica_count++; end
      else if (key == "replica_last_code")     begin replica_last_code = int'(value); replica_count++; end
      else if (key == "replica_start_periods") begin replica_start_periods = value;  replica_count++; end
      else if (key == "replica_units_out")     begin replica_units_out = value;      replica_count++; end
      else if (key == "replica_units_q")       begin replica_units_q = value;        replica_count++; end
      else if (key == "replica_wire_out_f")    begin replica_wire_out_f = value;     replica_count++; end
      else if (key == "replica_wire_q_f")      begin replica_wire_q_f = value;       replica_count++; end
      else if (key == "mim_units_11")     mim_units[1][1] = value;
      else if (key == "mim_units_22")     mim_units[2][2] = value;
      else if (key == "mim_units_33")     mim_units[3][3] = value;
      else if (key == "mim_units_12") begin mim_units[1][2] = value; mim_units[2][1] = value; end
      else if (key == "mim_units_13") begin mim_units[1][3] = value; mim_units[3][1] = value; end
      else if (key == "mim_units_23") begin mim_units[2][3] = value; mim_units[3][2] = value; end
      else if (key == "mim_units_10")     mim_units[1][0] = value;
      else if (key == "mim_units_20")     mim_units[2][0] = value;
      else if (key == "mim_units_30")     mim_units[3][0] = value;
      else if (key == "wire_f_11")        wire_f[1][1] = value;
      else if (key == "wire_f_22")        wire_f[2][2] = value;
      else if (key == "wire_f_33")        wire_f[3][3] = value;
      else if (key == "wire_f_12") begin wire_f[1][2] = value; wire_f[2][1] = value; end
      else if (key == "wire_f_13") begin wire_f[1][3] = value; wire_f[3][1] = value; end
      else if (key == "wire_f_23") begin wire_f[2][3] = value; wire_f[3][2] = value; end
      else if (key == "wire_f_10")        wire_f[1][0] = value;
      else if (key == "wire_f_20")        wire_f[2][0] = value;
      else if (key == "wire_f_30")        wire_f[3][0] = value;
      else $fatal(1, "natal_ladder_model: unknown parameter %0s in %s", key, path);
    end
    $fclose(fd);
    // A field point's file holds the ladder's 21 parameters and none of the replica's 7
    has_replica = (replica_count != 0);
    if (count != (has_replica ? 28 : 21) || (has_replica && replica_count != 7))
      $fatal(1, "natal_ladder_model: %s holds %0d parameters, %0d of the replica's 7, not 28 or 21 and none",
             path, count, replica_count);
    if (mirrors != CODES)
      $fatal(1, "natal_ladder_model: %s holds %0d of the %0d mirror rows", path, mirrors, CODES);
    if (points != CELL_POINTS)
      $fatal(1, "natal_ladder_model: %s holds %0d of the %0d cell rows", path, points, CELL_POINTS);
    if (corner == "")
      $fatal(1, "natal_ladder_model: %s names no corner", path);
    if (unit_cap_f <= 0.0)
      $fatal(1, "natal_ladder_model: %s has a non-positive unit capacitance", path);
    if (has_replica && (replica_factor <= 0.0 || replica_units_out <= 0.0 || replica_units_q <= 0.0
                        || replica_start_periods <= 0.0))
      $fatal(1, "natal_ladder_model: %s has a non-positive replica capacitance, factor or start", path);
    if (has_replica && (replica_last_code < -1 || replica_last_code >= CODES))
      $fatal(1, "natal_ladder_model: %s gives replica_last_code %0d", path, replica_last_code);
    applied_code = 6'bx;
  endtask

  // Cell current, as the mirror's block run gives it at each code
  function automatic real cell_current(input int code);
    return die_current_scale * mirror_current[code];
  endfunction

  // Cell against its current
  // Between two tabulated currents g follows a power law and the other figures a
  // straight line; beyond the table the end segment is extended.
  function automatic int cell_segment(input real current);
    int segment;
    segment = 0;
    while (segment < CELL_POINTS - 2 && current > table_current[segment + 1]) segment++;
    return segment;
  endfunction

  function automatic real cell_share(input real current, input int segment);
    return (current - table_current[segment]) / (table_current[segment + 1] - table_current[segment]);
  endfunction

  function automatic real cell_gm(input real current);
    int segment;
    segment = cell_segment(current);
    return table_g[segment] * (table_g[segment + 1] / table_g[segment])
           ** ($ln(current / table_current[segment]) / $ln(table_current[segment + 1] / table_current[segment]));
  endfunction

  function automatic real cell_go(input real current);
    int segment;
    segment = cell_segment(current);
    return table_go[segment] + cell_share(current, segment) * (table_go[segment + 1] - table_go[segment]);
  endfunction

  function automatic real cell_cin(input real current);
    int segment;
    segment = cell_segment(current);
    return table_cin[segment] + cell_share(current, segment) * (table_cin[segment + 1] - table_cin[segment]);
  endfunction

  function automatic real cell_cout(input real current);
    int segment;
    segment = cell_segment(current);
    return table_cout[segment] + cell_share(current, segment) * (table_cout[segment + 1] - table_cout[segment]);
  endfunction

  // Node capacitance, drawn MIM plus wiring
  function automatic real node_cap(input int row, input int column);
    return mim_units[row][column] * unit_cap_f + wire_f[row][column];
  endfunction

  // Nodal equations Y V = J at one frequency, for a unit input
  // Differential node voltages. The cells' outputs and inputs load each node
  // with their own admittance, and each cell stamps g with the sign of its
  // input connection. Results go to y_re, y_im, j_re and j_im.
  real y_re [1:3][1:3];
  real y_im [1:3][1:3];
  real j_re [1:3];
  real j_im [1:3];

  function automatic void nodal(input int code, input real freq_hz);
    real current, g, g_re, g_im, omega;
    current = cell_current(code);
    omega = TWO_PI * freq_hz;
    g = cell_gm(current);
    g_re = g * $cos(omega * gm_delay_s);
    g_im = -g * $sin(omega * gm_delay_s);
    for (int row = 1; row <= 3; row++) begin
      for (int column = 1; column <= 3; column++) begin
        y_re[row][column] = 0.0;
        y_im[row][column] = omega * node_cap(row, column);
      end
      y_re[row][row] += outputs_on_node(row) * cell_go(current);
      y_im[row][row] += omega * (outputs_on_node(row) * cell_cout(current)
                                 + inputs_on_node(row) * cell_cin(current));
      j_re[row] = 0.0;
      j_im[row] = -omega * node_cap(row, 0);
    end

    // Input cells into node 1
    j_re[1] += INPUT_CELLS * g_re;
    j_im[1] += INPUT_CELLS * g_im;

    // Source termination and the gyrator half from node 2
    y_re[1][1] += g_re;  y_im[1][1] += g_im;
    y_re[1][2] += g_re;  y_im[1][2] += g_im;

    // Gyrator, node 2
    y_re[2][1] -= g_re;  y_im[2][1] -= g_im;
    y_re[2][3] += g_re;  y_im[2][3] += g_im;

    // Node 3 and its load termination
    y_re[3][2] -= g_re;  y_im[3][2] -= g_im;
    y_re[3][3] += g_re;  y_im[3][3] += g_im;
  endfunction

  // Gaussian elimination of a complex 3 x 3 system, pivoting on the largest row
  // Solves m x = r in place of m and r, result in x_re and x_im.
  real m_re [1:3][1:3];
  real m_im [1:3][1:3];
  real r_re [1:3];
  real r_im [1:3];
  real x_re [1:3];
  real x_im [1:3];

  function automatic void solve_nodes();
    real t_re, t_im, d, f_re, f_im, best;
    int  pivot;
    for (int k = 1; k <= 3; k++) begin
      pivot = k;
      best = m_re[k][k] ** 2 + m_im[k][k] ** 2;
      for (int row = k + 1; row <= 3; row++)
        if (m_re[row][k] ** 2 + m_im[row][k] ** 2 > best) begin
          best = m_re[row][k] ** 2 + m_im[row][k] ** 2;
          pivot = row;
        end
      if (best == 0.0) $fatal(1, "natal_ladder_model: singular nodal matrix");
      if (pivot != k) begin
        for (int column = 1; column <= 3; column++) begin
          t_re = m_re[k][column];  m_re[k][column] = m_re[pivot][column];  m_re[pivot][column] = t_re;
          t_im = m_im[k][column];  m_im[k][column] = m_im[pivot][column];  m_im[pivot][column] = t_im;
        end
        t_re = r_re[k];  r_re[k] = r_re[pivot];  r_re[pivot] = t_re;
        t_im = r_im[k];  r_im[k] = r_im[pivot];  r_im[pivot] = t_im;
      end
      for (int row = k + 1; row <= 3; row++) begin
        d = m_re[k][k] ** 2 + m_im[k][k] ** 2;
        f_re = (m_re[row][k] * m_re[k][k] + m_im[row][k] * m_im[k][k]) / d;
        f_im = (m_im[row][k] * m_re[k][k] - m_re[row][k] * m_im[k][k]) / d;
        for (int column = k; column <= 3; column++) begin
          t_re = m_re[row][column] - (f_re * m_re[k][column] - f_im * m_im[k][column]);
          t_im = m_im[row][column] - (f_re * m_im[k][column] + f_im * m_re[k][column]);
          m_re[row][column] = t_re;
          m_im[row][column] = t_im;
        end
        t_re = r_re[row] - (f_re * r_re[k] - f_im * r_im[k]);
        t_im = r_im[row] - (f_re * r_im[k] + f_im * r_re[k]);
        r_re[row] = t_re;
        r_im[row] = t_im;
      end
    end
    for (int row = 3; row >= 1; row--) begin
      t_re = r_re[row];
      t_im = r_im[row];
      for (int column = row + 1; column <= 3; column++) begin
        t_re -= m_re[row][column] * x_re[column] - m_im[row][column] * x_im[column];
        t_im -= m_re[row][column] * x_im[column] + m_im[row][column] * x_re[column];
      end
      d = m_re[row][row] ** 2 + m_im[row][row] ** 2;
      x_re[row] = (t_re * m_re[row][row] + t_im * m_im[row][row]) / d;
      x_im[row] = (t_im * m_re[row][row] - t_re * m_im[row][row]) / d;
    end
  endfunction

  // Ladder response, output over input
  function automatic real gain_db(input int code, input real freq_hz);
    nodal(code, freq_hz);
    for (int row = 1; row <= 3; row++) begin
      for (int column = 1; column <= 3; column++) begin
        m_re[row][column] = y_re[row][column];
        m_im[row][column] = y_im[row][column];
      end
      r_re[row] = j_re[row];
      r_im[row] = j_im[row];
    end
    solve_nodes();
    return 10.0 * $log10(x_re[3] ** 2 + x_im[3] ** 2);
  endfunction

  // -3 dB edge against the gain at 1 kHz
  // Steps of 0.5% up to the first point below the threshold, then bisection.
  function automatic real edge_hz(input int code);
    real threshold, low, high, middle;
    threshold = gain_db(code, 1e3) - 3.0;
    low = 1e3;
    high = low * 1.005;
    while (gain_db(code, high) > threshold) begin
      low = high;
      high = high * 1.005;
      if (high > 20e6) $fatal(1, "natal_ladder_model: no -3 dB edge below 20 MHz at code %0d", code);
    end
    repeat (40) begin
      middle = $sqrt(low * high);
      if (gain_db(code, middle) > threshold) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  // Replica frequency: two integrators, each node loaded by one cell's output and the other's input
  function automatic real replica_hz(input int code);
    real current, node_out, node_q;
    if (!has_replica) $fatal(1, "natal_ladder_model: %s is a field point, which holds no replica", corner);
    current = cell_current(code);
    node_out = replica_units_out * unit_cap_f + replica_wire_out_f + cell_cout(current) + cell_cin(current);
    node_q = replica_units_q * unit_cap_f + replica_wire_q_f + cell_cout(current) + cell_cin(current);
    return die_replica_scale * replica_factor * cell_gm(current) / (TWO_PI * $sqrt(node_out * node_q));
  endfunction

  // Replica dead above its last running code
  // The limit is a current, halfway between the block run's last running code and the
  // next, so a die with a higher current loses its replica at a lower code.
  function automatic logic replica_runs(input int code);
    if (replica_last_code >= CODES - 1) return 1'b1;
    if (replica_last_code < 0) return 1'b0;
    return cell_current(code) < $sqrt(mirror_current[replica_last_code] * mirror_current[replica_last_code + 1]);
  endfunction

  // Time-domain ladder
  // Forward Euler on C dV/dt = J vin - G V, with G and J from the nodal equations
  // at DC and C from their slope, both taken again at each code change.
  real node_v   [1:3];
  real cap      [1:3][1:3];
  real cond     [1:3][1:3];
  real drive    [1:3];

  task automatic refresh;
    nodal(trim, 0.0);
    for (int row = 1; row <= 3; row++) begin
      for (int column = 1; column <= 3; column++) cond[row][column] = y_re[row][column];
      drive[row] = j_re[row];
    end
    nodal(trim, 1.0);
    for (int row = 1; row <= 3; row++)
      for (int column = 1; column <= 3; column++) cap[row][column] = y_im[row][column] / TWO_PI;
    applied_code = trim;
  endtask

  initial begin
    for (int row = 1; row <= 3; row++) node_v[row] = 0.0;
    voutp = 0.0;
    voutn = 0.0;
  end

  always #(STEP_NS) begin
    real vin;
    if (corner != "" && !$isunknown(trim)) begin
      if (trim !== applied_code) refresh();
      vin = vinp - vinn;
      for (int row = 1; row <= 3; row++) begin
        r_re[row] = drive[row] * vin;
        r_im[row] = 0.0;
        for (int column = 1; column <= 3; column++) begin
          r_re[row] -= cond[row][column] * node_v[column];
          m_re[row][column] = cap[row][column];
          m_im[row][column] = 0.0;
        end
      end
      solve_nodes();
      for (int row = 1; row <= 3; row++)
        node_v[row] += x_re[row] * STEP_NS * 1e-9;
      voutp = vcm_v + node_v[3] / 2.0;
      voutn = vcm_v - node_v[3] / 2.0;
    end
  end

  // Replica and comparator
  // The comparator's output rises at each whole cycle of the replica's phase and falls
  // at each half. The first rising edge comes replica_start_periods after TUNE rises.
  // A new code takes the new period at once for the rest of the period in which it
  // comes, and the first whole period after it carries the settling tail. A dead
  // code stops the replica at its next falling edge. TUNE must then fall and rise
  // again with a running code on TRIM to restart it, as the start kick does in the
  // circuit.
  real        replica_phase;
  real        period_ns;
  real        old_period_ns;
  real        new_period_ns;
  int         periods_since_change;
  logic [5:0] replica_code;

  function automatic real tail_period(input real from_ns, input real to_ns, input int whole_periods);
    if (whole_periods != 1) return to_ns;
    return to_ns + ((to_ns > from_ns) ? TAIL_FALL : TAIL_RISE) * (from_ns - to_ns);
  endfunction

  initial begin : replica
    real left_ns, wait_ns, crossing;
    forever begin
      osc = 1'b0;
      wait (tune === 1'b1);
      #(replica_start_periods * 1.0e9 / replica_hz(trim));
      replica_code = trim;
      new_period_ns = 1.0e9 / replica_hz(trim);
      old_period_ns = new_period_ns;
      period_ns = new_period_ns;
      periods_since_change = 2;
      replica_phase = 0.0;
      if (tune === 1'b1 && !replica_dead && replica_runs(trim)) osc = 1'b1;
      while (tune === 1'b1 && !replica_dead && (osc === 1'b1 || replica_runs(trim))) begin

        // Take a new code from the period in force
        if (trim !== replica_code) begin
          old_period_ns = period_ns;
          new_period_ns = 1.0e9 / replica_hz(trim);
          period_ns = new_period_ns;
          periods_since_change = 0;
          replica_code = trim;
        end

        // Advance the phase by one step, toggling at each half cycle
        left_ns = PHASE_STEP_NS;
        while (left_ns > 0.0) begin
          crossing = (replica_phase < 0.5) ? 0.5 : 1.0;
          wait_ns = (crossing - replica_phase) * period_ns;
          if (wait_ns > left_ns) begin
            replica_phase += left_ns / period_ns;
            #(left_ns);
            left_ns = 0.0;
          end else begin
            #(wait_ns);
            left_ns -= wait_ns;
            osc = ~osc;
            replica_phase = crossing;
            if (crossing == 1.0) begin
              replica_phase = 0.0;
              if (periods_since_change < 2) periods_since_change++;
              period_ns = tail_period(old_period_ns, new_period_ns, periods_since_change);
            end
          end
        end
      end
      osc = 1'b0;
      wait (tune !== 1'b1);
    end
  end

endmodule

`default_nettype wire
