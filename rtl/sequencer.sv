// Droop probe sequencer
`timescale 1ns/1ps

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clk_d,
  input  logic [3:0]  cnt,
  input  logic [15:0] windows,
  input  logic [5:0]  code_first,
  input  logic [5:0]  code_last,
  input  logic        start,
  output logic        cke,
  output logic        arm,
  output logic        run,
  output logic [5:0]  code,
  output logic [19:0] count,
  output logic        count_valid,
  output logic        busy
);

  localparam logic [1:0] CONTROL_IDLE  = 2'd0;
  localparam logic [1:0] CONTROL_SETUP = 2'd1;
  localparam logic [1:0] CONTROL_BURST = 2'd2;
  localparam logic [1:0] CONTROL_STOP  = 2'd3;

  localparam logic [2:0] BURST_IDLE   = 3'd0;
  localparam logic [2:0] BURST_CLEAR  = 3'd1;
  localparam logic [2:0] BURST_SETTLE = 3'd2;
  localparam logic [2:0] BURST_COUNT  = 3'd3;
  localparam logic [2:0] BURST_DRAIN  = 3'd4;

  // Clock enable held for this many clk cycles before a burst starts
  localparam logic [2:0] SETUP_CYCLES = 3'd5;

  // Four windows with RUN low clear the ring
  localparam logic [15:0] CLEAR_WINDOWS = 16'd4;

  // ---------------------------------------------------------------- clk domain

  // Release reset, clk domain
  logic [1:0] reset_clk_sync;
  logic       reset_clk_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_clk_sync <= 2'b00;
    else        reset_clk_sync <= {reset_clk_sync[0], 1'b1};

  assign reset_clk_n = reset_clk_sync[1];

  // Synchronise start and find its rising edge
  logic [2:0] start_sync;
  logic       start_rise;

  always_ff @(posedge clk or negedge reset_clk_n)
    if (!reset_clk_n) start_sync <= 3'b000;
    else              start_sync <= {start_sync[1:0], start};

  assign start_rise = start_sync[1] & ~start_sync[2];

  // Control state machine
  logic [1:0]  control_state;
  logic [2:0]  control_wait;
  logic        cke_request;
  logic        start_toggle;
  logic [1:0]  done_sync;
  logic        done_seen;
  logic        done_toggle;
  logic [19:0] accumulator;

  always_ff @(posedge clk or negedge reset_clk_n)
    if (!reset_clk_n) done_sync <= 2'b00;
    else              done_sync <= {done_sync[0], done_toggle};

  always_ff @(posedge clk or negedge reset_clk_n)
    if (!reset_clk_n) begin
      control_state <= CONTROL_IDLE;
      control_wait  <= '0;
      cke_request   <= 1'b0;
      start_toggle  <= 1'b0;
      done_seen     <= 1'b0;
      code          <= '0;
      count         <= '0;
      count_valid   <= 1'b0;
      busy          <= 1'b0;
    end else begin
      count_valid <= 1'b0;
      case (control_state)
        CONTROL_IDLE:
          if (start_rise) begin
            code          <= code_first;
            busy          <= 1'b1;
            control_wait  <= '0;
            control_state <= CONTROL_SETUP;
          end

        // Code settles a cycle ahead of the clock enable
        CONTROL_SETUP: begin
          cke_request <= 1'b1;
          if (control_wait == SETUP_CYCLES) begin
            start_toggle  <= ~start_toggle;
            control_state <= CONTROL_BURST;
          end else begin
            control_wait <= control_wait + 3'd1;
          end
        end

        // The accumulator stopped two captures before done toggled
        CONTROL_BURST:
          if (done_sync[1] != done_seen) begin
            done_seen     <= done_sync[1];
            count         <= accumulator;
            count_valid   <= 1'b1;
            cke_request   <= 1'b0;
            control_wait  <= '0;
            control_state <= CONTROL_STOP;
          end

        // Let CLKD stop before the code moves
        CONTROL_STOP:
          if (control_wait == 3'd3) begin
            control_wait <= '0;
            if (code == code_last) begin
              busy          <= 1'b0;
              control_state <= CONTROL_IDLE;
            end else begin
              code          <= code + 6'd1;
              control_state <= CONTROL_SETUP;
            end
          end else begin
            control_wait <= control_wait + 3'd1;
          end
      endcase
    end

  // Move CKE only while clk is low
  always_ff @(negedge clk or negedge reset_clk_n)
    if (!reset_clk_n) cke <= 1'b0;
    else              cke <= cke_request;

  // -------------------------------------------------------------- clk_d domain

  // Release reset, clk_d domain
  logic [1:0] reset_d_sync;
  logic       reset_d_n;

  always_ff @(posedge clk_d or negedge rst_n)
    if (!rst_n) reset_d_sync <= 2'b00;
    else        reset_d_sync <= {reset_d_sync[0], 1'b1};

  assign reset_d_n = reset_d_sync[1];

  // Synchronise the start toggle
  logic [1:0] start_d_sync;
  logic       start_seen;

  always_ff @(posedge clk_d or negedge reset_d_n)
    if (!reset_d_n) start_d_sync <= 2'b00;
    else            start_d_sync <= {start_d_sync[0], start_toggle};

  // Burst state machine
  logic [2:0]  burst_state;
  logic [15:0] remaining;
  logic        remaining_zero;
  logic        arm_request;
  logic        run_request;
  logic        load;
  logic        tally;

  // Keep remaining == 0 in a register of its own, set a cycle ahead, so the
  // 16-bit compare stays off the paths into the counters and the accumulator
  assign load  = burst_state == BURST_SETTLE && remaining_zero;
  assign tally = burst_state == BURST_COUNT
              || (burst_state == BURST_DRAIN && !remaining_zero);

  always_ff @(posedge clk_d or negedge reset_d_n)
    if (!reset_d_n) begin
      burst_state    <= BURST_IDLE;
      remaining      <= '0;
      remaining_zero <= 1'b1;
      arm_request    <= 1'b0;
      run_request    <= 1'b0;
      start_seen     <= 1'b0;
      done_toggle    <= 1'b0;
    end else begin
      case (burst_state)
        BURST_IDLE:
          if (start_d_sync[1] != start_seen) begin
            start_seen     <= start_d_sync[1];
            arm_request    <= 1'b1;
            run_request    <= 1'b0;
            remaining      <= CLEAR_WINDOWS - 16'd1;
            remaining_zero <= 1'b0;
            burst_state    <= BURST_CLEAR;
          end

        // Raise RUN with the ring held, then wait two captures for CNT to settle
        BURST_CLEAR:
          if (remaining_zero) begin
            arm_request    <= 1'b0;
            run_request    <= 1'b1;
            remaining      <= 16'd2;
            remaining_zero <= 1'b0;
            burst_state    <= BURST_SETTLE;
          end else begin
            remaining      <= remaining - 16'd1;
            remaining_zero <= remaining == 16'd1;
          end

        BURST_SETTLE:
          if (remaining_zero) begin
            if (windows == 16'd0) begin
              remaining      <= 16'd3;
              remaining_zero <= 1'b0;
              burst_state    <= BURST_DRAIN;
            end else begin
              arm_request    <= 1'b1;
              remaining      <= windows - 16'd1;
              remaining_zero <= windows == 16'd1;
              burst_state    <= BURST_COUNT;
            end
          end else begin
            remaining      <= remaining - 16'd1;
            remaining_zero <= remaining == 16'd1;
          end

        // ARM is requested for exactly as many cycles as windows
        BURST_COUNT:
          if (remaining_zero) begin
            arm_request    <= 1'b0;
            remaining      <= 16'd3;
            remaining_zero <= 1'b0;
            burst_state    <= BURST_DRAIN;
          end else begin
            remaining      <= remaining - 16'd1;
            remaining_zero <= remaining == 16'd1;
          end

        // Two more captures after the last window, then report
        BURST_DRAIN:
          if (remaining_zero) begin
            run_request <= 1'b0;
            done_toggle <= ~done_toggle;
            burst_state <= BURST_IDLE;
          end else begin
            remaining      <= remaining - 16'd1;
            remaining_zero <= remaining == 16'd1;
          end

        default:
          burst_state <= BURST_IDLE;
      endcase
    end

  // Move ARM and RUN on the falling edge, away from the window edge
  always_ff @(negedge clk_d or negedge reset_d_n)
    if (!reset_d_n) begin
      arm <= 1'b0;
      run <= 1'b0;
    end else begin
      arm <= arm_request;
      run <= run_request;
    end

  // Capture CNT at every rising edge in a pair of latches
  // CNT is steady for only about 0.1 ns around the rising edge, less than a
  // flip-flop's setup plus hold at the slow corner. The latch that closes on
  // the rising edge samples it, and the second latch holds the sample until
  // the next rising edge. The flow clocks both from a short branch of clk_d.
  logic [3:0] cnt_sample;
  logic [3:0] cnt_capture;

  always_latch
    if (!reset_d_n)  cnt_sample <= '0;
    else if (!clk_d) cnt_sample <= cnt;

  always_latch
    if (!reset_d_n) cnt_capture <= '0;
    else if (clk_d) cnt_capture <= cnt_sample;

  // Filter the step and accumulate
  logic [3:0]  cnt_previous;
  logic [3:0]  step;
  logic        step_valid;
  logic [4:0]  low_sum;
  logic [3:0]  accumulator_low;
  logic [15:0] accumulator_high;

  // A step above 3 is a read inside the counter's ripple, so it is dropped.
  // Only a kept step is added, so the sum takes its two low bits alone.
  assign step       = cnt_capture - cnt_previous;
  assign step_valid = step[3:2] == 2'b00;
  assign low_sum    = {1'b0, accumulator_low} + {3'b000, step[1:0]};

  always_ff @(posedge clk_d or negedge reset_d_n)
    if (!reset_d_n) begin
      cnt_previous    <= '0;
      accumulator_low <= '0;
    end else if (load) begin
      cnt_previous    <= cnt_capture;
      accumulator_low <= '0;
    end else if (tally && step_valid) begin
      cnt_previous    <= cnt_capture;
      accumulator_low <= low_sum[3:0];
    end

  // Clock the upper bits only on a carry, one capture after it
  // The carry is registered to keep the step filter and the 16-bit increment
  // in separate cycles. The last carry lands on the edge that toggles done,
  // so it is in the accumulator before done crosses into the clk domain.
  logic carry;

  always_ff @(posedge clk_d or negedge reset_d_n)
    if (!reset_d_n) carry <= 1'b0;
    else            carry <= tally && step_valid && low_sum[4];

  always_ff @(posedge clk_d or negedge reset_d_n)
    if (!reset_d_n)  accumulator_high <= '0;
    else if (load)   accumulator_high <= '0;
    else if (carry)  accumulator_high <= accumulator_high + 16'd1;

  assign accumulator = {accumulator_high, accumulator_low};

endmodule
