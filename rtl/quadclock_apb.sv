// APB register block
`timescale 1ns/1ps

module quadclock_apb (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        enable,
  output logic        start,
  output logic        track_en,
  output logic        band_force,
  output logic        grant,
  output logic [3:0]  forced_code,
  output logic [11:0] settle_cycles,
  output logic [5:0]  debounce_samples,
  output logic [3:0]  window_log2,
  output logic        irq,

  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        lol,
  input  logic        step_req,
  input  logic        step_up,
  input  logic        step_busy,
  input  logic        range_end,
  input  logic        vt_lo,
  input  logic        vt_mid,
  input  logic        vt_hi,
  input  logic [3:0]  band,
  input  logic [9:0]  last_count,
  input  logic [4:0]  irq_events
);

  localparam logic [4:0] CTRL     = 5'h00;
  localparam logic [4:0] STATUS   = 5'h04;
  localparam logic [4:0] BAND     = 5'h08;
  localparam logic [4:0] IRQ      = 5'h0C;
  localparam logic [4:0] IRQ_MASK = 5'h10;
  localparam logic [4:0] TIMING   = 5'h14;
  localparam logic [4:0] COUNT    = 5'h18;

  logic [4:0]  irq_flags;
  logic [4:0]  irq_mask;
  logic        mapped;
  logic        refused;
  logic        access;
  logic        write_ok;
  logic [15:0] new_settle;
  logic [7:0]  new_debounce;
  logic [3:0]  new_window;
  logic        band_too_wide;
  logic        irq_next;
  logic        config_enable, irq_enable;
  logic        config_clk, irq_clk;

  assign pready = 1'b1;
  assign access = psel && penable;

  // Decode and range-check the access
  assign new_settle   = pwdata[15:0];
  assign new_debounce = pwdata[23:16];
  assign new_window   = pwdata[27:24];
  assign band_too_wide = (pwdata[31:4] != '0);

  always_comb begin
    mapped  = 1'b1;
    refused = 1'b0;
    case (paddr)
      CTRL, STATUS, IRQ, IRQ_MASK, COUNT: ;
      BAND:   refused = pwrite && band_too_wide;
      TIMING: refused = pwrite && (new_settle < 16'd100 || new_settle > 16'd4095 ||
                                   new_debounce < 8'd4 || new_debounce > 8'd63 ||
                                   new_window < 4'd5 || new_window > 4'd8);
      default: mapped = 1'b0;
    endcase
  end

  assign pslverr  = access && (!mapped || refused);
  assign write_ok = access && pwrite && mapped && !refused;

  // Write the registers. Only the fields' ranges are stored, so settle keeps 12 bits and
  // debounce 6, and both read back with zeros above.
  assign config_enable = write_ok || start || grant;

  quadclock_clock_gate u_config_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (config_enable),
    .gated_clk (config_clk)
  );

  always_ff @(posedge config_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= 1'b1;
      start            <= 1'b0;
      track_en         <= 1'b1;
      band_force       <= 1'b0;
      grant            <= 1'b0;
      forced_code      <= 4'd8;
      settle_cycles    <= 12'd300;
      debounce_samples <= 6'd16;
      window_log2      <= 4'd7;
      irq_mask         <= 5'h1F;
    end else begin
      start <= 1'b0;
      grant <= 1'b0;
      if (write_ok) begin
        case (paddr)
          CTRL: begin
            enable     <= pwdata[0];
            start      <= pwdata[1];
            track_en   <= pwdata[2];
            band_force <= pwdata[3];
            grant      <= pwdata[4];
          end
          BAND:     forced_code <= pwdata[3:0];
          IRQ_MASK: irq_mask    <= pwdata[4:0];
          TIMING: begin
            settle_cycles    <= new_settle[11:0];
            debounce_samples <= new_debounce[5:0];
            window_log2      <= new_window;
          end
          default: ;
        endcase
      end
    end
  end

  // Clock the flags on an event or a clear, and the pin when it would change
  assign irq_next   = |(irq_flags & ~irq_mask);
  assign irq_enable = (|irq_events) || (write_ok && paddr == IRQ) || (irq != irq_next);

  quadclock_clock_gate u_irq_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (irq_enable),
    .gated_clk (irq_clk)
  );

  always_ff @(posedge irq_clk or negedge rst_n) begin
    if (!rst_n) begin
      irq_flags <= '0;
      irq       <= 1'b0;
    end else begin
      // New events win over a clear in the same cycle
      if (write_ok && paddr == IRQ)
        irq_flags <= (irq_flags & ~pwdata[4:0]) | irq_events;
      else
        irq_flags <= irq_flags | irq_events;

      irq <= irq_next;
    end
  end

  // Read back
  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        CTRL:     prdata = {27'd0, 1'b0, band_force, track_en, 1'b0, enable};
        STATUS:   prdata = {18'd0, vt_mid, vt_hi, vt_lo, range_end, step_busy, step_up, step_req,
                            lol, cal_fail, locked, 1'b0, state};
        BAND:     prdata = {20'd0, forced_code, 4'd0, band};
        IRQ:      prdata = {27'd0, irq_flags};
        IRQ_MASK: prdata = {27'd0, irq_mask};
        TIMING:   prdata = {4'd0, window_log2, 2'd0, debounce_samples, 4'd0, settle_cycles};
        COUNT:    prdata = {22'd0, last_count};
        default:  prdata = '0;
      endcase
    end
  end

endmodule
