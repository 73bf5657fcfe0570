// Model phase-step run

`timescale 1ns/1ps

// Icarus cannot pass a parent's parameter on to a string parameter, so the file comes as a macro
`ifndef MODEL_PARAMS
  `define MODEL_PARAMS ""
`endif

module model_step_tb;

  logic       ref_in = 1'b0;
  logic       en = 1'b0;
  logic [3:0] band = 4'd8;
  real        temp_c = 25.0;

  logic       clk_ctl, clk_fbd, vt_lo, vt_mid, vt_hi, lock_smp;
  real        vtune, f_osc_hz, phase_err_s;

  quadclock_model #(.PARAMS(`MODEL_PARAMS)) u_model (
    .ref_in, .en, .band, .temp_c, .clk_ctl, .clk_fbd, .vt_lo, .vt_mid, .vt_hi, .lock_smp,
    .vtune, .f_osc_hz, .phase_err_s
  );

  int  code = 8;
  real vtune_start = 0.575;
  real first_ref_ns = 1.0;
  real step_ps = 500.0;
  int  cycles = 240;

  initial begin : step_run
    void'($value$plusargs("band=%d", code));
    void'($value$plusargs("vtune=%f", vtune_start));
    void'($value$plusargs("temp_c=%f", temp_c));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("cycles=%d", cycles));
    band = code[3:0];
    en = 1'b1;
    #0.001;

    // start the feedback so its first edge lags the first reference edge by the step
    u_model.preset(vtune_start, (first_ref_ns + step_ps * 1e-3 - 0.001) * 1e-9);
    #(first_ref_ns - 0.001);
    repeat (cycles) begin
      ref_in = 1'b1;
      #2.5;
      ref_in = 1'b0;
      $display("result error_ps %.4f", phase_err_s * 1e12);
      #2.5;
    end
    $display("result end_vtune_v %.6f", vtune);
    $finish;
  end

endmodule
