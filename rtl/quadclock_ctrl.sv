// Quadrature clock controller
`timescale 1ns/1ps

module quadclock_ctrl (
  input  logic        clk_ctl, rst_n,
  input  logic        clk_fbd,
  input  logic        vt_lo, vt_mid, vt_hi, lock_smp,
  output logic [3:0]  band,
  output logic        bias_en, en,
  input  logic [4:0]  paddr,
  input  logic        psel, penable, pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr,
  input  logic        step_grant,
  output logic        step_req, step_up, step_busy,
  output logic        lock, irq
);

  localparam int COUNT_WIDTH = 10;

  logic                   rst_n_ctl;
  logic [COUNT_WIDTH-1:0] fbd_gray;
  logic [COUNT_WIDTH-1:0] fbd_gray_sync;
  logic [COUNT_WIDTH-1:0] last_count;
  logic                   vt_lo_sync, vt_mid_sync, vt_hi_sync, lock_smp_sync;
  logic                   grant_pin, grant_pin_last, grant_reg, grant;
  logic                   fbd_sample, fbd_sample_clk;

  logic                   enable, start, track_en, band_force;
  logic [3:0]             forced_code;
  logic [11:0]            settle_cycles;
  logic [5:0]             debounce_samples;
  logic [3:0]             window_log2;

  logic [2:0]             state;
  logic                   cal_fail, lol, lock_gained, lock_lost, cal_failed;
  logic                   qualified, lost;
  logic                   tracking, step_inc, step_dec, restart, mask;
  logic                   step_done, range_end, range_reached, step_end;

  // Reset release in the controller domain
  quadclock_reset_sync u_reset (
    .clk        (clk_ctl),
    .rst_n      (rst_n),
    .rst_n_sync (rst_n_ctl)
  );

  // Feedback count, Gray coded across the clock boundary
  quadclock_fbd_counter #(.WIDTH(COUNT_WIDTH)) u_fbd_counter (
    .clk_fbd    (clk_fbd),
    .rst_n      (rst_n),
    .count_gray (fbd_gray)
  );

  // Synchronise the count only for the two cycles before a window end
  quadclock_clock_gate u_fbd_sync_gate (
    .clk       (clk_ctl),
    .rst_n     (rst_n_ctl),
    .enable    (fbd_sample),
    .gated_clk (fbd_sample_clk)
  );

  quadclock_sync #(.WIDTH(COUNT_WIDTH)) u_fbd_sync (
    .clk      (fbd_sample_clk),
    .rst_n    (rst_n_ctl),
    .async_in (fbd_gray),
    .sync_out (fbd_gray_sync)
  );

  // Analog flags and the grant pin
  quadclock_sync #(.WIDTH(5)) u_flag_sync (
    .clk      (clk_ctl),
    .rst_n    (rst_n_ctl),
    .async_in ({vt_lo, vt_mid, vt_hi, lock_smp, step_grant}),
    .sync_out ({vt_lo_sync, vt_mid_sync, vt_hi_sync, lock_smp_sync, grant_pin})
  );

  always_ff @(posedge clk_ctl or negedge rst_n_ctl) begin
    if (!rst_n_ctl)
      grant_pin_last <= 1'b0;
    else
      grant_pin_last <= grant_pin;
  end

  assign grant = (grant_pin && !grant_pin_last) || grant_reg;

  quadclock_apb u_apb (
    .clk              (clk_ctl),
    .rst_n            (rst_n_ctl),
    .paddr            (paddr),
    .psel             (psel),
    .penable          (penable),
    .pwrite           (pwrite),
    .pwdata           (pwdata),
    .prdata           (prdata),
    .pready           (pready),
    .pslverr          (pslverr),
    .enable           (enable),
    .start            (start),
    .track_en         (track_en),
    .band_force       (band_force),
    .grant            (grant_reg),
    .forced_code      (forced_code),
    .settle_cycles    (settle_cycles),
    .debounce_samples (debounce_samples),
    .window_log2      (window_log2),
    .irq              (irq),
    .state            (state),
    .locked           (lock),
    .cal_fail         (cal_fail),
    .lol              (lol),
    .step_req         (step_req),
    .step_up          (step_up),
    .step_busy        (step_busy),
    .range_end        (range_end),
    .vt_lo            (vt_lo_sync),
    .vt_mid           (vt_mid_sync),
    .vt_hi            (vt_hi_sync),
    .band             (band),
    .last_count       (last_count),
    .irq_events       ({range_reached, step_done, cal_failed, lock_lost, lock_gained})
  );

  quadclock_sequencer u_sequencer (
    .clk           (clk_ctl),
    .rst_n         (rst_n_ctl),
    .enable        (enable),
    .start         (start),
    .band_force    (band_force),
    .forced_code   (forced_code),
    .settle_cycles (settle_cycles),
    .vt_lo         (vt_lo_sync),
    .vt_mid        (vt_mid_sync),
    .vt_hi         (vt_hi_sync),
    .qualified     (qualified),
    .lost          (lost),
    .step_inc      (step_inc),
    .step_dec      (step_dec),
    .tracking      (tracking),
    .stepping      (mask),
    .step_end      (step_end),
    .state         (state),
    .band          (band),
    .bias_en       (bias_en),
    .en            (en),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .lol           (lol),
    .lock_gained   (lock_gained),
    .lock_lost     (lock_lost),
    .cal_failed    (cal_failed)
  );

  quadclock_lock_detect #(.COUNT_WIDTH(COUNT_WIDTH)) u_lock_detect (
    .clk         (clk_ctl),
    .rst_n       (rst_n_ctl),
    .run         (state == 3'd4 || state == 3'd5),
    .restart     (restart),
    .mask        (mask),
    .window_log2 (window_log2),
    .fbd_gray    (fbd_gray_sync),
    .lock_smp    (lock_smp_sync),
    .vt_lo       (vt_lo_sync),
    .vt_hi       (vt_hi_sync),
    .fbd_sample  (fbd_sample),
    .qualified   (qualified),
    .lost        (lost),
    .last_count  (last_count)
  );

  // Track drift only once the search has handed over
  assign tracking = track_en && (state == 3'd4 || state == 3'd5);

  quadclock_drift u_drift (
    .clk              (clk_ctl),
    .rst_n            (rst_n_ctl),
    .active           (tracking),
    .band             (band),
    .debounce_samples (debounce_samples),
    .vt_lo            (vt_lo_sync),
    .vt_hi            (vt_hi_sync),
    .grant            (grant),
    .qualified        (qualified),
    .step_end         (step_end),
    .step_req         (step_req),
    .step_up          (step_up),
    .step_busy        (step_busy),
    .step_inc         (step_inc),
    .step_dec         (step_dec),
    .restart          (restart),
    .step_done        (step_done),
    .range_end        (range_end),
    .range_reached    (range_reached)
  );

endmodule
