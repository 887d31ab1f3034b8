// Behavioural DAC and comparator for the sar_ctrl testbenches.
`timescale 1ns / 1ps

module sar_analog #(
    parameter real VREF    = 1.2,   // V, bottom plate high level
    parameter real T_LATCH = 5.0    // ns, LCLK rise to CMP_P
) (
    input  real        VINP,
    input  real        VINN,
    input  logic       SAMPLE,
    input  logic       LCLK,
    input  logic [8:0] D_P,       // 1: group's bottom plate at VSS
    input  logic [8:0] D_N,
    output logic       CMP_P      // 1: P top plate above N
);

  // BOTTOM PLATES
  // Group g holds 2^g of the 512 units (the dummy unit stays at VREF). A bottom plate that steps
  // by dv moves the floating top plate by dv x 2^g / 512.
  function automatic real plate_shift(input logic [8:0] d, input logic [8:0] d_held);
    real shift;
    shift = 0.0;
    for (int g = 0; g < 9; g++)
      shift += (real'(d_held[g]) - real'(d[g])) * VREF * (2.0 ** g) / 512.0;
    return shift;
  endfunction

  // SAMPLING
  real top_p_held, top_n_held;
  logic [8:0] d_p_held, d_n_held;

  always @(negedge SAMPLE) begin
    top_p_held = VINP;
    top_n_held = VINN;
    d_p_held   = D_P;
    d_n_held   = D_N;
  end

  function automatic real top_p();
    return SAMPLE ? VINP : top_p_held + plate_shift(D_P, d_p_held);
  endfunction

  function automatic real top_n();
    return SAMPLE ? VINN : top_n_held + plate_shift(D_N, d_n_held);
  endfunction

  // COMPARATOR
  // The latch holds its decision until the next LCLK, and is unknown until the first one.
  always @(posedge LCLK) CMP_P <= #(T_LATCH) (top_p() > top_n());

endmodule
