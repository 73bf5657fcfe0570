// Controller and model for the C bring-up run
`timescale 1ns/1ps

`ifndef QUADCLOCK_PARAMS
`define QUADCLOCK_PARAMS ""
`endif

module quadclock_bringup_top (
  input  logic        rst_n,
  input  real         ref_half_ns,
  input  real         temp_c,
  input  logic [4:0]  paddr,
  input  logic        psel, penable, pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr,
  output logic        clk_ctl, en, lock, step_busy,
  output logic [3:0]  band,
  output real         vtune,
  output real         band_top_hz,
  output int          grant_violations
);

  logic ref_in = 1'b0;
  logic clk_fbd, vt_lo, vt_mid, vt_hi, lock_smp;
  logic bias_en, step_req, step_up, irq;
  real  f_osc_hz, phase_err_s;

  // Reference from the harness's half period, so a ramp moves it cycle by cycle
  always #(ref_half_ns) ref_in = ~ref_in;

  quadclock_model #(.PARAMS(`QUADCLOCK_PARAMS)) model (
    .ref_in, .en, .band, .temp_c, .clk_ctl, .clk_fbd, .vt_lo, .vt_mid, .vt_hi, .lock_smp,
    .vtune, .f_osc_hz, .phase_err_s
  );

  // Grants come only through CTRL, so the pin stays low
  quadclock_ctrl dut (
    .clk_ctl, .rst_n, .clk_fbd, .vt_lo, .vt_mid, .vt_hi, .lock_smp, .band, .bias_en, .en,
    .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready, .pslverr,
    .step_grant(1'b0), .step_req, .step_up, .step_busy, .lock, .irq
  );

  quadclock_grant_check grant_check (
    .clk_ctl, .rst_n, .en, .lock, .step_req, .step_up, .step_grant(dut.grant), .band
  );

  assign grant_violations = grant_check.violations;

  // Top of code 15 at 25 C, from which the harness sets a reference no code can reach
  initial begin
    band_top_hz = 0.0;
    #1 band_top_hz = model.oscillator(15, model.vdd_v, 25.0);
  end

endmodule
