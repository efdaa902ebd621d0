// -----------------------------------------------------------------------------
// mod_logic.sv   modulator control logic, clocked by PHI2
// -----------------------------------------------------------------------------

module mod_logic (
  input  logic       phi2,
  input  logic       pd,
  input  logic [6:0] therm,
  output logic [6:0] sel,
  output logic [1:0] dith
);

  // dither steps at the rise of PHI2, pointer at its fall
  dither     u_dither  (.clk(phi2),   .pd(pd), .code(dith));
  dwa        u_dwa     (.clk(phi2),   .pd(pd), .therm(therm), .sel(sel));

endmodule
