// div_u: sequential unsigned divider, one quotient bit a clk_ref cycle (restoring). Used by band_set
// (the secant's band step) and fll (the assist pulse for a frequency error). A few tens of cycles
// against decode windows of 320 ns: no need for a faster one. den = 0 gives an all-ones quotient.
module div_u #(
  parameter int NW = 22,   // numerator and quotient width
  parameter int DW = 17    // denominator width
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [NW-1:0] num,
  input  logic [DW-1:0] den,
  output logic          done,   // one cycle, quo valid until the next start
  output logic [NW-1:0] quo
);
  localparam int CW = $clog2(NW + 1);
  logic [DW-1:0] rem;     // always below d
  logic [NW-1:0] nsh;
  logic [DW-1:0] d;
  logic [CW-1:0] cnt;
  logic          busy;
  logic [DW:0]   trial;

  always_comb trial = {rem, nsh[NW-1]} - {1'b0, d};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rem  <= '0;
      nsh  <= '0;
      d    <= '0;
      cnt  <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      quo  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem  <= '0;
        nsh  <= num;
        d    <= den;
        cnt  <= CW'(NW);
        busy <= 1'b1;
      end else if (busy) begin
        nsh <= nsh << 1;
        if (!trial[DW]) begin
          rem <= trial[DW-1:0];
          quo <= {quo[NW-2:0], 1'b1};
        end else begin
          rem <= {rem[DW-2:0], nsh[NW-1]};   // {rem, bit} < d here
          quo <= {quo[NW-2:0], 1'b0};
        end
        cnt <= cnt - 1'b1;
        if (cnt == CW'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end
endmodule
