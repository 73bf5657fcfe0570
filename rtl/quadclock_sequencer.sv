// Start-up sequencer and band search
`timescale 1ns/1ps

module quadclock_sequencer #(
  parameter int BIAS_CYCLES = 1000,
  parameter int STEP_CYCLES = 1000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic        band_force,
  input  logic [3:0]  forced_code,
  input  logic [11:0] settle_cycles,
  input  logic        vt_lo,
  input  logic        vt_mid,
  input  logic        vt_hi,
  input  logic        qualified,
  input  logic        lost,
  input  logic        step_inc,
  input  logic        step_dec,
  input  logic        tracking,
  output logic        stepping,
  output logic        step_end,
  output logic [2:0]  state,
  output logic [3:0]  band,
  output logic        bias_en,
  output logic        en,
  output logic        lock,
  output logic        cal_fail,
  output logic        lol,
  output logic        lock_gained,
  output logic        lock_lost,
  output logic        cal_failed
);

  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] BIAS      = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] CHECK     = 3'd3;
  localparam logic [2:0] WAIT_LOCK = 3'd4;
  localparam logic [2:0] LOCKED    = 3'd5;
  localparam logic [2:0] FAIL      = 3'd6;

  // 12 bits reach the longest settle time (4095 cycles), the bias wait and the step time
  logic [11:0] timer;
  logic [1:0]  bit_index;
  logic        stepped_up;
  logic        timer_done;
  logic [11:0] timer_limit;
  logic        settling;
  logic        stepped;
  logic        timing;
  logic        decide;
  logic        timer_clk, decide_clk;

  assign timer_limit = (state == BIAS) ? 12'(BIAS_CYCLES - 1) : settle_cycles - 1'b1;
  assign timer_done  = (timer == timer_limit);
  assign settling    = (state == BIAS) || (state == SEARCH) || (state == CHECK);
  assign stepped     = step_inc || step_dec;
  assign step_end    = (state == WAIT_LOCK || state == LOCKED) && (timer == 12'(STEP_CYCLES));

  // The timer counts the search waits and, once the search has handed over, the time from a
  // granted band step. It is zero in every other state, so it needs a clock only while it counts.
  assign timing = settling || stepping || stepped;

  quadclock_clock_gate u_timer_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (timing),
    .gated_clk (timer_clk)
  );

  always_ff @(posedge timer_clk or negedge rst_n) begin
    if (!rst_n)
      timer <= '0;
    else if (!enable || start || state == IDLE)
      timer <= '0;
    else if (settling)
      timer <= timer_done ? '0 : timer + 1'b1;
    else if (state == WAIT_LOCK || state == LOCKED) begin
      if (!tracking)
        timer <= '0;
      else if (stepped)
        timer <= 12'd1;
      else if (step_end)
        timer <= '0;
      else if (timer != '0)
        timer <= timer + 1'b1;
    end
  end

  // Mark a step in progress, exactly while the timer is counting one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      stepping <= 1'b0;
    else if (!tracking)
      stepping <= 1'b0;
    else if (stepped)
      stepping <= 1'b1;
    else if (step_end)
      stepping <= 1'b0;
  end

  // Clock the state only on a decision, a band step or the cycle after an event pulse
  assign decide = !enable || start || (state == IDLE) || timer_done || step_inc || step_dec ||
                  (state == WAIT_LOCK && qualified) || (state == LOCKED && lost) ||
                  lock_gained || lock_lost || cal_failed;

  quadclock_clock_gate u_decide_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (decide),
    .gated_clk (decide_clk)
  );

  // The bias runs whenever the sequencer does, ahead of the oscillator and pump
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      bias_en <= 1'b0;
    else
      bias_en <= enable;
  end

  always_ff @(posedge decide_clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      band        <= 4'd8;
      en          <= 1'b0;
      bit_index   <= 2'd3;
      stepped_up  <= 1'b0;
      cal_fail    <= 1'b0;
      lol         <= 1'b0;
      lock_gained <= 1'b0;
      lock_lost   <= 1'b0;
      cal_failed  <= 1'b0;
    end else begin
      lock_gained <= 1'b0;
      lock_lost   <= 1'b0;
      cal_failed  <= 1'b0;

      if (!enable) begin
        state <= IDLE;
        en    <= 1'b0;
      end else if (start) begin
        state    <= BIAS;
        en       <= 1'b0;
        band     <= 4'd8;
        cal_fail <= 1'b0;
        lol      <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state    <= BIAS;
            cal_fail <= 1'b0;
            lol      <= 1'b0;
          end

          // Wait for the bias, then enable and pick the first code
          BIAS: begin
            if (timer_done) begin
              en <= 1'b1;
              if (band_force) begin
                band  <= forced_code;
                state <= WAIT_LOCK;
              end else begin
                band       <= 4'd8;
                bit_index  <= 2'd3;
                stepped_up <= 1'b0;
                state      <= SEARCH;
              end
            end
          end

          // Keep the trial bit when vtune sits above mid, since that code is still too slow
          SEARCH: begin
            if (timer_done) begin
              if (bit_index == 2'd0) begin
                band[0] <= vt_mid;
                state   <= CHECK;
              end else begin
                band[bit_index]        <= vt_mid;
                band[bit_index - 1'b1] <= 1'b1;
                bit_index              <= bit_index - 1'b1;
              end
            end
          end

          // Check the final code, one step up if vtune ended above the window
          CHECK: begin
            if (timer_done) begin
              if (vt_hi && !stepped_up && band != 4'd15) begin
                band       <= band + 1'b1;
                stepped_up <= 1'b1;
              end else if (vt_lo || vt_hi) begin
                cal_fail   <= 1'b1;
                cal_failed <= 1'b1;
                state      <= FAIL;
              end else begin
                state <= WAIT_LOCK;
              end
            end
          end

          WAIT_LOCK: begin
            if (step_inc && band != 4'd15)
              band <= band + 1'b1;
            else if (step_dec && band != 4'd0)
              band <= band - 1'b1;
            if (qualified) begin
              state       <= LOCKED;
              lol         <= 1'b0;
              lock_gained <= 1'b1;
            end
          end

          LOCKED: begin
            if (step_inc && band != 4'd15)
              band <= band + 1'b1;
            else if (step_dec && band != 4'd0)
              band <= band - 1'b1;
            if (lost) begin
              state     <= WAIT_LOCK;
              lol       <= 1'b1;
              lock_lost <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  assign lock = (state == LOCKED);

endmodule
