// gray_sync: Gray-code counter crossing into clk_ref. The source counter moves by at most one step
// per source clock and leaves a register as Gray code, so each bit of the bus is a level of which at
// most one changes at a time; two flops per bit then give a value that is either the old or the new
// count, never a mix. Converted back to binary on this side. If the source clock stops (multiplier
// off) the value simply freezes: nothing here waits for the other domain.
module gray_sync #(
  parameter int CNT_W = 10   // as alias_cnt
) (
  input  logic             clk,     // clk_ref
  input  logic             rst_n,
  input  logic [CNT_W-1:0] gray_in, // from alias_cnt in the source domain
  output logic [CNT_W-1:0] bin_out  // synchronised count, binary
);
  logic [CNT_W-1:0] meta;
  logic [CNT_W-1:0] gsync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta  <= '0;
      gsync <= '0;
    end else begin
      meta  <= gray_in;
      gsync <= meta;
    end
  end

  always_comb begin
    bin_out[CNT_W-1] = gsync[CNT_W-1];
    for (int i = CNT_W - 2; i >= 0; i--) bin_out[i] = bin_out[i + 1] ^ gsync[i];
  end
endmodule
