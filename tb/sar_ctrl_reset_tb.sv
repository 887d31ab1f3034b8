// Reset test of sar_ctrl: every output must be known once EN has reset it.
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;
  localparam real PERIOD = 62.5;   // ns, 16 MHz
  localparam real VCM    = 0.6;    // V, input common mode
  localparam real PI     = 3.14159265358979;

  // CLOCK AND INPUT
  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  real vinp = VCM, vinn = VCM;
  initial begin
    #0.1;
    forever begin
      vinp = VCM + 0.55 * $sin(2.0 * PI * 0.37e-3 * $realtime);
      vinn = 2.0 * VCM - vinp;
      #1;
    end
  end

  // TWO COPIES
  // early: EN low from time 0. late: EN high from time 0, so its flops are unknown until EN
  // first falls. Each has its own comparator model, unknown until its first LCLK.
  logic en_early = 1'b0, en_late = 1'b1;
  logic cmp_early, sample_early, lclk_early, eqr_early, pd_early, drdy_early;
  logic cmp_late, sample_late, lclk_late, eqr_late, pd_late, drdy_late;
  logic [8:0] dp_early, dn_early, dp_late, dn_late;
  logic [9:0] dout_early, dout_late;

  sar_ctrl early (
      .CLK(clk), .EN(en_early), .CMP_P(cmp_early), .SAMPLE(sample_early), .LCLK(lclk_early),
      .EQR(eqr_early), .PD(pd_early), .D_P(dp_early), .D_N(dn_early), .DOUT(dout_early),
      .DRDY(drdy_early)
  );

  sar_analog analog_early (
      .VINP(vinp), .VINN(vinn), .SAMPLE(sample_early), .LCLK(lclk_early), .D_P(dp_early),
      .D_N(dn_early), .CMP_P(cmp_early)
  );

  sar_ctrl late (
      .CLK(clk), .EN(en_late), .CMP_P(cmp_late), .SAMPLE(sample_late), .LCLK(lclk_late),
      .EQR(eqr_late), .PD(pd_late), .D_P(dp_late), .D_N(dn_late), .DOUT(dout_late),
      .DRDY(drdy_late)
  );

  sar_analog analog_late (
      .VINP(vinp), .VINN(vinn), .SAMPLE(sample_late), .LCLK(lclk_late), .D_P(dp_late),
      .D_N(dn_late), .CMP_P(cmp_late)
  );

  // UNKNOWN OUTPUTS
  // Each check counts the ports that hold any X or Z bit.
  function automatic int unknown_ports(input logic sample, lclk, eqr, pd, drdy,
                                       input logic [8:0] d_p, d_n, input logic [9:0] dout);
    return $isunknown(sample) + $isunknown(lclk) + $isunknown(eqr) + $isunknown(pd)
         + $isunknown(drdy) + $isunknown(d_p) + $isunknown(d_n) + $isunknown(dout);
  endfunction

  function automatic int unknown_early();
    return unknown_ports(sample_early, lclk_early, eqr_early, pd_early, drdy_early, dp_early,
                         dn_early, dout_early);
  endfunction

  function automatic int unknown_late();
    return unknown_ports(sample_late, lclk_late, eqr_late, pd_late, drdy_late, dp_late, dn_late,
                         dout_late);
  endfunction

  int unknown_outputs = 0;
  int checks = 0;
  int unknown_before_reset = 0;

  // START OF CHECKS
  // early: after the first rising and the first falling CLK edge with EN low. A simulator sees
  // no EN edge when EN is low from time 0, so the asynchronous reset acts first on those edges
  // (the falling one for EQR's flop). late: 1 ps after EN first falls. Before these points the
  // flops have had no reset, and their unknown state is not counted.
  bit armed_early = 1'b0, armed_late = 1'b0;

  initial begin
    @(posedge clk);
    @(negedge clk);
    #0.001 armed_early = 1'b1;
  end

  initial begin
    @(negedge en_late);
    #0.001 armed_late = 1'b1;
  end

  task automatic check(input string where);
    int n;
    if (armed_early) begin
      n = unknown_early();
      checks++;
      unknown_outputs += n;
      if (n > 0)
        $display("UNKNOWN at %0.3f ns (%s, EN low from time 0): %0d ports", $realtime, where, n);
    end
    if (armed_late) begin
      n = unknown_late();
      checks++;
      unknown_outputs += n;
      if (n > 0)
        $display("UNKNOWN at %0.3f ns (%s, EN high from time 0): %0d ports", $realtime, where, n);
    end else unknown_before_reset += unknown_late();
  endtask

  // Every half cycle, and at each change of any output.
  always @(posedge clk) #1 check("high half");
  always @(negedge clk) #1 check("low half");

  always @(sample_early, lclk_early, eqr_early, pd_early, drdy_early, dp_early, dn_early,
           dout_early, sample_late, lclk_late, eqr_late, pd_late, drdy_late, dp_late, dn_late,
           dout_late)
    if (armed_early || armed_late) #0 check("output change");

  // SEQUENCE
  // Wake, several conversions, a drop in mid-conversion, a drop shorter than a CLK period (no
  // edge while EN is low), and conversions after each.
  int drdy_count_early = 0, drdy_count_late = 0;
  always @(posedge drdy_early) drdy_count_early++;
  always @(posedge drdy_late) drdy_count_late++;

  initial begin
    #200 en_late = 1'b0;
    #300 en_early = 1'b1;
    #150 en_late = 1'b1;
    #(PERIOD * 16 * 6) en_early = 1'b0;
    #(PERIOD * 3) en_early = 1'b1;
    #(PERIOD * 7.3) en_late = 1'b0;
    #10 en_late = 1'b1;
    #(PERIOD * 16 * 4);
    $display("%0d checks; %0d codes from EN low at time 0, %0d from EN high at time 0",
             checks, drdy_count_early, drdy_count_late);
    $display("%0d unknown outputs before EN first fell (no reset yet, not counted)",
             unknown_before_reset);
    if (checks < 1000 || drdy_count_early < 6 || drdy_count_late < 6)
      $display("ERROR: the sequence did not run as planned");
    else $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
