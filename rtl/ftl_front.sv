// ftl_front: the tracking loop's front logic, as flaxlock_ctrl and the ftlread bench's harness both
// use it (one copy of the wiring, so the bench reads with the product's counters): reset release in
// each clock domain, the multipliers' lock ports synchronised into clk_ref, q400's input register,
// the 40 ns window tick, the three alias counters in their own latch clocks and their counts in
// clk_ref (gray_sync for clk375 and clk425; q400's counter is in clk_ref already).
module ftl_front #(
  parameter int CNT_W = 10   // alias counters (see alias_cnt)
) (
  input  logic             clk_ref,    // 400 MHz reference
  input  logic             clk375,     // cp_mult x15
  input  logic             clk425,     // cp_mult x17
  input  logic             rst_n,      // asynchronous, active low
  input  logic             q375,       // sa_latch at clk375
  input  logic             q400,       // sa_latch at lat400 (clk_ref domain)
  input  logic             q425,       // sa_latch at clk425
  input  logic             lock375,    // cp_mult x15 lock (asynchronous)
  input  logic             lock425,    // cp_mult x17 lock (asynchronous)
  output logic             rstref_n,   // rst_n released on clk_ref
  output logic             lock375_s,  // lock ports in clk_ref
  output logic             lock425_s,
  output logic             q400_r,     // q400 registered in clk_ref
  output logic             tick,       // one clk_ref cycle in 16: the 40 ns window grid
  output logic [CNT_W-1:0] c375,       // alias counts in clk_ref, binary
  output logic [CNT_W-1:0] c400,
  output logic [CNT_W-1:0] c425
);
  logic rst375_n, rst425_n;   // rst_n released on each counter's own clock
  sync_rst u_rstref (.clk(clk_ref), .rst_n, .rst_n_sync(rstref_n));
  sync_rst u_rst375 (.clk(clk375),  .rst_n, .rst_n_sync(rst375_n));
  sync_rst u_rst425 (.clk(clk425),  .rst_n, .rst_n_sync(rst425_n));

  sync_2ff u_sync_lock375 (.clk(clk_ref), .rst_n(rstref_n), .d(lock375), .q(lock375_s));
  sync_2ff u_sync_lock425 (.clk(clk_ref), .rst_n(rstref_n), .d(lock425), .q(lock425_s));

  // q400 arrives shortly after lat400, itself 25 ps after the ref edge: one register in clk_ref
  always_ff @(posedge clk_ref or negedge rstref_n) begin
    if (!rstref_n) q400_r <= 1'b0;
    else           q400_r <= q400;
  end

  // 40 ns window tick
  logic [3:0] ph16;
  always_ff @(posedge clk_ref or negedge rstref_n) begin
    if (!rstref_n) ph16 <= '0;
    else           ph16 <= ph16 + 1'b1;
  end
  always_comb tick = (ph16 == 4'd15);

  // alias counters
  logic [CNT_W-1:0] g375, g425, g400;
  alias_cnt #(.CNT_W(CNT_W)) u_cnt375 (.clk(clk375),  .rst_n(rst375_n), .q(q375),   .gray(g375));
  alias_cnt #(.CNT_W(CNT_W)) u_cnt425 (.clk(clk425),  .rst_n(rst425_n), .q(q425),   .gray(g425));
  alias_cnt #(.CNT_W(CNT_W)) u_cnt400 (.clk(clk_ref), .rst_n(rstref_n), .q(q400_r), .gray(g400));
  gray_sync #(.CNT_W(CNT_W)) u_gs375 (.clk(clk_ref), .rst_n(rstref_n), .gray_in(g375), .bin_out(c375));
  gray_sync #(.CNT_W(CNT_W)) u_gs425 (.clk(clk_ref), .rst_n(rstref_n), .gray_in(g425), .bin_out(c425));
  // q400's counter is already in clk_ref: Gray back to binary, no crossing
  always_comb begin
    c400[CNT_W-1] = g400[CNT_W-1];
    for (int i = CNT_W - 2; i >= 0; i--) c400[i] = c400[i + 1] ^ g400[i];
  end
endmodule
