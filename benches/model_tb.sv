// Model runs around the controller

`timescale 1ns/1ps

// Icarus cannot pass a parent's parameter on to a string parameter, so the file comes as a macro
`ifndef MODEL_PARAMS
  `define MODEL_PARAMS ""
`endif

module model_tb;

  logic        ref_in = 1'b0;
  logic        rst_n;
  logic        step_grant = 1'b0;
  real         temp_c = 25.0;

  logic        clk_ctl, clk_fbd, vt_lo, vt_mid, vt_hi, lock_smp;
  logic        bias_en, en, step_req, step_up, step_busy, lock, irq, pready, pslverr;
  logic [3:0]  band;
  logic [31:0] prdata;
  real         vtune, f_osc_hz, phase_err_s;

  quadclock_model #(.PARAMS(`MODEL_PARAMS)) u_model (
    .ref_in, .en, .band, .temp_c, .clk_ctl, .clk_fbd, .vt_lo, .vt_mid, .vt_hi, .lock_smp,
    .vtune, .f_osc_hz, .phase_err_s
  );

  quadclock_ctrl u_ctrl (
    .clk_ctl, .rst_n, .clk_fbd, .vt_lo, .vt_mid, .vt_hi, .lock_smp, .band, .bias_en, .en,
    .paddr(5'd0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .pwdata(32'd0),
    .prdata, .pready, .pslverr, .step_grant, .step_req, .step_up, .step_busy, .lock, .irq
  );

  quadclock_grant_check u_grant_check (
    .clk_ctl, .rst_n, .en, .lock, .step_req, .step_up, .step_grant, .band
  );

  // Run settings from plusargs
  string run_case = "drift_ramp";
  real   t_start_c = -40.0;
  real   t_end_c = 125.0;
  real   ramp_us = 1000.0;
  real   grant_latency_us = 1.0;
  real   late_grant_us = 50.0;
  real   ref_delay_ns = 0.0;

  // 200 MHz reference, its half period pulled by the relock case
  real ref_half_ns = 2.5;

  initial begin
    void'($value$plusargs("ref_delay_ns=%f", ref_delay_ns));
    #(ref_delay_ns);
    forever #(ref_half_ns) ref_in = ~ref_in;
  end

  // Tracking records, armed at the first lock
  bit   armed = 0;
  real  vtune_min = 1e9, vtune_max = -1e9;
  int   band_steps = 0;
  logic [3:0] band_last;

  always @(posedge ref_in) if (armed) begin
    #0.1;
    if (vtune < vtune_min) vtune_min = vtune;
    if (vtune > vtune_max) vtune_max = vtune;
  end

  always @(posedge clk_ctl) begin
    if (armed && band != band_last) band_steps++;
    band_last <= band;
  end

  task automatic wait_lock(real timeout_us, output bit locked);
    real deadline;
    deadline = $realtime + timeout_us * 1e3;
    locked = 0;
    while ($realtime < deadline && !lock) @(posedge clk_ctl);
    locked = lock;
  endtask

  task automatic ramp(real from_c, real to_c, real span_us, bit stop_on_request);
    int steps;
    steps = int'(span_us * 10.0);
    for (int k = 1; k <= steps; k++) begin
      #100;
      temp_c = from_c + (to_c - from_c) * k / steps;
      if (stop_on_request && step_req) return;
    end
  endtask

  task automatic report(string name, real value);
    $display("result %s %.9g", name, value);
  endtask

  task automatic grant_pulse();
    step_grant = 1'b1;
    repeat (4) @(posedge clk_ctl);
    step_grant = 1'b0;
  endtask

  // Grants with a fixed latency while automatic grants are on
  bit auto_grant = 0;
  always @(posedge step_req) if (auto_grant) begin
    #(grant_latency_us * 1e3);
    if (auto_grant) grant_pulse();
  end

  // Scenarios
  initial begin : scenario
    bit locked;
    real t_grant, t_lock, v_lock, v_final;
    logic [3:0] band_before;
    void'($value$plusargs("case=%s", run_case));
    void'($value$plusargs("t_start_c=%f", t_start_c));
    void'($value$plusargs("t_end_c=%f", t_end_c));
    void'($value$plusargs("ramp_us=%f", ramp_us));
    void'($value$plusargs("grant_latency_us=%f", grant_latency_us));
    void'($value$plusargs("late_grant_us=%f", late_grant_us));
    temp_c = t_start_c;
    $display("model run %s from %.1f C", run_case, t_start_c);

    // reset and search
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    wait_lock(200.0, locked);
    report("first_lock_us", locked ? $realtime / 1e3 : -1.0);
    report("search_band", band);
    report("search_vtune_v", vtune);
    report("search_cal_fail", u_ctrl.cal_fail);
    // a drift run without lock still records vtune, so a part that cannot lock reads out of range
    // a relock run that never locks after the search reads as no relock
    if (!locked && run_case == "relock") begin
      report("relock_us", -1.0);
      $finish;
    end

    if (run_case == "search") begin
      // let a failing search park before the final reading
        #20000;
        report("search_cal_fail", u_ctrl.cal_fail);
        report("search_final_vtune_v", vtune);
        report("search_final_band", band);
    end else if (run_case == "drift_ramp") begin
        armed = 1;
        auto_grant = 1;
        ramp(t_start_c, t_end_c, ramp_us, 0);
        #20000;
    end else if (run_case == "drift_late") begin
        // heat until a request, cool back before the late grant, then heat to the end
        armed = 1;
        ramp(t_start_c, t_end_c, ramp_us, 1);
        report("late_request_c", temp_c);
        fork
          begin
            #(late_grant_us * 1e3);
            report("late_grant_request", step_req);
            grant_pulse();
          end
          ramp(temp_c, t_start_c, ramp_us * (temp_c - t_start_c) / (t_end_c - t_start_c), 0);
        join
        auto_grant = 1;
        ramp(temp_c, t_end_c, ramp_us, 0);
        #20000;
    end else if (run_case == "relock") begin
      // pull the reference up at a fixed temperature until a step is requested, then hold it
      for (int k = 0; k < 5000 && !step_req; k++) begin
        #100;
        ref_half_ns = ref_half_ns * (1.0 - 4e-6);
      end
      if (!step_req) $fatal(1, "model_tb: no step request for the relock run");

      // pull on until vtune is 30 mV past the threshold, so vt_hi stays set through the grant latency
      for (int k = 0; k < 1000 && vtune < u_model.th_hi_v + 0.03; k++) begin
        #100;
        ref_half_ns = ref_half_ns * (1.0 - 30e-6);
      end
      report("relock_request_c", temp_c);
      report("relock_reference_ppm", 1e6 * (2.5 / ref_half_ns - 1.0));
      #(grant_latency_us * 1e3);
      band_before = band;
      step_grant = 1'b1;
      repeat (1000) if (band == band_before) @(posedge clk_ctl);
      if (band == band_before) $fatal(1, "model_tb: the grant did not move the band (req %b up %b busy %b state %0d vt %b%b)", step_req, step_up, step_busy, u_ctrl.state, vt_lo, vt_hi);
      t_grant = $realtime;
      step_grant = 1'b0;
      @(posedge clk_ctl);
      while (!u_ctrl.qualified && $realtime - t_grant < 50000) @(posedge clk_ctl);
      t_lock = $realtime;
      v_lock = vtune;
      #30000;
      v_final = vtune;
      report("relock_us", u_ctrl.qualified || t_lock - t_grant < 50000 ? (t_lock - t_grant) / 1e3 : -1.0);
      report("relock_vtune_v", v_lock);
      report("relock_final_vtune_v", v_final);
      report("relock_distance_pct", 100.0 * (v_lock - v_final) / v_final);
    end else begin
      $fatal(1, "model_tb: unknown case %s", run_case);
    end

    if (armed) begin
      report("vtune_min_v", vtune_min);
      report("vtune_max_v", vtune_max);
      report("band_steps", band_steps);
      report("grant_violations", u_grant_check.violations);
    end
    report("end_temp_c", temp_c);
    report("end_band", band);
    report("lock", lock);
    $finish;
  end

endmodule
