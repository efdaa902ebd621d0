// -----------------------------------------------------------------------------
// digital_events_tb.sv   reset, DWA, dither and sampler of the d_cosim block
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module digital_events_tb;

  logic       phi2 = 0, clks = 0, phi1e = 0, iso = 1;
  logic [6:0] therm = 7'b0000111;
  logic [7:0] phase = '0;
  wire  [6:0] sel;
  wire  [1:0] dith;
  wire  [7:0] code;
  int         errors = 0;

  digital_events dut (.phi2(phi2), .iso(iso), .therm(therm), .clks(clks), .phi1e(phi1e), .phase(phase),
                      .sel(sel), .dith(dith), .code(code));

  task automatic check_outputs(input logic [6:0] s, input logic [1:0] d, input logic [7:0] c);
    if (sel !== s || dith !== d || code !== c) begin
      $display("ERROR at %0t: sel %b dith %b code %b, expected %b %b %b", $time, sel, dith, code, s, d, c);
      errors++;
    end
  endtask

  // one modulator cycle: phase 1 latches the last sample, CLKS samples the phases, phase 2 clocks the logic
  task automatic cycle(input logic [7:0] next);
    #5 phi1e = 1; #10 phi1e = 0;
    phase = next;
    #5 clks = 1; #5 clks = 0;
    #5 phi2 = 1; #10 phi2 = 0;
    #10;
  endtask

  initial begin
    // held in reset from the first instant
    #1  check_outputs(7'b0000111, 2'd0, 8'h00);
    #20 iso = 0;

    // level 3 each cycle: the pointer steps 0, 3, 6, 2 and SEL rotates left by it; dither counts at each PHI2 rise
    cycle(8'b0000_0011);
    check_outputs(7'b0111000, 2'd1, 8'b0000_0011);
    cycle(8'b0000_1111);
    check_outputs(7'b1000011, 2'd2, 8'b0000_1100);
    cycle(8'b0000_1111);
    check_outputs(7'b0011100, 2'd3, 8'b0000_0000);

    // PD again clears everything at once
    iso = 1; #1;
    check_outputs(7'b0000111, 2'd0, 8'h00);

    if (errors == 0) $display("PASS");
    $finish;
  end

endmodule
