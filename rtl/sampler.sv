// -----------------------------------------------------------------------------
// sampler.sv   VCO phase sampler and first difference
// -----------------------------------------------------------------------------

module sampler (
  input  logic       clks,
  input  logic       phi1e,
  input  logic       pd,
  input  logic [7:0] phase,
  output logic [7:0] code
);

  logic [7:0] now;
  logic [7:0] last;

  // phases now, at the start of phase 2
  always_ff @(posedge clks or posedge pd) begin
    if (pd) now <= '0;
    else    now <= phase;
  end

  // phases one cycle ago, latched while PHI1E is high
  always_latch begin
    if (pd)         last = '0;
    else if (phi1e) last = now;
  end

  assign code = now ^ last;

endmodule
