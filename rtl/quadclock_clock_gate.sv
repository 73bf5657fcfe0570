// Clock gate
`timescale 1ns/1ps

module quadclock_clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic gate;
  logic gate_latched;

  // Pass the clock while reset is held, in simulation only. A simulator that starts every signal
  // at zero sees no falling reset edge, so the gated registers would never take their reset
  // values. The cell needs no such term because the reset of every register is asynchronous.
  assign gate = enable || !rst_n;

  // Hold the enable through the high phase, as the cell does
  always_latch begin
    if (!clk)
      gate_latched = gate;
  end

  assign gated_clk = clk && gate_latched;
`endif

endmodule
