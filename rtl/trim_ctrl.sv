// Replica trim controller

`timescale 1ns/1ps
`default_nettype none

module trim_ctrl #(
  parameter int TARGET         = 487,
  parameter int SETTLE_CYCLES  = 1024,
  parameter int TIMEOUT_CYCLES = 2048,
  parameter int REARM_CYCLES   = 16,
  parameter int NOMINAL_CODE   = 32,
  parameter int SKIP_EDGES     = 2,   // rising edges ignored after a code change
  parameter int COUNT_EDGES    = 8
) (
  input  wire logic       clk,
  input  wire logic       rst_n,
  input  wire logic       start,
  input  wire logic       osc,
  output logic      [5:0] code,
  output logic            tune,
  output logic            done,
  output logic            fail
);

  // Counter widths
  localparam int COUNT_LIMIT = COUNT_EDGES * TIMEOUT_CYCLES;
  localparam int COUNT_TOP = (COUNT_LIMIT > TARGET ? COUNT_LIMIT : TARGET) > SETTLE_CYCLES
                           ? (COUNT_LIMIT > TARGET ? COUNT_LIMIT : TARGET) : SETTLE_CYCLES;
  localparam int COUNT_WIDTH = $clog2(COUNT_TOP + 1);
  localparam int WATCHDOG_WIDTH = $clog2(TIMEOUT_CYCLES + 1);
  localparam int EDGE_WIDTH = $clog2((SKIP_EDGES > COUNT_EDGES ? SKIP_EDGES : COUNT_EDGES) + 1);

  localparam logic [COUNT_WIDTH-1:0] TARGET_COUNT = COUNT_WIDTH'(TARGET);
  localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] REARM_LAST = COUNT_WIDTH'(REARM_CYCLES - 1);
  localparam logic [WATCHDOG_WIDTH-1:0] WATCHDOG_LAST = WATCHDOG_WIDTH'(TIMEOUT_CYCLES - 1);
  localparam logic [EDGE_WIDTH-1:0] SKIP_LAST = EDGE_WIDTH'(SKIP_EDGES);
  localparam logic [EDGE_WIDTH-1:0] COUNT_LAST = EDGE_WIDTH'(COUNT_EDGES - 1);
  localparam logic [5:0] NOMINAL = 6'(NOMINAL_CODE);
  localparam logic [5:0] FIRST_BIT = 6'b100000;
  localparam logic [5:0] TOP_CODE = 6'd63;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SKIP,
    COUNT,
    REARM,
    DECIDE
  } state_t;

  state_t                     state;
  logic [5:0]                 best;
  logic [5:0]                 trial_bit;
  logic [COUNT_WIDTH-1:0]     clocks;
  logic [EDGE_WIDTH-1:0]      edges;
  logic [WATCHDOG_WIDTH-1:0]  watchdog;
  logic [COUNT_WIDTH-1:0]     count_code;
  logic [COUNT_WIDTH-1:0]     count_next;
  logic                       code_measured;
  logic                       next_measured;
  logic                       edge_seen;

  // Release reset synchronously
  // Assertion stays asynchronous. Release passes two flops so that recovery
  // of every other flop is timed against clk.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Synchronise osc and start
  // The tester drives start without reference to clk, so it gets the same
  // two flops as the replica comparator output.
  logic [2:0] osc_sync;
  logic [2:0] start_sync;
  logic       osc_rise;
  logic       start_rise;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      osc_sync   <= 3'b000;
      start_sync <= 3'b000;
    end else begin
      osc_sync   <= {osc_sync[1:0], osc};
      start_sync <= {start_sync[1:0], start};
    end
  end

  assign start_rise = start_sync[1] & ~start_sync[2];

  // Filter OSC
  // The level follows OSC only after two equal samples, so a pulse shorter than
  // one clock period is never taken for a replica edge. Every edge is delayed
  // alike, so the counts do not change. The replica's shortest half period is
  // about 15 clock periods (model, code 63 on a slow, cold die with low passives at
  // 1.9 V), far above the two samples that the filter needs.
  logic osc_level;
  logic osc_level_last;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      osc_level      <= 1'b0;
      osc_level_last <= 1'b0;
    end else begin
      if (osc_sync[2:1] == 2'b11)      osc_level <= 1'b1;
      else if (osc_sync[2:1] == 2'b00) osc_level <= 1'b0;
      osc_level_last <= osc_level;
    end
  end

  assign osc_rise = osc_level & ~osc_level_last;

  // Distance of a count from the target
  function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count);
    distance = (count > TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;
  endfunction

  logic timed_out;

  assign timed_out = (state == SETTLE || state == SKIP || state == COUNT)
                     && !osc_rise && watchdog >= WATCHDOG_LAST;

  // Search sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= IDLE;
      code          <= NOMINAL;
      tune          <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      best          <= 6'd0;
      trial_bit     <= 6'd0;
      clocks        <= '0;
      edges         <= '0;
      watchdog      <= '0;
      count_code    <= '0;
      count_next    <= '0;
      code_measured <= 1'b0;
      next_measured <= 1'b0;
      edge_seen     <= 1'b0;

    // Restart on every start edge
    // A start edge during a search abandons it and begins again with the
    // settle wait, so the tester never has to reset between attempts.
    end else if (start_rise) begin
      state         <= SETTLE;
      code          <= NOMINAL;
      tune          <= 1'b1;
      done          <= 1'b0;
      fail          <= 1'b0;
      best          <= 6'd0;
      trial_bit     <= FIRST_BIT;
      clocks        <= '0;
      edges         <= '0;
      watchdog      <= '0;
      code_measured <= 1'b0;
      next_measured <= 1'b0;
      edge_seen     <= 1'b0;

    // Read a trial with no edge for TIMEOUT_CYCLES as too fast
    // Its bit is cleared with no count, and next_measured is cleared with it, so
    // an older count never stands in for code + 1. A replica stopped by a dead
    // code restarts only on a new rise of TUNE, so TUNE drops for REARM_CYCLES
    // while the next trial code is applied.
    end else if (timed_out) begin
      watchdog      <= '0;
      clocks        <= '0;
      edges         <= '0;
      next_measured <= 1'b0;

      // End of a dead code 0 measurement
      if (trial_bit == 6'd0) begin
        code  <= edge_seen ? 6'd0 : NOMINAL;
        fail  <= !edge_seen;
        tune  <= 1'b0;
        done  <= 1'b1;
        state <= IDLE;

      // Last bit with a kept trial before it
      end else if (trial_bit[0] && code_measured) begin
        code  <= best;
        tune  <= 1'b0;
        done  <= 1'b1;
        state <= IDLE;

      // Code 0 after every bit was cleared
      end else if (trial_bit[0]) begin
        trial_bit <= 6'd0;
        code      <= 6'd0;
        tune      <= 1'b0;
        state     <= REARM;

      end else begin
        trial_bit <= trial_bit >> 1;
        code      <= best | (trial_bit >> 1);
        tune      <= 1'b0;
        state     <= REARM;
      end

    end else begin
      if (osc_rise) watchdog <= '0;
      else          watchdog <= watchdog + 1'b1;

      if (osc_rise && (state == SETTLE || state == SKIP || state == COUNT)) edge_seen <= 1'b1;

      case (state)
        // Wait for the replica to start
        // The pending trial code is applied on a replica edge, as every later one is.
        // Applied between edges, an edge still inside the synchroniser would count
        // as the first skipped edge and leave one unsettled period in the count.
        SETTLE: begin
          if (clocks != SETTLE_LAST) begin
            clocks <= clocks + 1'b1;
          end else if (osc_rise) begin
            code  <= best | trial_bit;
            edges <= '0;
            state <= SKIP;
          end
        end

        // Let the replica settle on the trial code
        SKIP: begin
          if (osc_rise) begin
            if (edges == SKIP_LAST) begin
              clocks <= 1;
              edges  <= '0;
              state  <= COUNT;
            end else begin
              edges <= edges + 1'b1;
            end
          end
        end

        // Count clock periods over COUNT_EDGES replica periods
        COUNT: begin
          clocks <= clocks + 1'b1;
          if (osc_rise) begin
            if (edges != COUNT_LAST) begin
              edges <= edges + 1'b1;

            // Measure code 0 when every bit was cleared
            end else if (trial_bit == 6'd0) begin
              count_code    <= clocks;
              code_measured <= 1'b1;
              state         <= DECIDE;

            // Keep the bit when the replica is slow
            end else begin
              if (clocks > TARGET_COUNT) begin
                best          <= best | trial_bit;
                count_code    <= clocks;
                code_measured <= 1'b1;
              end else begin
                count_next    <= clocks;
                next_measured <= 1'b1;
              end

              edges <= '0;
              if (trial_bit[0]) begin
                state <= DECIDE;
              end else begin
                code      <= ((clocks > TARGET_COUNT) ? (best | trial_bit) : best)
                             | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                state     <= SKIP;
              end
            end
          end
        end

        // Drop TUNE to re-arm the replica's start kick
        REARM: begin
          watchdog <= '0;
          if (clocks != REARM_LAST) begin
            clocks <= clocks + 1'b1;
          end else begin
            clocks <= '0;
            tune   <= 1'b1;
            state  <= SETTLE;
          end
        end

        // Pick code or code + 1
        // The latest kept bit measured the final code and the latest cleared,
        // measured bit measured code + 1, so only code 0 needs a measurement of
        // its own.
        DECIDE: begin
          if (!code_measured) begin
            trial_bit <= 6'd0;
            code      <= 6'd0;
            state     <= SKIP;
          end else begin
            if (next_measured && best != TOP_CODE && distance(count_next) < distance(count_code))
              code <= best + 1'b1;
            else
              code <= best;
            tune  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        IDLE: begin
          watchdog <= '0;
        end

        default: begin
          watchdog <= '0;
          state    <= IDLE;
        end
      endcase
    end
  end

endmodule

`default_nettype wire
