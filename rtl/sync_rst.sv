// sync_rst: reset synchroniser. Asserts asynchronously with rst_n, releases on the second rising
// edge of clk, so that the latch-clock domains (clk375, clk425) leave reset cleanly whenever their
// multiplier starts. If clk is stopped the domain simply stays where it is.
module sync_rst (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);
  logic meta;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta       <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      meta       <= 1'b1;
      rst_n_sync <= meta;
    end
  end
endmodule
