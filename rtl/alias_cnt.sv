// alias_cnt: continuous alias counter of one latch, in that latch's clock domain.
// q is the sa_latch output sampled by this clock; each rising edge of q is one alias cycle, so over
// a window of T the count is a(f, fs) x T within one count (320 ns: one count = 3.125 MHz). The
// counter never stops or clears while its clock runs: windows are differences of snapshots taken
// in clk_ref at 40 ns ticks (flaxlock architecture, Logic), and the FLL integrates across them.
// The count leaves as Gray code from a register, so that gray_sync can cross it into clk_ref.
module alias_cnt #(
  parameter int CNT_W = 10   // 1280 ns x 212.5 MHz = 272 counts at most a window: 10 bits wrap safely
) (
  input  logic             clk,     // the latch's clock (clk375, clk425, or clk_ref for q400)
  input  logic             rst_n,   // synchronised to clk
  input  logic             q,       // latch output, launched by this clock
  output logic [CNT_W-1:0] gray     // count, Gray-coded, registered
);
  logic             q_d;
  logic [CNT_W-1:0] cnt;
  logic [CNT_W-1:0] cnt_nx;

  always_comb cnt_nx = cnt + {{(CNT_W-1){1'b0}}, (q & ~q_d)};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q_d  <= 1'b0;
      cnt  <= '0;
      gray <= '0;
    end else begin
      q_d  <= q;
      cnt  <= cnt_nx;
      gray <= cnt_nx ^ (cnt_nx >> 1);
    end
  end
endmodule
