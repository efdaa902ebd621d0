// -----------------------------------------------------------------------------
// dither.sv   two-bit flash threshold dither counter
// -----------------------------------------------------------------------------

module dither (
  input  logic       clk,
  input  logic       pd,
  output logic [1:0] code
);

  always_ff @(posedge clk or posedge pd) begin
    if (pd) code <= '0;
    else    code <= code + 2'd1;
  end

endmodule
