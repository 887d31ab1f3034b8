// sar_ctrl: conversion control of zanrailsar, the 10-bit 1 MS/s SAR ADC.
//
// Synchronous to CLK (16 MHz). EN is an asynchronous active-low reset whose release is
// synchronised by two flip-flops. One conversion is 16 cycles of CLK:
//   cycles 15, 0-4  track: SAMPLE high, every bottom plate at VREF (D_P = D_N = 0)
//   end of 4        hold: SAMPLE falls on the CLK edge
//   cycles 5-14     decisions 9..0 (MSB first): LCLK is high in the second half of the cycle
//                   (CLK low); the next rising edge stores the comparator's held output and,
//                   unless it was the last bit, moves the next group of the higher side from
//                   VREF to VSS (monotonic switching)
//   cycle 15        DOUT and DRDY update; the bottom plates return to VREF; tracking restarts
// Wake: the bias starts at EN without any clock; after the synchroniser the first track lasts
// WAKE_CYCLES cycles, so the MSB decision comes after the bias has settled.
// Power-down (EN low): PD high, SAMPLE low, LCLK low, D_P = D_N = 0 (bottom plates at VREF,
// the track state), DOUT = 0, DRDY low.
// The group that decision k moves is group 8-k, so DOUT[9:1] are read back from D_P[8:0]:
// D_P[g] is set exactly when the decision taken before group g moved found P higher.
`timescale 1ns / 1ps

module sar_ctrl #(
    parameter int WAKE_CYCLES = 8   // first track length after EN; >= 6 (a normal track)
) (
    input  logic       CLK,
    input  logic       EN,       // 1: convert continuously; 0: power-down and reset (async)
    input  logic       CMP_P,    // comparator: 1 when the P top plate is above the N one
    output logic       SAMPLE,   // 1: sampling switches on (track)
    output logic       LCLK,     // latch clock, 1: evaluate
    output logic       PD,       // 1: preamplifier tail off
    output logic [8:0] D_P,      // 1: group's bottom plate at VSS (P side)
    output logic [8:0] D_N,      // the same, N side
    output logic [9:0] DOUT,     // offset binary: 0 is -FS, 512 is 0 V, 1023 is +FS
    output logic       DRDY      // one CLK cycle high when DOUT holds a new code
);
  localparam int WakeBits = $clog2(WAKE_CYCLES + 1);

  // Release of the asynchronous reset, synchronised to CLK.
  logic sync1, run;
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      sync1 <= 1'b0;
      run   <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      run   <= sync1;
    end
  end

  // cnt is the cycle within the conversion; wake counts the extra track cycles after EN.
  logic [3:0] cnt;
  logic [WakeBits-1:0] wake;
  logic lclk_en;

  wire deciding = (cnt >= 4'd5) && (cnt <= 4'd14);
  wire last_bit = (cnt == 4'd14);
  wire [3:0] grp = 4'd13 - cnt;       // group moved after the decision of cycle cnt (5 -> 8)
  wire waking   = (wake != '0);

  // Next cycle number and whether it is a track or a decision cycle.
  wire [3:0] cnt_next = waking ? cnt : cnt + 4'd1;
  wire track_next = (cnt_next == 4'd15) || (cnt_next <= 4'd4);
  wire decide_next = (cnt_next >= 4'd5) && (cnt_next <= 4'd14);

  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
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
      // Still in the synchroniser: hold the power-down state of the logic, but let the
      // preamplifier and the sampling switches start (the bias is already starting).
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
          D_P[grp] <= 1'b1;
        end else begin
          D_N[grp] <= 1'b1;
        end
      end
    end
  end

  // LCLK high in the second half of each decision cycle. lclk_en changes on the rising edge
  // while CLK is high, so the AND with the low phase of CLK cannot glitch.
  assign LCLK = lclk_en & ~CLK;

endmodule
