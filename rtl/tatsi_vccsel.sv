// tatsi_vccsel: the VCC select, from the adaptor's thermometer code once a pulse.
//
// code = ones of therm[7:1], taken on each rising EOP.
// vsel rises at once: to 7 where code >= vsel + 3 (at VSEL v the code cannot read above about
// v + 3, so such a code is the compliance limit, not the load: F10), else to code; it falls one
// step after four pulses in a row with code < vsel; a pulse with code >= vsel breaks the run.
// Reset sets vsel = 7 (most compliance first).
//
// EOP and therm come from transistor logic on the same CLK (5 MHz, 200 ns), launched 0.3-0.9 ns
// after a rising edge. Every register here takes them at the falling edge, 100 ns from either
// of their edges, so hold holds against tatsi_phase's clock-to-EOP delay whatever the clock
// tree adds (F11). EOP is one period high; its rise is taken once (eop high, eop_q low).
module tatsi_vccsel (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       eop,
    input  logic [7:1] therm,
    output logic [2:0] code,
    output logic [2:0] vsel
);

  // reset: asserted at once by rst_n, released at a rising edge after two flops, half a
  // period before the registers' next edge (recovery and removal about 100 ns each)
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire rst_q_n = rsync[1];

  // ones of the thermometer code (any pattern counts, a bubble too)
  logic [2:0] ones;
  always_comb begin
    ones = 3'd0;
    for (int k = 1; k <= 7; k++) ones = ones + {2'b00, therm[k]};
  end

  logic       eop_q;   // eop at the previous falling edge; 1 in reset, so an EOP high as
                       // reset ends (its pulse began before) is not taken
  logic [1:0] below;   // pulses in a row with code < vsel, 0..3
  wire        take = eop & ~eop_q;
  wire [3:0]  vsel_p3 = {1'b0, vsel} + 4'd3;

  always_ff @(negedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      eop_q <= 1'b1;
      code  <= 3'd0;
      vsel  <= 3'd7;
      below <= 2'd0;
    end else begin
      eop_q <= eop;
      if (take) begin
        code <= ones;
        if ({1'b0, ones} >= vsel_p3) begin   // compliance limit: all the way up (F10)
          vsel  <= 3'd7;
          below <= 2'd0;
        end else if (ones > vsel) begin      // load up: rise to the code
          vsel  <= ones;
          below <= 2'd0;
        end else if (ones == vsel) begin     // at vsel: the run of lows ends
          below <= 2'd0;
        end else if (below == 2'd3) begin    // fourth low in a row: one step down
          vsel  <= vsel - 3'd1;
          below <= 2'd0;
        end else begin
          below <= below + 2'd1;
        end
      end
    end

endmodule
