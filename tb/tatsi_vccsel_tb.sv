// Self-checking bench of tatsi_vccsel against a behavioural model of the VCC select rule.
// CLK 5 MHz; EOP and therm change a few ns after a rising edge, as tatsi_phase and the
// comparators' latches drive them; therm settles at the strobe, long before EOP.
// Prints failures = N (mismatches of code or vsel against the model, and of the model against
// the literal values of the directed sequences) and unknown_outputs = N (x or z on code or
// vsel: at a reset before any clock edge, after its release, after the first EOP, and at every
// falling edge after the first reset).
`timescale 1ns / 1ps
module tatsi_vccsel_tb;

  localparam int SEED = 20261223;   // fixed seed of the random sequence
  localparam int NRAND = 6000;      // random pulses
  localparam real PERIOD = 200.0;
  localparam real SETTLE = 10.0;    // outputs are read this long after the edge that moves them
                                    // (the routed netlist's cells have unit delays)

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       eop = 1'b0;
  logic [7:1] therm = 7'b0;
  wire  [2:0] code, vsel;

  tatsi_vccsel dut (.clk, .rst_n, .eop, .therm, .code, .vsel);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int unknown = 0;
  int pulses = 0;
  int resets = 0;
  int seed = SEED;
  bit armed = 0;    // set at the first reset: from then on outputs are never x or z
  real launch = 2.0; // clock-to-EOP of the phase logic, ns

  // behavioural model: the rule as the architecture states it, pulse by pulse
  int m_code, m_vsel, m_lows;

  function automatic int ones(input logic [7:1] t);
    int n = 0;
    for (int k = 1; k <= 7; k++) if (t[k] === 1'b1) n++;
    return n;
  endfunction

  task automatic model_reset();
    m_code = 0;
    m_vsel = 7;
    m_lows = 0;
  endtask

  task automatic model_pulse(input logic [7:1] t);
    int c;
    c = ones(t);
    m_code = c;
    if (c < m_vsel) begin
      m_lows = m_lows + 1;
      if (m_lows == 4) begin
        m_vsel = m_vsel - 1;
        m_lows = 0;
      end
    end else begin
      m_lows = 0;
      if (c - m_vsel >= 3) m_vsel = 7;      // F10: the code is the compliance limit
      else if (c > m_vsel) m_vsel = c;
    end
  endtask

  // checks; x or z on any bit makes the XOR reduction x ($isunknown of a concatenation
  // reads 1 on known values in Icarus 13)
  function automatic bit unknown_out();
    return (^{code, vsel}) === 1'bx;
  endfunction

  task automatic check(input string where);
    if (unknown_out()) begin
      unknown++;
      if (unknown <= 20) $display("unknown at %t (%s): code %b vsel %b", $time, where, code, vsel);
    end
    if (code !== m_code[2:0] || vsel !== m_vsel[2:0]) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %t (%s): code %b vsel %b, model %0d %0d", $time, where, code,
                 vsel, m_code, m_vsel);
    end
  endtask

  // a directed step's literal answer, checked against the model and the block
  task automatic expect_vsel(input int v, input string where);
    if (m_vsel != v) begin
      failures++;
      $display("model at %t (%s): vsel %0d, expected %0d", $time, where, m_vsel, v);
    end
    if (vsel !== v[2:0]) begin
      failures++;
      if (failures <= 20) $display("block at %t (%s): vsel %b, expected %0d", $time, where, vsel, v);
    end
  endtask

  always @(negedge clk)
    if (armed) begin
      #(SETTLE);
      if (unknown_out()) begin
        unknown++;
        if (unknown <= 20) $display("unknown at %t: code %b vsel %b", $time, code, vsel);
      end
    end

  // stimulus
  function automatic logic [7:1] thermometer(input int c);
    return 7'((8'd1 << c) - 8'd1);
  endfunction

  // c ones at random places: a code with bubbles counts its ones
  function automatic logic [7:1] scattered(input int c);
    logic [7:1] t = 7'b0;
    int n = 0;
    while (n < c) begin
      int k = 1 + ($unsigned($random(seed)) % 7);
      if (t[k] == 1'b0) begin
        t[k] = 1'b1;
        n++;
      end
    end
    return t;
  endfunction

  // one pulse: therm set at the strobe, EOP `width` periods high after `gap` periods;
  // outputs checked before EOP, at the falling edge that takes it, and after it
  task automatic pulse(input logic [7:1] t, input int width = 1, input int gap = 3);
    @(posedge clk) #(launch) therm = t;
    repeat (gap) @(posedge clk);
    #(launch) check("before EOP");
    eop = 1'b1;
    model_pulse(t);
    pulses++;
    @(negedge clk) #(SETTLE) check("EOP taken");
    repeat (width) @(posedge clk);
    #(launch) eop = 1'b0;
    @(negedge clk) #(SETTLE) check("after EOP");
    // between pulses therm holds the last decision; here it is anything until the next strobe
    @(posedge clk) #(launch) therm = 7'($random(seed));
    @(negedge clk) #(SETTLE) check("therm moved");
  endtask

  task automatic pulses_of(input int c, input int n);
    repeat (n) pulse(thermometer(c));
  endtask

  // reset: low `hold` periods from `at` ns after a rising edge; outputs must go at once
  task automatic reset_for(input int hold, input real at = 30.0);
    @(posedge clk) #(at) rst_n = 1'b0;
    model_reset();
    resets++;
    #(SETTLE) check("reset, at once");
    armed = 1;
    repeat (hold) @(posedge clk);
    #(at) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #(launch) check("after reset");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);
    // outputs are unknown until the first reset; inputs are defined
    repeat (2) @(posedge clk);
    reset_for(2);

    // directed: first EOP after reset, then the fall after four pulses below
    pulse(thermometer(7));
    expect_vsel(7, "code 7 at vsel 7");
    pulses_of(2, 3);
    expect_vsel(7, "three lows");
    pulses_of(2, 1);
    expect_vsel(6, "fourth low");
    pulses_of(2, 3);
    expect_vsel(6, "three lows after a fall");
    pulses_of(2, 1);
    expect_vsel(5, "four lows after a fall");

    // a pulse at vsel breaks the run
    pulses_of(2, 3);
    pulses_of(5, 1);
    pulses_of(2, 3);
    expect_vsel(5, "three lows, one at vsel, three lows");
    pulses_of(2, 1);
    expect_vsel(4, "fourth low in a row");

    // a fifth pulse above vsel interrupts: three lows, one rise, three lows: no fall
    pulses_of(1, 3);
    pulses_of(5, 1);
    expect_vsel(5, "rise by one");
    pulses_of(1, 3);
    expect_vsel(5, "the rise restarted the run");
    pulses_of(1, 1);
    expect_vsel(4, "fall after the restarted run");

    // down to 0, then the jump to 7 at code = vsel + 3
    repeat (4) pulses_of(0, 4);
    expect_vsel(0, "down to 0");
    pulses_of(2, 1);
    expect_vsel(2, "code vsel + 2 rises to the code");
    repeat (2) pulses_of(0, 4);
    expect_vsel(0, "down to 0 again");
    pulses_of(3, 1);
    expect_vsel(7, "code vsel + 3 jumps to 7");
    repeat (6) pulses_of(0, 4);
    expect_vsel(1, "down to 1");
    pulses_of(4, 1);
    expect_vsel(7, "code 4 at vsel 1 jumps to 7");
    repeat (4) pulses_of(0, 4);
    expect_vsel(3, "down to 3");
    pulses_of(6, 1);
    expect_vsel(7, "code 6 at vsel 3 jumps to 7");
    repeat (3) pulses_of(1, 4);
    expect_vsel(4, "down to 4");
    pulses_of(6, 1);
    expect_vsel(6, "code 6 at vsel 4 rises to 6");

    // a code with bubbles counts its ones
    pulse(7'b1101111);
    expect_vsel(6, "bubbled code 6 at vsel 6");
    if (code !== 3'd6) begin
      failures++;
      $display("bubbled 1101111: code %b, expected 6", code);
    end

    // EOP three periods high counts once
    repeat (3) pulse(thermometer(2), 3);
    expect_vsel(6, "three long EOPs");
    pulse(thermometer(2), 3);
    expect_vsel(5, "fourth long EOP");

    // reset in the middle of a run of lows: vsel 7 at once, the run restarts
    pulses_of(1, 2);
    reset_for(1, 150.0);
    expect_vsel(7, "reset during a run");
    pulses_of(1, 3);
    expect_vsel(7, "three lows after a reset");
    pulses_of(1, 1);
    expect_vsel(6, "fourth low after a reset");

    // reset while EOP is high, EOP still high when it ends: that pulse is not taken
    pulses_of(0, 2);
    @(posedge clk) #(launch) eop = 1'b1;
    @(negedge clk) #(SETTLE);
    model_pulse(therm);   // taken at this falling edge, before the reset
    pulses++;
    check("EOP before a reset");
    #20 rst_n = 1'b0;
    model_reset();
    resets++;
    #(SETTLE) check("reset during EOP");
    repeat (2) @(posedge clk);
    #30 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #(launch) eop = 1'b0;
    @(negedge clk) #(SETTLE) check("EOP across the reset's end");
    expect_vsel(7, "EOP across the reset's end");

    // seeded random: codes near vsel, bubbles, long EOPs, launch delays, resets
    for (int i = 0; i < NRAND; i++) begin
      int r, c, w, g;
      r = $unsigned($random(seed)) % 100;
      if (r < 60) c = m_vsel - 2 + ($unsigned($random(seed)) % 4);   // vsel-2 .. vsel+1
      else if (r < 75) c = m_vsel + 2 + ($unsigned($random(seed)) % 2);
      else c = $unsigned($random(seed)) % 8;
      if (c < 0) c = 0;
      if (c > 7) c = 7;
      w = (($unsigned($random(seed)) % 8) == 0) ? 2 + ($unsigned($random(seed)) % 2) : 1;
      g = 1 + ($unsigned($random(seed)) % 5);
      launch = 0.5 + ($unsigned($random(seed)) % 90);
      if (($unsigned($random(seed)) % 4) == 0) pulse(scattered(c), w, g);
      else pulse(thermometer(c), w, g);
      if (($unsigned($random(seed)) % 100) == 0)
        reset_for(1 + ($unsigned($random(seed)) % 3), 1.0 + ($unsigned($random(seed)) % 190));
    end

    $display("logic: %0d pulses, %0d resets, seed %0d", pulses, resets, SEED);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $display("logic bench done");
    $finish;
  end

  // a stuck bench ends here, by simulated time
  initial begin
    #(PERIOD * 200000);
    $display("logic bench: simulated time limit reached");
    $fatal(1);
  end

endmodule
