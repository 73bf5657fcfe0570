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
  output logic                   qualified,
  output logic                   lost,
  output logic [COUNT_WIDTH-1:0] last_count
);

  localparam int HISTORY = 64;

  logic [8:0]             window_cycle;
  logic [8:0]             window_last;
  logic [COUNT_WIDTH-1:0] fbd_binary;
  logic [COUNT_WIDTH-1:0] fbd_previous;
  logic [COUNT_WIDTH-1:0] fbd_delta;
  logic [COUNT_WIDTH-1:0] window_target;
  logic                   baseline_valid;
  logic                   window_end;
  logic                   window_good;
  logic [1:0]             good_run;
  logic [1:0]             bad_run;
  logic [6:0]             clean_count;
  logic [HISTORY-1:0]     unclean_history;
  logic [6:0]             unclean_count;
  logic [11:0]            vt_held;
  logic                   clear;

  assign clear = !run || restart;

  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] binary;
    binary = gray;
    for (int shift = 1; shift < COUNT_WIDTH; shift = shift * 2)
      binary = binary ^ (binary >> shift);
    return binary;
  endfunction

  // Convert the synchronised Gray count
  assign fbd_binary = gray_to_binary(fbd_gray);

  // Compare one window's counts
  assign window_last   = 9'((1 << window_log2) - 1);
  assign window_end    = (window_cycle == window_last);
  assign window_target = COUNT_WIDTH'(1 << window_log2);
  assign fbd_delta     = fbd_binary - fbd_previous;
  assign window_good   = (fbd_delta == window_target) || (fbd_delta == window_target + 1'b1) ||
                         (fbd_delta == window_target - 1'b1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_cycle   <= '0;
      fbd_previous   <= '0;
      baseline_valid <= 1'b0;
      good_run       <= '0;
      bad_run        <= '0;
      last_count     <= '0;
    end else if (clear) begin
      window_cycle   <= '0;
      fbd_previous   <= fbd_binary;
      baseline_valid <= 1'b0;
      good_run       <= '0;
      bad_run        <= '0;
    end else begin
      window_cycle <= window_end ? '0 : window_cycle + 1'b1;
      if (window_end) begin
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
  end

  // Track clean and unclean detector samples
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean_count     <= '0;
      unclean_history <= '0;
      unclean_count   <= '0;
    end else if (clear) begin
      clean_count     <= '0;
      unclean_history <= '0;
      unclean_count   <= '0;
    end else begin
      if (lock_smp)
        clean_count <= '0;
      else if (clean_count != 7'(CLEAN_RUN))
        clean_count <= clean_count + 1'b1;
      unclean_history <= {unclean_history[HISTORY-2:0], lock_smp};
      unclean_count   <= unclean_count + 7'(lock_smp) - 7'(unclean_history[HISTORY-1]);
    end
  end

  // Time a window comparator that stays set
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      vt_held <= '0;
    else if (clear || !(vt_lo || vt_hi))
      vt_held <= '0;
    else if (vt_held != 12'(GRANT_TIMEOUT))
      vt_held <= vt_held + 1'b1;
  end

  assign qualified = run && (good_run == 2'd2) && (clean_count == 7'(CLEAN_RUN)) && !vt_lo && !vt_hi;

  assign lost = run && !mask && ((unclean_count >= 7'(UNCLEAN_LIMIT)) || (bad_run == 2'd2) ||
                                 (vt_held == 12'(GRANT_TIMEOUT)));

endmodule
