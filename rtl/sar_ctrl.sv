// Conversion control of the zanrailsar SAR ADC: 16 CLK cycles a conversion, monotonic switching.
`timescale 1ns / 1ps

module sar_ctrl #(
    parameter int WAKE_CYCLES = 8   // first track after EN, in cycles; at least 6
) (
    input  logic       CLK,
    input  logic       EN,       // 0: power-down and asynchronous reset
    input  logic       CMP_P,    // 1: P top plate above N
    output logic       SAMPLE,   // 1: track
    output logic       LCLK,     // 1: latch evaluates
    output logic       EQR,      // 1: preamp equalisation requested (first half of a decision cycle)
    output logic       PD,       // 1: preamp tail off
    output logic [8:0] D_P,      // 1: group's bottom plate at VSS
    output logic [8:0] D_N,
    output logic [9:0] DOUT,     // offset binary, 512 is 0 V
    output logic       DRDY      // one cycle high with each new DOUT
);
  localparam int WakeBits = $clog2(WAKE_CYCLES + 1);

  // CYCLE MAP
  // 0-4 track, SAMPLE falls at the start of 5; 5-14 decisions 9..0 with LCLK in the low half;
  // 15 output, with the bottom plates already back at VREF. The plates return one cycle before
  // tracking so that the sampling switch never closes onto a plate that is still moving.

  // CLOCK GATE
  // EN drives the kit gate's enable directly. Its latch is transparent only while CLK is low, so
  // an EN edge has half a cycle to settle before a CLK edge can pass and no runt pulse reaches
  // the registers. In power-down no register clock toggles.
  logic gclk;

  sky130_fd_sc_hd__dlclkp_4 run_gate (.GCLK(gclk), .GATE(EN), .CLK(CLK));

  // RESET
  // EN resets every register on its level, as the kit's flops do. An RTL simulator resets on the
  // edge alone, and with EN low from time 0 the gated clock gives it no edge either, so in
  // simulation the reset line is held high for the first picosecond.
  logic rst_n;
`ifdef SYNTHESIS
  assign rst_n = EN;
`else
  logic powered = 1'b0;
  initial #0.001 powered = 1'b1;
  assign rst_n = EN | !powered;
`endif

  // RESET RELEASE
  logic sync1, run;
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= 1'b0;
      run   <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      run   <= sync1;
    end
  end

  // SEQUENCE
  logic [3:0] cnt;
  logic [WakeBits-1:0] wake;
  logic lclk_en, eq_en;

  wire deciding = (cnt >= 4'd5) && (cnt <= 4'd14);
  wire last_bit = (cnt == 4'd14);
  wire [3:0] group = 4'd13 - cnt;     // group moved after the decision of cycle cnt
  wire waking = (wake != '0);

  wire [3:0] cnt_next = waking ? cnt : cnt + 4'd1;
  wire track_next = (cnt_next <= 4'd4);
  wire decide_next = (cnt_next >= 4'd5) && (cnt_next <= 4'd14);

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      cnt     <= 4'd4;
      wake    <= WakeBits'(WAKE_CYCLES - 1);
      SAMPLE  <= 1'b0;
      PD      <= 1'b1;
      lclk_en <= 1'b0;
      D_P     <= '0;
      D_N     <= '0;
      DOUT    <= '0;
      DRDY    <= 1'b0;
    end else if (!run) begin
      // The bias is already starting, so the preamp and the switches start with it.
      PD     <= 1'b0;
      SAMPLE <= 1'b1;
    end else begin
      PD      <= 1'b0;
      cnt     <= cnt_next;
      if (waking) wake <= wake - 1'b1;
      SAMPLE  <= track_next;
      lclk_en <= decide_next;
      DRDY    <= 1'b0;
      if (deciding) begin
        if (last_bit) begin
          DOUT <= {D_P, CMP_P};
          DRDY <= 1'b1;
          D_P  <= '0;
          D_N  <= '0;
        end else if (CMP_P) begin
          D_P[group] <= 1'b1;
        end else begin
          D_N[group] <= 1'b1;
        end
      end
    end
  end

  // Set on the falling edge, so that the AND with the high half of the clock cannot glitch.
  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) eq_en <= 1'b0;
    else eq_en <= run && decide_next;
  end

  // lclk_en changes while the clock is high, eq_en while it is low: neither gate can glitch.
  assign LCLK = lclk_en & ~gclk;
  assign EQR  = eq_en & gclk;

endmodule
