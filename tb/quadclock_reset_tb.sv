// Controller reset test
`timescale 1ns/1ps

module quadclock_reset_tb;

  logic        clk_ctl = 1'b0;
  logic        clk_fbd = 1'b0;
  logic        rst_n;
  logic        vt_lo, vt_mid, vt_hi, lock_smp;
  logic [4:0]  paddr;
  logic        psel, penable, pwrite;
  logic [31:0] pwdata;
  logic        step_grant;

  logic [3:0]  band;
  logic        bias_en, en, pready, pslverr, step_req, step_up, step_busy, lock, irq;
  logic [31:0] prdata;

  // Two unrelated clocks, as before lock
  always #5.0 clk_ctl = ~clk_ctl;
  always #5.3 clk_fbd = ~clk_fbd;

  quadclock_ctrl dut (.*);

  localparam int OUTPUT_BITS = 45;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  bit                     watching = 0;

  assign outputs = {band, bias_en, en, prdata, pready, pslverr, step_req, step_up, step_busy, lock, irq};

  // Record every output bit that is X or Z while watched
  always @(posedge clk_ctl) if (watching) begin
    #1;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;
  end

  function automatic string bit_name(input int i);
    if (i >= 41) return $sformatf("band[%0d]", i - 41);
    if (i == 40) return "bias_en";
    if (i == 39) return "en";
    if (i >= 7)  return $sformatf("prdata[%0d]", i - 7);
    case (i)
      6: return "pready";
      5: return "pslverr";
      4: return "step_req";
      3: return "step_up";
      2: return "step_busy";
      1: return "lock";
      default: return "irq";
    endcase
  endfunction

  task automatic read_register(input logic [4:0] addr);
    @(posedge clk_ctl);
    #2;
    paddr   = addr;
    pwrite  = 1'b0;
    psel    = 1'b1;
    penable = 1'b0;
    @(posedge clk_ctl);
    #2;
    penable = 1'b1;
    @(posedge clk_ctl);
    #2;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    int unknowns;

    // Unknown inputs, reset included
    $display("reset test: every input unknown for 200 ns");
    {rst_n, vt_lo, vt_mid, vt_hi, lock_smp, psel, penable, pwrite, step_grant} = 'x;
    paddr  = 'x;
    pwdata = 'x;
    #200;

    // Reset asserted with quiet inputs
    $display("reset test: reset asserted, inputs at their idle values");
    rst_n = 1'b0;
    {vt_lo, vt_mid, vt_hi, lock_smp, psel, penable, pwrite, step_grant} = '0;
    paddr  = '0;
    pwdata = '0;
    #20;
    watching = 1;
    #200;

    // Release and read every register
    $display("reset test: reset released");
    @(negedge clk_ctl);
    rst_n = 1'b1;
    repeat (20) @(posedge clk_ctl);
    for (int a = 0; a <= 5'h18; a += 4)
      read_register(5'(a));
    repeat (200) @(posedge clk_ctl);
    watching = 0;

    unknowns = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown_seen[i]) begin
        unknowns++;
        $display("FAIL  output %s unknown after reset", bit_name(i));
      end
    if (unknowns == 0)
      $display("PASS  all %0d output bits known from reset on", OUTPUT_BITS);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
