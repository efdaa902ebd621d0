// -----------------------------------------------------------------------------
// digital_events.sv   modulator logic and sampler for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module digital_events (
  input  wire       phi2,
  input  wire       iso,
  input  wire [6:0] therm,
  input  wire       clks,
  input  wire       phi1e,
  input  wire [7:0] phase,
  output wire [6:0] sel,
  output wire [1:0] dith,
  output wire [7:0] code
);

  wire       reset;
  wire [6:0] sel_now;
  wire [1:0] dith_now;
  wire [7:0] code_now;

  // ISO is high from the first instant of a run, and an asynchronous reset sees no rising edge in a level that
  // never moved, so the state would stay unknown. The reset therefore follows ISO one picosecond late.
  assign #0.001 reset = iso;

  mod_logic u_logic   (.phi2(phi2), .pd(reset), .therm(therm), .sel(sel_now), .dith(dith_now));
  sampler   u_sampler (.clks(clks), .phi1e(phi1e), .pd(reset), .phase(phase), .code(code_now));

  // Outputs change 0.3 ns after their cause, about a flop's clock-to-output delay in the kit's cells. Every bit
  // of a word moves at the same instant, so the analog side sees one edge a word.
  assign #0.3 sel  = sel_now;
  assign #0.3 dith = dith_now;
  assign #0.3 code = code_now;

endmodule
