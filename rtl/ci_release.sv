// -----------------------------------------------------------------------------
// ci_release.sv   integrator reset for two cycles after wake
// -----------------------------------------------------------------------------

module ci_release (
  input  logic       clk,
  input  logic       pd,
  input  logic [1:0] dither_code,
  output logic       ci_reset
);

  logic released;

  // The dither counter restarts from 0 under PD, so its bit 1 first rises in the second cycle after wake.
  always_ff @(negedge clk or posedge pd) begin
    if (pd) released <= 1'b0;
    else    released <= released | dither_code[1];
  end

  assign ci_reset = ~released;

endmodule
