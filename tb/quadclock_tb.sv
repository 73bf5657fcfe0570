// Controller testbench around the model
`timescale 1ns/1ps

// Icarus cannot pass a string parameter down a level, so the file comes in as a macro
`ifndef QUADCLOCK_PARAMS
`define QUADCLOCK_PARAMS ""
`endif

module quadclock_tb;

  localparam logic [4:0] CTRL     = 5'h00;
  localparam logic [4:0] STATUS   = 5'h04;
  localparam logic [4:0] BAND     = 5'h08;
  localparam logic [4:0] IRQ      = 5'h0C;
  localparam logic [4:0] IRQ_MASK = 5'h10;
  localparam logic [4:0] TIMING   = 5'h14;
  localparam logic [4:0] COUNT    = 5'h18;

  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] CHECK     = 3'd3;
  localparam logic [2:0] WAIT_LOCK = 3'd4;
  localparam logic [2:0] LOCKED    = 3'd5;
  localparam logic [2:0] FAIL      = 3'd6;

  // Short search settling used where the search is not the case under test
  localparam logic [31:0] TIMING_SHORT   = {4'd0, 4'd7, 8'd16, 16'd200};
  localparam logic [31:0] TIMING_DEFAULT = {4'd0, 4'd7, 8'd16, 16'd300};

  real  ref_half_ns = 2.5;
  real  temp_c = 25.0;
  logic ref_in = 1'b0;
  logic rst_n = 1'bx;

  logic [4:0]  paddr = '0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [31:0] pwdata = '0;
  logic        step_grant = 1'b0;

  logic        clk_ctl, clk_fbd, vt_lo, vt_mid, vt_hi, lock_smp;
  logic        bias_en, en, pready, pslverr, step_req, step_up, step_busy, lock, irq;
  logic [3:0]  band;
  logic [31:0] prdata;
  real         vtune, f_osc_hz, phase_err_s;

  int failures = 0;
  int checks = 0;

  always #(ref_half_ns) ref_in = ~ref_in;

  quadclock_model #(.PARAMS(`QUADCLOCK_PARAMS)) model (
    .ref_in, .en, .band, .temp_c, .clk_ctl, .clk_fbd, .vt_lo, .vt_mid, .vt_hi, .lock_smp,
    .vtune, .f_osc_hz, .phase_err_s
  );

  quadclock_ctrl dut (
    .clk_ctl, .rst_n, .clk_fbd, .vt_lo, .vt_mid, .vt_hi, .lock_smp, .band, .bias_en, .en,
    .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready, .pslverr,
    .step_grant, .step_req, .step_up, .step_busy, .lock, .irq
  );

  // The APB grant bit counts as a grant too, so the rule checker watches the internal grant
  quadclock_grant_check grant_check (
    .clk_ctl, .rst_n, .en, .lock, .step_req, .step_up, .step_grant(dut.grant), .band
  );

  // Checks

  // Stop after 20 failed checks to keep a failing run short
  localparam int FAILURE_LIMIT = 20;

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) begin
      $display("PASS  %s", what);
    end else begin
      failures++;
      $display("FAIL  %s", what);
      if (failures == FAILURE_LIMIT) begin
        $display("INFO  stopping after %0d failed checks", failures);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
      end
    end
  endtask

  // APB transfers

  task automatic apb(input logic write, input logic [4:0] addr, input logic [31:0] data,
                     output logic [31:0] rdata, output logic err);
    @(posedge clk_ctl);
    #1;
    paddr   = addr;
    pwdata  = data;
    pwrite  = write;
    psel    = 1'b1;
    penable = 1'b0;
    @(posedge clk_ctl);
    #1;
    penable = 1'b1;
    #1;
    rdata = prdata;
    err   = pslverr;
    @(posedge clk_ctl);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_write(input logic [4:0] addr, input logic [31:0] data, output logic err);
    logic [31:0] unused;
    apb(1'b1, addr, data, unused, err);
  endtask

  task automatic apb_read(input logic [4:0] addr, output logic [31:0] data, output logic err);
    apb(1'b0, addr, '0, data, err);
  endtask

  // Observation

  int   lock_drops = 0;
  int   band_steps = 0;
  int   search_step_ups = 0;
  bit   watch_window = 0;
  real  vtune_min = 10.0;
  real  vtune_max = -10.0;
  bit   auto_grant = 0;
  real  grant_delay_ns = 2000.0;
  real  grant_time_ns = 0.0;
  real  busy_end_ns = 0.0;
  real  lock_time_ns = 0.0;

  always @(negedge lock) if (rst_n === 1'b1) lock_drops++;
  always @(posedge lock) lock_time_ns = $realtime;
  always @(negedge step_busy) if (rst_n === 1'b1) busy_end_ns = $realtime;
  always @(posedge dut.grant) grant_time_ns = $realtime;

  // Busy time in controller cycles, because a moving reference moves clk_ctl too
  int busy_cycles = 0;
  always @(posedge clk_ctl) begin
    if (dut.grant === 1'b1)
      busy_cycles = 0;
    else if (step_busy === 1'b1)
      busy_cycles++;
  end

  logic [3:0] band_last = 4'd8;
  always @(posedge clk_ctl) begin
    if (rst_n === 1'b1 && band !== band_last) begin
      if (dut.state == WAIT_LOCK || dut.state == LOCKED)
        band_steps++;
      if (dut.state == CHECK && band == band_last + 4'd1)
        search_step_ups++;
    end
    band_last <= band;
    if (watch_window) begin
      if (vtune < vtune_min) vtune_min = vtune;
      if (vtune > vtune_max) vtune_max = vtune;
    end
  end

  // Memory controller stand-in: grant a request after a delay
  always @(posedge step_req) if (auto_grant) begin
    #(grant_delay_ns);
    if (auto_grant && step_req) pulse_grant();
  end

  task automatic pulse_grant();
    @(posedge clk_ctl);
    #1 step_grant = 1'b1;
    repeat (3) @(posedge clk_ctl);
    #1 step_grant = 1'b0;
  endtask

  // Waits that give up after a number of controller cycles

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk_ctl);
  endtask

  task automatic wait_until_lock(input int cycles, output bit seen);
    seen = 0;
    for (int i = 0; i < cycles && !seen; i++) begin
      @(posedge clk_ctl);
      seen = (lock === 1'b1);
    end
  endtask

  task automatic wait_until_state(input logic [2:0] wanted, input int cycles, output bit seen);
    seen = 0;
    for (int i = 0; i < cycles && !seen; i++) begin
      @(posedge clk_ctl);
      seen = (dut.state == wanted);
    end
  endtask

  task automatic wait_until_enabled(input int cycles, output bit seen);
    seen = 0;
    for (int i = 0; i < cycles && !seen; i++) begin
      @(posedge clk_ctl);
      seen = (en === 1'b1);
    end
  endtask

  task automatic wait_until_request(input int cycles, output bit seen);
    seen = 0;
    for (int i = 0; i < cycles && !seen; i++) begin
      @(posedge clk_ctl);
      seen = (step_req === 1'b1);
    end
  endtask

  task automatic wait_until_idle(input int cycles, output bit seen);
    seen = 0;
    for (int i = 0; i < cycles && !seen; i++) begin
      @(posedge clk_ctl);
      seen = (step_busy === 1'b0);
    end
  endtask

  // Stimulus

  task automatic set_reference(input real mhz);
    ref_half_ns = 500.0 / mhz;
  endtask

  // Move the reference in small steps so the loop follows it
  task automatic ramp_reference(input real mhz, input real duration_ns);
    real start_mhz, now_mhz;
    int  steps;
    start_mhz = 500.0 / ref_half_ns;
    steps = int'(duration_ns / 100.0);
    if (steps < 1) steps = 1;
    for (int i = 1; i <= steps; i++) begin
      now_mhz = start_mhz + (mhz - start_mhz) * i / steps;
      set_reference(now_mhz);
      #100;
    end
  endtask

  task automatic ramp_temperature(input real target_c, input real duration_ns);
    real start_c;
    int  steps;
    start_c = temp_c;
    steps = int'(duration_ns / 100.0);
    if (steps < 1) steps = 1;
    for (int i = 1; i <= steps; i++) begin
      temp_c = start_c + (target_c - start_c) * i / steps;
      #100;
    end
  endtask

  // Reset the controller with a discharged filter, then release the reset
  task automatic power_up(input real celsius, input real mhz);
    auto_grant   = 0;
    watch_window = 0;
    step_grant   = 1'b0;
    rst_n        = 1'b0;
    temp_c       = celsius;
    set_reference(mhz);
    model.preset(0.0, 0.0);
    wait_cycles(10);
    @(negedge clk_ctl);
    rst_n      = 1'b1;
    lock_drops = 0;
    band_steps = 0;
    search_step_ups = 0;
  endtask

  task automatic write_timing(input logic [31:0] value);
    logic err;
    apb_write(TIMING, value, err);
    check(!err, $sformatf("TIMING write 0x%08h taken", value));
  endtask

  task automatic clear_irq();
    logic err;
    apb_write(IRQ, 32'h1F, err);
  endtask

  // Start up to lock, checking each stage of the sequence
  task automatic cold_start(input string name, input real celsius, input real mhz,
                            input logic [31:0] timing, output bit locked);
    real  release_ns, en_ns, bias_period_ns;
    bit   seen;
    power_up(celsius, mhz);
    bias_period_ns = 2000.0 / mhz;
    release_ns = $realtime;
    if (timing != TIMING_DEFAULT) write_timing(timing);
    wait_until_enabled(2000, seen);
    en_ns = $realtime - release_ns;
    check(bias_en === 1'b1, $sformatf("%s: bias_en high while the bias settles", name));
    check(en === 1'b1 && en_ns > 995.0 * bias_period_ns && en_ns < 1010.0 * bias_period_ns,
          $sformatf("%s: en rises %.2f us after reset release (1000 cycles of %.3f ns)", name,
                    en_ns / 1000.0, bias_period_ns));
    wait_until_state(WAIT_LOCK, 8000, seen);
    check(seen && !dut.cal_fail, $sformatf("%s: search ends on code %0d without cal_fail (%.2f us)",
                                           name, band, ($realtime - release_ns) / 1000.0));
    wait_until_lock(2000, locked);
    check(locked, $sformatf("%s: lock declared %.2f us after reset release, vtune %.3f V",
                            name, ($realtime - release_ns) / 1000.0, vtune));
    check(vtune > 0.35 && vtune < 0.80,
          $sformatf("%s: vtune %.3f V at lock lies inside the window comparators", name, vtune));
    check(f_osc_hz > 32.0 * 1e6 * mhz * 0.999 && f_osc_hz < 32.0 * 1e6 * mhz * 1.001,
          $sformatf("%s: oscillator %.4f GHz within 0.1 %% of 32 x reference at lock", name, f_osc_hz / 1e9));
  endtask

  // Push vtune up with the reference until a request is raised
  task automatic raise_request(input string name, output bit seen);
    real start_mhz;
    start_mhz = 500.0 / ref_half_ns;
    seen = 0;
    for (int i = 1; i <= 150 && !seen; i++) begin
      set_reference(start_mhz + 0.1 * i);
      for (int j = 0; j < 20 && !seen; j++) begin
        @(posedge clk_ctl);
        seen = (step_req === 1'b1);
      end
    end
    check(seen && step_up === 1'b1,
          $sformatf("%s: step_req with step_up raised at vtune %.3f V, reference %.2f MHz",
                    name, vtune, 500.0 / ref_half_ns));
  endtask

  function automatic real reference_mhz();
    return 500.0 / ref_half_ns;
  endfunction

  // Cases

  task automatic case_reset_values();
    logic [31:0] data;
    logic        err;
    $display("CASE  reset values and register access");
    power_up(25.0, 200.0);
    wait_cycles(4);
    check(en === 1'b0 && lock === 1'b0 && irq === 1'b0 && step_req === 1'b0 && step_busy === 1'b0,
          "reset: en, lock, irq, step_req and step_busy low");
    check(bias_en === 1'b1, "reset released: bias_en high at once, ahead of en");
    check(band === 4'd8 && pready === 1'b1 && pslverr === 1'b0, "reset: band 8, pready high, pslverr low");
    apb_read(CTRL, data, err);
    check(!err && data == 32'h5, $sformatf("CTRL reads 0x%08h after reset (enable, track_en)", data));
    apb_read(TIMING, data, err);
    check(!err && data == TIMING_DEFAULT, $sformatf("TIMING reads 0x%08h after reset", data));
    apb_read(IRQ_MASK, data, err);
    check(!err && data == 32'h1F, $sformatf("IRQ_MASK reads 0x%08h after reset", data));

    // Unmapped and misaligned addresses
    apb_read(5'h1C, data, err);
    check(err && data == 32'h0, "read of unmapped 0x1C answers PSLVERR");
    apb_write(5'h1C, 32'hFFFF_FFFF, err);
    check(err, "write to unmapped 0x1C answers PSLVERR");
    apb_read(5'h06, data, err);
    check(err, "read of misaligned 0x06 answers PSLVERR");
    apb_read(STATUS, data, err);
    check(!err, "read of STATUS has no PSLVERR");

    // Out-of-range writes are refused and leave the register alone
    apb_write(BAND, 32'd5, err);
    check(!err, "BAND write of code 5 taken");
    apb_write(BAND, 32'd16, err);
    apb_read(BAND, data, err);
    check(data[11:8] == 4'd5, $sformatf("BAND write of code 16 refused, forced code still %0d", data[11:8]));
    apb_write(BAND, 32'd16, err);
    check(err, "BAND write of code 16 answers PSLVERR");
    apb_write(TIMING, {4'd0, 4'd7, 8'd16, 16'd99}, err);
    check(err, "TIMING settle of 99 cycles answers PSLVERR");
    apb_write(TIMING, {4'd0, 4'd7, 8'd16, 16'd4096}, err);
    check(err, "TIMING settle of 4096 cycles answers PSLVERR");
    apb_write(TIMING, {4'd0, 4'd7, 8'd3, 16'd300}, err);
    check(err, "TIMING debounce of 3 samples answers PSLVERR");
    apb_write(TIMING, {4'd0, 4'd7, 8'd64, 16'd300}, err);
    check(err, "TIMING debounce of 64 samples answers PSLVERR");
    apb_write(TIMING, {4'd0, 4'd4, 8'd16, 16'd300}, err);
    check(err, "TIMING lock window of 2^4 answers PSLVERR");
    apb_write(TIMING, {4'd0, 4'd9, 8'd16, 16'd300}, err);
    check(err, "TIMING lock window of 2^9 answers PSLVERR");
    apb_read(TIMING, data, err);
    check(data == TIMING_DEFAULT, $sformatf("TIMING still reads 0x%08h after refused writes", data));
    apb_write(TIMING, {4'd0, 4'd8, 8'd63, 16'd4095}, err);
    apb_read(TIMING, data, err);
    check(data == {4'd0, 4'd8, 8'd63, 16'd4095}, $sformatf("TIMING takes its upper limits (0x%08h)", data));
    apb_write(TIMING, TIMING_DEFAULT, err);
  endtask

  task automatic case_cold_start();
    logic [31:0] data;
    logic        err;
    bit          locked;
    $display("CASE  cold start to lock at 25 C");
    cold_start("cold start", 25.0, 200.0, TIMING_DEFAULT, locked);
    wait_cycles(600);
    apb_read(COUNT, data, err);
    check(!err && data >= 127 && data <= 129, $sformatf("COUNT reads %0d feedback cycles in a 128-cycle window", data));
    apb_read(STATUS, data, err);
    check(data[2:0] == LOCKED && data[4] && !data[5] && !data[6],
          $sformatf("STATUS 0x%08h shows LOCKED, locked, no cal_fail, no lol", data));
    apb_read(IRQ, data, err);
    check(data[0] && !data[1] && !data[2], $sformatf("IRQ 0x%02h holds lock_gained only", data));
    check(irq === 1'b0, "irq pin low while every source is masked");
    apb_write(IRQ_MASK, 32'h1E, err);
    wait_cycles(3);
    check(irq === 1'b1, "irq pin high once lock_gained is unmasked");
    clear_irq();
    wait_cycles(3);
    apb_read(IRQ, data, err);
    check(data == 0 && irq === 1'b0, "IRQ write-1-to-clear empties the flags and drops irq");
    check(lock_drops == 0 && lock === 1'b1, "lock held through the register accesses");
  endtask

  task automatic case_grant_without_request();
    logic [31:0] data;
    logic        err;
    logic [3:0]  code;
    $display("CASE  grant with no request");
    code = band;
    pulse_grant();
    apb_read(CTRL, data, err);
    apb_write(CTRL, data | 32'h10, err);
    wait_cycles(20);
    check(band == code && step_busy === 1'b0 && lock === 1'b1,
          $sformatf("grants on the pin and in CTRL with no request leave code %0d, no step_busy", band));
  endtask

  task automatic case_late_grant();
    bit         seen;
    logic [3:0] code;
    real        wait_ns;
    logic [31:0] data;
    logic       err;
    $display("CASE  grant 5 us after the request");
    clear_irq();
    code = band;
    raise_request("late grant", seen);
    #5000;
    check(lock === 1'b1 && step_req === 1'b1 && band == code, "request still pending and lock held 5 us on");
    pulse_grant();
    wait_cycles(3);
    check(band == code + 4'd1 && step_busy === 1'b1 && step_req === 1'b0,
          $sformatf("grant moves code %0d to %0d and raises step_busy", code, band));
    wait_until_idle(1200, seen);
    wait_ns = busy_end_ns - grant_time_ns;
    check(seen && wait_ns < 9900.0, $sformatf("step_busy ends by relock %.2f us after the grant", wait_ns / 1000.0));
    check(lock === 1'b1 && lock_drops == 0, "lock held through the step");
    check(vtune > 0.35 && vtune < 0.80, $sformatf("vtune %.3f V inside the window after the step", vtune));
    apb_read(IRQ, data, err);
    check(data[3] && !data[1], $sformatf("IRQ 0x%02h holds step_done and no lock_lost", data));
  endtask

  task automatic case_withdraw();
    bit         seen;
    logic [3:0] code;
    $display("CASE  request withdrawn before a late grant");
    code = band;
    raise_request("withdraw", seen);
    ramp_reference(reference_mhz() - 2.0, 3000.0);
    wait_cycles(300);
    check(step_req === 1'b0 && vt_hi === 1'b0, $sformatf("step_req withdrawn once vt_hi clears (vtune %.3f V)", vtune));
    pulse_grant();
    wait_cycles(20);
    check(band == code && step_busy === 1'b0, $sformatf("late grant after withdrawal ignored, code %0d", band));
    check(lock === 1'b1 && lock_drops == 0, "lock held through the withdrawn request");
  endtask

  task automatic case_no_grant();
    bit          seen;
    logic [3:0]  code;
    logic [31:0] data;
    logic        err;
    real         wait_ns;
    $display("CASE  grant that never comes, then a grant in CTRL");
    clear_irq();
    code = band;
    raise_request("no grant", seen);
    #25000;
    check(lock === 1'b0 && lock_drops == 1, "lock lost once vt_hi is held past the 20 us grant timeout");
    check(step_req === 1'b1 && band == code, "request still pending and code unchanged without a grant");
    apb_read(STATUS, data, err);
    check(data[6] && data[7] && data[8], $sformatf("STATUS 0x%08h shows lol, step_req and step_up", data));
    apb_read(IRQ, data, err);
    check(data[1], $sformatf("IRQ 0x%02h holds lock_lost", data));
    apb_read(CTRL, data, err);
    apb_write(CTRL, data | 32'h10, err);
    wait_cycles(3);
    check(band == code + 4'd1 && step_busy === 1'b1, $sformatf("CTRL grant moves code %0d to %0d", code, band));
    wait_until_lock(1200, seen);
    wait_ns = $realtime - grant_time_ns;
    check(seen && wait_ns < 10000.0, $sformatf("lock declared again %.2f us after the grant", wait_ns / 1000.0));
    wait_until_idle(20, seen);
    check(seen, "step_busy ends with the new lock");
  endtask

  task automatic case_busy_timeout();
    bit         seen;
    real        back_mhz;
    $display("CASE  step that cannot relock ends step_busy after 10 us");
    back_mhz = reference_mhz();
    raise_request("busy timeout", seen);
    fork
      ramp_reference(reference_mhz() + 10.0, 1000.0);
    join_none
    pulse_grant();
    wait_until_idle(1300, seen);
    check(seen && busy_cycles >= 995 && busy_cycles <= 1005,
          $sformatf("step_busy ends %0d controller cycles after the grant without relock", busy_cycles));
    check(dut.qualified === 1'b0, "lock conditions not met when step_busy ends");
    wait_until_request(400, seen);
    check(seen, "debounce runs again after step_busy ends and raises a new request");
    wait fork;
    ramp_reference(back_mhz, 4000.0);
  endtask

  task automatic case_drift_ramp();
    bit locked;
    bit seen;
    $display("CASE  drift ramp from -40 C to 125 C with grants");
    cold_start("drift ramp", -40.0, 200.0, TIMING_SHORT, locked);
    grant_delay_ns = 2000.0;
    auto_grant     = 1;
    vtune_min      = 10.0;
    vtune_max      = -10.0;
    watch_window   = 1;
    band_steps     = 0;
    ramp_temperature(125.0, 60000.0);
    #10000;
    watch_window = 0;
    auto_grant   = 0;
    $display("INFO  drift ramp: %0d band steps, vtune %.3f to %.3f V, final code %0d", band_steps,
             vtune_min, vtune_max, band);
    check(lock === 1'b1 && lock_drops == 0, "lock held over the whole ramp");
    check(vtune_min >= 0.3 && vtune_max <= 0.85,
          $sformatf("vtune stays within 0.3 to 0.85 V over the ramp (%.3f to %.3f V)", vtune_min, vtune_max));
    check(!step_busy && !step_req, "no step pending at the end of the ramp");
  endtask

  // The fitted temperature drift is small, so a slow reference ramp stands in for a die that
  // drifts across several codes
  task automatic case_reference_ramp();
    $display("CASE  reference ramp of 3 %% over 90 us with grants");
    grant_delay_ns = 2000.0;
    auto_grant     = 1;
    vtune_min      = 10.0;
    vtune_max      = -10.0;
    watch_window   = 1;
    band_steps     = 0;
    lock_drops     = 0;
    ramp_reference(reference_mhz() * 1.03, 90000.0);
    #10000;
    watch_window = 0;
    auto_grant   = 0;
    $display("INFO  reference ramp: %0d band steps, vtune %.3f to %.3f V, final code %0d", band_steps,
             vtune_min, vtune_max, band);
    check(band_steps >= 2, $sformatf("%0d granted band steps over the ramp", band_steps));
    check(lock === 1'b1 && lock_drops == 0, "lock held over the reference ramp");
    check(vtune_min >= 0.3 && vtune_max <= 0.85,
          $sformatf("vtune stays within 0.3 to 0.85 V over the reference ramp (%.3f to %.3f V)",
                    vtune_min, vtune_max));
    check(!step_busy && !step_req, "no step pending at the end of the reference ramp");
  endtask

  task automatic case_reset_in_search();
    bit locked;
    bit seen;
    $display("CASE  reset in the middle of a search");
    power_up(25.0, 200.0);
    wait_until_state(SEARCH, 1100, seen);
    wait_cycles(450);
    check(dut.state == SEARCH, $sformatf("search under way on trial code %0d", band));
    #3 rst_n = 1'b0;
    #20;
    check(bias_en === 1'b0 && en === 1'b0 && band === 4'd8 && lock === 1'b0 && step_req === 1'b0 &&
          irq === 1'b0, "reset in the search clears bias_en, en, band, lock, step_req and irq at once");
    wait_cycles(5);
    @(negedge clk_ctl);
    rst_n = 1'b1;
    wait_until_enabled(2000, seen);
    wait_until_lock(8000, locked);
    check(locked && !dut.cal_fail, $sformatf("search after the reset locks on code %0d", band));
  endtask

  task automatic case_cannot_succeed(input string name, input real mhz, input logic [3:0] parked);
    bit          seen;
    logic [31:0] data;
    logic        err;
    $display("CASE  search that cannot succeed: %s", name);
    power_up(25.0, mhz);
    write_timing(TIMING_SHORT);
    wait_until_state(FAIL, 4000, seen);
    check(seen && dut.cal_fail, $sformatf("%s: search ends in cal_fail, parked on code %0d, vtune %.3f V",
                                          name, band, vtune));
    check(band == parked && en === 1'b1, $sformatf("%s: parked on code %0d with en high", name, parked));
    wait_cycles(1500);
    check(lock === 1'b0 && lock_drops == 0 && dut.state == FAIL, $sformatf("%s: no lock 15 us after cal_fail", name));
    apb_read(IRQ, data, err);
    check(data[2] && !data[0], $sformatf("%s: IRQ 0x%02h holds cal_fail and no lock_gained", name, data));
  endtask

  task automatic case_range_end(input logic [3:0] code, input real mhz);
    bit          seen;
    logic [31:0] data;
    logic        err;
    $display("CASE  drift request at code %0d", code);
    power_up(25.0, mhz);
    apb_write(BAND, 32'(code), err);
    apb_write(CTRL, 32'h0D, err);
    wait_until_enabled(2000, seen);
    check(band == code, $sformatf("forced code %0d applied", code));
    wait_cycles(1500);
    apb_read(STATUS, data, err);
    check(data[10] && step_req === 1'b0, $sformatf("code %0d: range_end set and no step_req (STATUS 0x%08h)", code, data));
    apb_read(IRQ, data, err);
    check(data[4], $sformatf("code %0d: IRQ 0x%02h holds range_end", code, data));
    check(band == code && lock === 1'b0, $sformatf("code %0d: code kept and no lock", code));
  endtask

  // Place the lock point of the search's last code above vt_hi. The fitted bands overlap, so only a
  // reference between a code's value 10 mV over the high threshold and the next code's middle does
  // it; take the code where that gap is widest.
  task automatic case_search_step_up();
    bit  locked;
    int  code;
    real gap, best, upper, next_mid, mhz;
    $display("CASE  search ending above the window, one code up");
    best = -1.0e12;
    code = 0;
    mhz = 0.0;
    for (int c = 0; c < 15; c++) begin
      upper = model.oscillator(c, model.th_hi_v + model.off_hi_v + 0.01, 25.0);
      next_mid = model.oscillator(c + 1, 0.575, 25.0);
      gap = next_mid - upper;
      if (gap > best) begin
        best = gap;
        code = c;
        mhz = 0.5 * (upper + next_mid) / 32e6;
      end
    end
    check(best > 1.0e6, $sformatf("code %0d leaves %.2f MHz between its top and code %0d's middle",
                                  code, best / 1e6, code + 1));
    cold_start($sformatf("step up %.3f MHz", mhz), 25.0, mhz, TIMING_DEFAULT, locked);
    check(search_step_ups == 1 && band == 4'(code + 1),
          $sformatf("search kept code %0d at vt_hi and stepped up to code %0d", code, band));
  endtask

  // Restart from CTRL after lock with the reference moved, so the new search ends on another code
  task automatic case_restart_after_lock();
    bit          locked, seen;
    int          earlier;
    logic [3:0]  first_code;
    logic [31:0] data;
    logic        err;
    $display("CASE  restart from CTRL after lock");
    cold_start("restart", 25.0, 200.0, TIMING_DEFAULT, locked);
    first_code = band;
    earlier = grant_check.violations;
    set_reference(203.0);
    apb_read(CTRL, data, err);
    apb_write(CTRL, data | 32'h2, err);
    wait_until_state(WAIT_LOCK, 20000, seen);
    wait_until_lock(2000, locked);
    check(seen && locked && band != first_code,
          $sformatf("restart: lock again on code %0d after code %0d", band, first_code));
    check(grant_check.violations == earlier,
          $sformatf("restart: the new search's band moves raise no grant violation (%0d)",
                    grant_check.violations - earlier));
  endtask

  task automatic case_search_sweep(input real step_ratio);
    bit  locked;
    int  stepped = 0;
    real mhz;
    $display("CASE  searches across one band step (step up after the last bit)");
    for (int k = 0; k < 6; k++) begin
      mhz = 200.0 * (1.0 + step_ratio * k / 5.0);
      cold_start($sformatf("sweep %.3f MHz", mhz), 25.0, mhz, TIMING_DEFAULT, locked);
      $display("INFO  sweep %.3f MHz: code %0d, %0d step up after the last bit", mhz, band, search_step_ups);
      stepped += search_step_ups;
    end
    $display("INFO  %0d of the searches stepped up one code after the last bit", stepped);
  endtask

  // Sequence

  // Out-of-range references lie 3 % beyond the top of code 15 and the bottom of code 0
  initial begin
    real high_mhz;
    real low_mhz;
    #0.5 rst_n = 1'b0;
    $display("quadclock_tb: model parameters from %s", `QUADCLOCK_PARAMS);

    case_reset_values();
    case_cold_start();
    case_grant_without_request();
    case_late_grant();
    case_withdraw();
    case_no_grant();
    case_busy_timeout();
    case_drift_ramp();
    case_reference_ramp();
    case_reset_in_search();
    high_mhz = model.oscillator(15, model.vdd_v, 25.0) * 1.03 / 32e6;
    low_mhz  = model.oscillator(0, 0.0, 25.0) * 0.97 / 32e6;
    case_cannot_succeed($sformatf("reference %.1f MHz", high_mhz), high_mhz, 4'd15);
    case_cannot_succeed($sformatf("reference %.1f MHz", low_mhz), low_mhz, 4'd0);
    case_range_end(4'd15, high_mhz);
    case_range_end(4'd0, low_mhz);
    case_search_step_up();
    case_restart_after_lock();
    case_search_sweep(0.012);

    check(grant_check.violations == 0,
          $sformatf("grant rule: %0d band moves without a matching grant", grant_check.violations));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
