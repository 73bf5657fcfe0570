// Feedback clock Gray counter
`timescale 1ns/1ps

module quadclock_fbd_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk_fbd,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count_gray
);

  logic             rst_n_fbd;
  logic [WIDTH-1:0] count_binary;
  logic [WIDTH-1:0] next_binary;

  // Release reset in the feedback domain
  quadclock_reset_sync u_reset (
    .clk        (clk_fbd),
    .rst_n      (rst_n),
    .rst_n_sync (rst_n_fbd)
  );

  // Count in binary from the Gray register, which is the only state kept
  always_comb begin
    count_binary = count_gray;
    for (int shift = 1; shift < WIDTH; shift = shift * 2)
      count_binary = count_binary ^ (count_binary >> shift);
  end

  assign next_binary = count_binary + 1'b1;

  always_ff @(posedge clk_fbd or negedge rst_n_fbd) begin
    if (!rst_n_fbd)
      count_gray <= '0;
    else
      count_gray <= next_binary ^ (next_binary >> 1);
  end

endmodule
