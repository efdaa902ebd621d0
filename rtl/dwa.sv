// -----------------------------------------------------------------------------
// dwa.sv   data-weighted averaging of the DAC1 units
// -----------------------------------------------------------------------------

module dwa (
  input  logic       clk,
  input  logic       pd,
  input  logic [6:0] therm,
  output logic [6:0] sel
);

  logic [2:0] pointer;
  logic [2:0] level;
  logic [6:0] by_one;
  logic [6:0] by_two;
  logic [3:0] sum;

  // thermometer to binary
  // A bubble in the flash code is applied as it stands but counted as its top edge.
  assign level[2] = therm[3];
  assign level[1] = therm[5] | (therm[1] & ~therm[3]);
  assign level[0] = therm[6] | (therm[4] & ~therm[5]) | (therm[2] & ~therm[3]) | (therm[0] & ~therm[1]);

  // rotate left by the pointer, modulo 7
  assign by_one = pointer[0] ? {therm[5:0], therm[6]}    : therm;
  assign by_two = pointer[1] ? {by_one[4:0], by_one[6:5]} : by_one;
  assign sel    = pointer[2] ? {by_two[2:0], by_two[6:3]} : by_two;

  // Advance after the transfer phase ends, so SEL holds still through PHI2.
  assign sum = {1'b0, pointer} + {1'b0, level};

  always_ff @(negedge clk or posedge pd) begin
    if (pd)               pointer <= '0;
    else if (sum >= 4'd7) pointer <= 3'(sum - 4'd7);
    else                  pointer <= sum[2:0];
  end

endmodule
