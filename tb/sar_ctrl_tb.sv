// Self-checking testbench of sar_ctrl around a behavioural DAC and comparator.
`timescale 1ns / 1ps

module sar_ctrl_tb;
  parameter int WAKE_CYCLES = 8;

  localparam real PERIOD     = 62.5;   // ns, 16 MHz
  localparam real VCM        = 0.6;    // V, input common mode
  localparam real FULL_SCALE = 2.4;    // V, differential peak to peak
  localparam real LSB        = FULL_SCALE / 1024.0;
  localparam real PI         = 3.14159265358979;

  // Rising edges from EN to the first decision cycle and to the first DRDY: two synchroniser
  // flops, then the wake, then decisions 9..0. DRDY occupies the next cycle, so the first code
  // is read 2 + WAKE_CYCLES + 11 cycles after EN.
  localparam int FIRST_DECISION = 2 + WAKE_CYCLES;
  localparam int FIRST_DRDY     = FIRST_DECISION + 10;

  // CLOCK
  // While stall is above zero, each half period passes with CLK held.
  logic clk = 1'b0;
  int stall = 0;

  always begin
    #(PERIOD / 2);
    if (stall > 0) stall--;
    else clk = ~clk;
  end

  // INPUT
  // The source moves on a 1 ns grid offset by 0.1 ns, so that no step meets a CLK edge and the
  // scoreboard reads the voltage that the model samples.
  logic en = 1'b0;
  real dc = 0.0;
  bit sine_on = 1'b0;
  real sine_amplitude, sine_frequency, sine_phase;   // V, cycles/ns, rad
  real vd = 0.0;
  real vinp = VCM, vinn = VCM;

  initial begin
    #0.1;
    forever begin
      vd = sine_on ? sine_amplitude * $sin(2.0 * PI * sine_frequency * $realtime + sine_phase) : dc;
      vinp = VCM + vd / 2.0;
      vinn = VCM - vd / 2.0;
      #1;
    end
  end

  // DESIGN AND ANALOG MODEL
  logic cmp_p, sample, lclk, eqr, pd, drdy;
  logic [8:0] d_p, d_n;
  logic [9:0] dout;

  sar_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
      .CLK(clk), .EN(en), .CMP_P(cmp_p), .SAMPLE(sample), .LCLK(lclk), .EQR(eqr), .PD(pd),
      .D_P(d_p), .D_N(d_n), .DOUT(dout), .DRDY(drdy)
  );

  sar_analog analog (
      .VINP(vinp), .VINN(vinn), .SAMPLE(sample), .LCLK(lclk), .D_P(d_p), .D_N(d_n), .CMP_P(cmp_p)
  );

  // IDEAL CODE
  // CMP_P is 1 only with the P plate strictly above the N plate, so an input exactly on a
  // transition gets the lower code: code k covers vd in ((k - 512) LSB, (k - 511) LSB]. Off the
  // transitions this is floor((vd / 2.4 + 0.5) x 1024), clipped to 0..1023.
  function automatic int ideal_code(input real v);
    int code;
    code = int'($ceil((v / FULL_SCALE + 0.5) * 1024.0)) - 1;
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  // FAILURES
  typedef enum int {CODE, CYCLE_MAP, WAKE, RESET, GATE} check_kind;
  int failures = 0;
  int failed[5] = '{0, 0, 0, 0, 0};

  task automatic fail(input check_kind kind, input string what);
    failures++;
    failed[kind]++;
    if (failures <= 30) $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // SCOREBOARD
  // edges counts rising CLK edges since EN rose; cycle is the counter value that the RTL should
  // hold after them (4 through the wake).
  int edges = 0;
  int cycle = 4;
  logic [8:0] expect_p = '0, expect_n = '0;
  logic [9:0] last_dout = '0;
  bit pending = 1'b0;
  int pending_code;
  int conversions = 0;
  event edge_checked;

  function automatic int cycle_after(input int n);
    return (n < FIRST_DECISION) ? 4 : (5 + n - FIRST_DECISION) % 16;
  endfunction

  function automatic bit deciding(input int n);
    return n >= FIRST_DECISION && cycle_after(n) >= 5 && cycle_after(n) <= 14;
  endfunction

  task automatic check_reset(input string where);
    if (pd !== 1'b1) fail(RESET, $sformatf("%s: PD %b, expected 1", where, pd));
    if (sample !== 1'b0) fail(RESET, $sformatf("%s: SAMPLE %b, expected 0", where, sample));
    if (d_p !== '0 || d_n !== '0)
      fail(RESET, $sformatf("%s: D_P %b D_N %b, expected zero", where, d_p, d_n));
    if (drdy !== 1'b0) fail(RESET, $sformatf("%s: DRDY %b, expected 0", where, drdy));
    if (lclk !== 1'b0 || eqr !== 1'b0)
      fail(RESET, $sformatf("%s: LCLK %b EQR %b, expected 0", where, lclk, eqr));
    if (dout !== '0) fail(RESET, $sformatf("%s: DOUT %0d, expected 0", where, dout));
  endtask

  // The RTL has no initial values. With EN low from time 0 its flops are reset 1 ps in; the reset
  // values are checked from 100 ns.
  bit armed = 1'b0;
  initial #100 armed = 1'b1;

  // The plates and the code as they stand before the edge, then the outputs 1 ns after it.
  string where;
  bit ready;

  always @(posedge clk) begin
    if (en) begin
      if (deciding(edges)) begin
        if (cmp_p === 1'bx) fail(CYCLE_MAP, "CMP_P unknown at the end of a decision cycle");
        if (cycle_after(edges) == 14) begin
          expect_p = '0;
          expect_n = '0;
        end else if (cmp_p) expect_p[13 - cycle_after(edges)] = 1'b1;
        else expect_n[13 - cycle_after(edges)] = 1'b1;
      end
      edges++;
      cycle = cycle_after(edges);
    end
    #1;
    if (!en || edges == 0) begin
      if (armed) check_reset("EN low");
    end
    else begin
      where = $sformatf("edge %0d after EN, cycle %0d", edges, cycle);
      ready = edges >= FIRST_DECISION && cycle == 15;
      if (pd !== 1'b0) fail(CYCLE_MAP, $sformatf("%s: PD %b, expected 0", where, pd));
      if (sample !== (cycle <= 4)) fail(CYCLE_MAP, $sformatf("%s: SAMPLE %b", where, sample));
      if (d_p !== expect_p || d_n !== expect_n)
        fail(CYCLE_MAP, $sformatf("%s: D_P %b D_N %b, expected %b %b", where, d_p, d_n, expect_p,
                                  expect_n));
      if (lclk !== 1'b0) fail(CYCLE_MAP, $sformatf("%s: LCLK %b in the high half", where, lclk));
      if (eqr !== deciding(edges))
        fail(CYCLE_MAP, $sformatf("%s: EQR %b in the high half", where, eqr));
      if (drdy !== ready)
        fail(CYCLE_MAP, $sformatf("%s: DRDY %b, expected %b", where, drdy, ready));
      if (ready) begin
        if (!pending) fail(CODE, $sformatf("%s: a code with no sample taken", where));
        else if (dout !== pending_code)
          fail(CODE, $sformatf("%s: DOUT %0d, expected %0d", where, dout, pending_code));
        pending = 1'b0;
        conversions++;
        last_dout = dout;
      end else if (dout !== last_dout)
        fail(CYCLE_MAP, $sformatf("%s: DOUT moved without DRDY", where));
    end
    ->edge_checked;
  end

  always @(negedge clk) begin
    #1;
    if (!en || edges == 0) begin
      if (armed) check_reset("EN low");
    end
    else begin
      if (lclk !== deciding(edges))
        fail(CYCLE_MAP, $sformatf("edge %0d after EN: LCLK %b in the low half of cycle %0d", edges,
                                  lclk, cycle));
      if (eqr !== 1'b0)
        fail(CYCLE_MAP, $sformatf("edge %0d after EN: EQR %b in the low half", edges, eqr));
    end
  end

  // The sample is the input at SAMPLE's fall on a CLK edge. A fall caused by EN is no sample.
  always @(negedge sample) begin
    if (en) begin
      pending = 1'b1;
      pending_code = ideal_code(vd);
    end
  end

  // Every output must be at its reset value at once, before any CLK edge.
  always @(negedge en) begin
    edges = 0;
    cycle = 4;
    expect_p = '0;
    expect_n = '0;
    last_dout = '0;
    pending = 1'b0;
    #0.001;
    check_reset("1 ps after EN fell");
  end

  // CLOCK GATE
  // No register clock edge while EN is low. Every CLK rising edge passes once EN has been high
  // through a low half of CLK, where the gate's latch is open.
  realtime en_rose = 0.0, clk_fell = 0.0;
  always @(posedge en) en_rose = $realtime;
  always @(negedge clk) clk_fell = $realtime;

  always @(posedge dut.gclk)
    if (en !== 1'b1) fail(GATE, "register clock edge with EN low");

  always @(posedge clk) begin
    if (en === 1'b1 && clk_fell > en_rose) begin
      #0.1;
      if (dut.gclk !== 1'b1) fail(GATE, "CLK edge held back with EN high");
    end
  end

  // SEQUENCING
  int wakes = 0;
  int wake_edges;

  task automatic wait_drdy();
    for (int n = 0; n < 40; n++) begin
      @(edge_checked);
      if (drdy === 1'b1) return;
    end
    fail(CYCLE_MAP, "no DRDY within 40 cycles");
  endtask

  // Raise EN, then count the rising edges to the first DRDY.
  task automatic wake_up();
    en = 1'b1;
    wake_edges = 0;
    for (int n = 0; n < FIRST_DRDY + 20; n++) begin
      @(edge_checked);
      wake_edges++;
      if (drdy === 1'b1) break;
    end
    wakes++;
    if (wake_edges != FIRST_DRDY)
      fail(WAKE, $sformatf("wake: first DRDY on edge %0d after EN, expected %0d", wake_edges,
                           FIRST_DRDY));
  endtask

  // Stop 1 ns after the rising edge that starts cycle k of a conversion after the first.
  task automatic wait_cycle(input int k);
    do @(edge_checked); while (!(edges >= FIRST_DRDY && cycle == k));
  endtask

  task automatic convert(input real v);
    dc = v;
    wait_drdy();
  endtask

  int seed = 20261225;

  function automatic real random_input();
    return $dist_uniform(seed, -1250000, 1250000) * 1.0e-6;
  endfunction

  int transitions[22] = '{1, 2, 3, 127, 128, 129, 255, 256, 257, 383, 384, 511, 512, 513, 640, 767,
                        768, 769, 895, 1021, 1022, 1023};
  int dc_conversions, sine_conversions;

  initial begin
    // DC INPUTS
    // Each transition is approached from 1 uV below and above. Inputs beyond full scale clip.
    repeat (3) @(posedge clk);
    #10 wake_up();
    foreach (transitions[i]) begin
      convert((transitions[i] - 512) * LSB - 1.0e-6);
      convert((transitions[i] - 512) * LSB + 1.0e-6);
    end
    foreach (transitions[i]) convert((transitions[i] - 512.5) * LSB);
    convert(0.0);
    convert(1.2);
    convert(-1.2);
    convert(1.25);
    convert(-1.25);
    repeat (200) convert(random_input());
    convert(0.0);
    dc_conversions = conversions;

    // SINE
    // 512 conversions, 251 periods: coherent at 490.2 kHz, -0.5 dBFS.
    sine_amplitude = 1.2 * 10.0 ** (-0.5 / 20.0);
    sine_frequency = 251.0 / 512.0 * 1.0e-3;
    sine_phase = 0.3;
    sine_on = 1'b1;
    repeat (512) wait_drdy();
    sine_on = 1'b0;
    sine_conversions = conversions - dc_conversions;

    // EN DROPPED IN EVERY CYCLE
    // Through the wake and its first conversion, then in both halves of each cycle of a later
    // conversion; EN rises again in either half, and the wake and the next code must be right.
    for (int n = 0; n <= FIRST_DRDY; n++) begin
      dc = random_input();
      repeat (2) @(edge_checked);
      #9 en = 1'b0;
      repeat (2) @(edge_checked);
      #20 en = 1'b1;
      repeat (n) @(edge_checked);
      #9 en = 1'b0;
      repeat (3) @(edge_checked);
      if (n % 2) #40;
      else #9;
      wake_up();
      convert(random_input());
    end
    for (int k = 0; k < 16; k++) begin
      for (int half = 0; half < 2; half++) begin
        convert(random_input());
        wait_cycle(k);
        if (half) @(negedge clk);
        #9 en = 1'b0;
        repeat (3) @(edge_checked);
        if (k % 2) #40;
        else #9;
        wake_up();
        convert(random_input());
      end
    end

    // CLK HELD
    // Held high or low for three extra periods in each cycle of a conversion; the conversion
    // completes with the same edges.
    for (int k = 0; k < 16; k++) begin
      for (int level = 1; level >= 0; level--) begin
        convert(random_input());
        dc = random_input();
        wait_cycle(k);
        if (!level) @(negedge clk);
        #1 stall = 6;
        wait_drdy();
      end
    end
    convert(random_input());

    $display({"WAKE_CYCLES %0d: %0d codes checked (%0d DC, %0d on the sine), %0d wakes, first DRDY",
              " expected on edge %0d after EN"}, WAKE_CYCLES, conversions, dc_conversions,
             sine_conversions, wakes, FIRST_DRDY);
    $display({"failed checks: %0d codes, %0d cycle map, %0d wake length, %0d reset values, %0d",
              " clock gate"}, failed[CODE], failed[CYCLE_MAP], failed[WAKE], failed[RESET],
             failed[GATE]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
