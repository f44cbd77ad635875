// sync_2ff: two-flop synchroniser of one asynchronous level into clk (lock375, lock425, vc_lo,
// vc_hi into clk_ref). Levels only: a pulse shorter than two clk periods may be lost.
module sync_2ff #(
  parameter logic RESET_VAL = 1'b0   // value while in reset: the level's inactive sense
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic meta;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RESET_VAL;
      q    <= RESET_VAL;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
