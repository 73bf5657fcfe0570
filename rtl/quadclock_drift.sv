// Drift tracking and band-step handshake
`timescale 1ns/1ps

module quadclock_drift (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic [3:0] band,
  input  logic [5:0] debounce_samples,
  input  logic       vt_lo,
  input  logic       vt_hi,
  input  logic       grant,
  input  logic       qualified,
  input  logic       step_end,
  output logic       step_req,
  output logic       step_up,
  output logic       step_busy,
  output logic       step_inc,
  output logic       step_dec,
  output logic       restart,
  output logic       step_done,
  output logic       range_end,
  output logic       range_reached
);

  // 6 bits reach the largest debounce count (63)
  logic [5:0]  debounce_count;
  logic        debounce_up;
  logic        debounced;
  logic        at_end;
  logic        withdraw;
  logic        take_grant;
  logic        debouncing;
  logic        debounce_clk;

  assign debounced  = (debounce_count == debounce_samples);
  assign at_end     = debounce_up ? (band == 4'd15) : (band == 4'd0);
  assign withdraw   = step_req && (step_up ? !vt_hi : !vt_lo);
  assign take_grant = grant && step_req && !withdraw && !step_busy;

  // Debounce a window comparator, held at zero while a step settles
  assign debouncing = (debounce_count != '0) || (active && (vt_hi != vt_lo));

  quadclock_clock_gate u_debounce_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (debouncing),
    .gated_clk (debounce_clk)
  );

  always_ff @(posedge debounce_clk or negedge rst_n) begin
    if (!rst_n) begin
      debounce_count <= '0;
      debounce_up    <= 1'b0;
    end else if (!active || step_busy || take_grant) begin
      debounce_count <= '0;
    end else if (vt_hi && !vt_lo) begin
      debounce_up    <= 1'b1;
      if (!debounce_up)
        debounce_count <= 6'd1;
      else if (!debounced)
        debounce_count <= debounce_count + 1'b1;
    end else if (vt_lo && !vt_hi) begin
      debounce_up    <= 1'b0;
      if (debounce_up)
        debounce_count <= 6'd1;
      else if (!debounced)
        debounce_count <= debounce_count + 1'b1;
    end else begin
      debounce_count <= '0;
    end
  end

  // Raise, withdraw and grant the step request
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_req      <= 1'b0;
      step_up       <= 1'b0;
      step_busy     <= 1'b0;
      step_done     <= 1'b0;
      range_end     <= 1'b0;
      range_reached <= 1'b0;
    end else begin
      step_done     <= 1'b0;
      range_reached <= 1'b0;

      if (!active) begin
        step_req   <= 1'b0;
        step_busy  <= 1'b0;
        range_end  <= 1'b0;
      end else if (take_grant) begin
        step_req   <= 1'b0;
        step_busy  <= 1'b1;
      end else if (step_busy) begin
        if (qualified || step_end) begin
          step_busy <= 1'b0;
          step_done <= 1'b1;
        end
      end else if (withdraw) begin
        step_req <= 1'b0;
      end else if (!step_req && debounced) begin
        if (at_end) begin
          if (!range_end)
            range_reached <= 1'b1;
          range_end <= 1'b1;
        end else begin
          step_req <= 1'b1;
          step_up  <= debounce_up;
        end
      end

      if (active && !debounced && !step_busy)
        range_end <= 1'b0;
    end
  end

  // Move the band and restart the windows on the grant edge itself, so a stale qualified
  // from before the step cannot end step_busy. The sequencer's timer times the step.
  assign step_inc = take_grant && step_up;
  assign step_dec = take_grant && !step_up;
  assign restart  = take_grant;

endmodule
