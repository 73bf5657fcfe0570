// Lock and loss-of-lock detector
`timescale 1ns/1ps

module quadclock_lock_detect #(
  parameter int COUNT_WIDTH     = 10,
  parameter int CLEAN_RUN       = 64,
  parameter int UNCLEAN_LIMIT   = 4,
  parameter int GRANT_TIMEOUT   = 2000
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic                   restart,
  input  logic                   mask,
  input  logic [3:0]             window_log2,
  input  logic [COUNT_WIDTH-1:0] fbd_gray,
  input  logic                   lock_smp,
  input  logic                   vt_lo,
  input  logic                   vt_hi,
  output logic                   fbd_sample,
  output logic                   qualified,
  output logic                   lost,
  output logic [COUNT_WIDTH-1:0] last_count
);

  // 8 bits hold the longest window of 2^8 cycles
  logic [7:0]             window_cycle;
  logic [7:0]             window_next;
  logic [2:0]             window_low;
  logic [7:3]             window_high;
  logic [7:0]             window_last;
  logic [COUNT_WIDTH-1:0] fbd_binary;
  logic [COUNT_WIDTH-1:0] fbd_previous;
  logic [COUNT_WIDTH-1:0] fbd_delta;
  logic [COUNT_WIDTH-1:0] window_target;
  logic                   baseline_valid;
  logic                   window_end;
  logic                   window_good;
  logic [1:0]             good_run;
  logic [1:0]             bad_run;
  logic [6:0]             unclean_age [UNCLEAN_LIMIT];
  logic                   age_from_clear;
  logic                   clean_run;
  logic                   unclean_limit;
  // 11 bits reach the grant timeout of 2000 cycles
  logic [10:0]            vt_held;
  logic [10:0]            held_next;
  logic [2:0]             held_low;
  logic [10:3]            held_high;
  logic                   vt_zero;
  logic                   clear;
  logic                   window_enable, samples_enable, held_enable;
  logic                   window_high_enable, held_high_enable;
  logic                   window_clk, samples_clk, held_clk;
  logic                   window_high_clk, held_high_clk;

  assign clear = !run || restart;

  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] binary;
    binary = gray;
    for (int shift = 1; shift < COUNT_WIDTH; shift = shift * 2)
      binary = binary ^ (binary >> shift);
    return binary;
  endfunction

  function automatic logic [6:0] age_step(input logic [6:0] age);
    return (age == 7'(CLEAN_RUN)) ? age : age + 1'b1;
  endfunction

  // Convert the synchronised Gray count
  assign fbd_binary = gray_to_binary(fbd_gray);

  // Clock the count synchroniser for the two cycles before each window end. Every window is a
  // multiple of 32 cycles, so the low five bits pick those cycles even just after a TIMING write.
  assign fbd_sample = (window_cycle[4:0] == 5'd29) || (window_cycle[4:0] == 5'd30);

  // Compare one window's counts
  assign window_last   = 8'((1 << window_log2) - 1);
  assign window_end    = (window_cycle == window_last);
  assign window_target = COUNT_WIDTH'(1 << window_log2);
  assign fbd_delta     = fbd_binary - fbd_previous;
  assign window_good   = (fbd_delta == window_target) || (fbd_delta == window_target + 1'b1) ||
                         (fbd_delta == window_target - 1'b1);

  // Count the window cycles, with the high bits clocked only when they change
  assign window_cycle       = {window_high, window_low};
  assign window_next        = (clear || window_end) ? '0 : window_cycle + 1'b1;
  assign window_high_enable = (window_next[7:3] != window_cycle[7:3]);

  quadclock_clock_gate u_window_high_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (window_high_enable),
    .gated_clk (window_high_clk)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      window_low <= '0;
    else
      window_low <= window_next[2:0];
  end

  always_ff @(posedge window_high_clk or negedge rst_n) begin
    if (!rst_n)
      window_high <= '0;
    else
      window_high <= window_next[7:3];
  end

  // Load the window results only at a window end, or to clear them. The baseline is not loaded
  // on a clear, because the first window after a clear only sets it.
  assign window_enable = window_end || (clear && baseline_valid);

  quadclock_clock_gate u_window_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (window_enable),
    .gated_clk (window_clk)
  );

  always_ff @(posedge window_clk or negedge rst_n) begin
    if (!rst_n) begin
      fbd_previous   <= '0;
      baseline_valid <= 1'b0;
      good_run       <= '0;
      bad_run        <= '0;
      last_count     <= '0;
    end else if (clear) begin
      baseline_valid <= 1'b0;
      good_run       <= '0;
      bad_run        <= '0;
    end else if (window_end) begin
      fbd_previous   <= fbd_binary;
      baseline_valid <= 1'b1;
      if (baseline_valid) begin
        last_count <= fbd_delta;
        if (window_good) begin
          good_run <= (good_run == 2'd2) ? good_run : good_run + 1'b1;
          bad_run  <= '0;
        end else begin
          good_run <= '0;
          bad_run  <= (bad_run == 2'd2) ? bad_run : bad_run + 1'b1;
        end
      end
    end
  end

  // Track the detector samples by the ages of the last UNCLEAN_LIMIT unclean ones, which stand in
  // for a history of CLEAN_RUN samples. An age of CLEAN_RUN marks a sample that has left it. After
  // a clear the newest age counts from the clear instead, so it also gives the length of the
  // clean run, and the first unclean sample takes its place without moving it down.
  assign samples_enable = clear ? !(age_from_clear && unclean_age[0] == '0) :
                                  (lock_smp || unclean_age[0] != 7'(CLEAN_RUN));

  quadclock_clock_gate u_samples_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (samples_enable),
    .gated_clk (samples_clk)
  );

  always_ff @(posedge samples_clk or negedge rst_n) begin
    if (!rst_n) begin
      age_from_clear <= 1'b1;
      unclean_age[0] <= '0;
      for (int i = 1; i < UNCLEAN_LIMIT; i++)
        unclean_age[i] <= 7'(CLEAN_RUN);
    end else if (clear) begin
      age_from_clear <= 1'b1;
      unclean_age[0] <= '0;
      for (int i = 1; i < UNCLEAN_LIMIT; i++)
        unclean_age[i] <= 7'(CLEAN_RUN);
    end else if (lock_smp) begin
      age_from_clear <= 1'b0;
      unclean_age[0] <= '0;
      if (!age_from_clear)
        for (int i = 1; i < UNCLEAN_LIMIT; i++)
          unclean_age[i] <= age_step(unclean_age[i-1]);
    end else begin
      for (int i = 0; i < UNCLEAN_LIMIT; i++)
        unclean_age[i] <= age_step(unclean_age[i]);
    end
  end

  assign clean_run     = (unclean_age[0] == 7'(CLEAN_RUN));
  assign unclean_limit = (unclean_age[UNCLEAN_LIMIT-1] != 7'(CLEAN_RUN));

  // Time a window comparator that stays set
  assign vt_zero     = clear || !(vt_lo || vt_hi);
  assign held_enable = vt_zero ? (vt_held != '0) : (vt_held != 11'(GRANT_TIMEOUT));

  assign vt_held   = {held_high, held_low};
  assign held_next = vt_zero ? '0 :
                     (vt_held != 11'(GRANT_TIMEOUT)) ? vt_held + 1'b1 : vt_held;

  quadclock_clock_gate u_held_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (held_enable),
    .gated_clk (held_clk)
  );

  always_ff @(posedge held_clk or negedge rst_n) begin
    if (!rst_n)
      held_low <= '0;
    else
      held_low <= held_next[2:0];
  end

  // Clock the high bits of the timer only when they change
  assign held_high_enable = (held_next[10:3] != vt_held[10:3]);

  quadclock_clock_gate u_held_high_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (held_high_enable),
    .gated_clk (held_high_clk)
  );

  always_ff @(posedge held_high_clk or negedge rst_n) begin
    if (!rst_n)
      held_high <= '0;
    else
      held_high <= held_next[10:3];
  end

  assign qualified = run && (good_run == 2'd2) && clean_run && !vt_lo && !vt_hi;

  assign lost = run && !mask && (unclean_limit || (bad_run == 2'd2) ||
                                 (vt_held == 11'(GRANT_TIMEOUT)));

endmodule
