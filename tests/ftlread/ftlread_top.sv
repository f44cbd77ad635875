// ftlread_top: the ftlread bench's harness around the product's tracking-loop front logic.
// It holds the product's front logic as flaxlock_ctrl does, the same module (rtl/ftl_front.sv:
// reset release per clock domain, the lock ports' synchronisers, q400's register, the 40 ns tick,
// alias_cnt x3 in their own clocks, gray_sync x2 into clk_ref), and sns_decode. Only the sequencer
// is the harness's own: it copies the DEC phases of rtl/seq.sv for one window pair at m = 1 (align
// on a tick, window 1 of 8 ticks, the assist step of assist_cyc cycles, one tick to settle, align,
// window 2 of 8 ticks, then the candidate scan), started when both synchronised lock ports are
// high (design review R6), as seq leaves MULT. A refusal is not retried with longer windows: the
// ftlread cases must be decisive in one pair. The bench (benches/ftlread.py) drives the clocks and
// latch outputs from its transistor runs and reads the outputs below.
module ftlread_top (
  input  logic        clk_ref,     // 400 MHz reference (the logic's clock)
  input  logic        clk375,      // from the 375 MHz multiplier
  input  logic        clk425,      // from the 425 MHz multiplier
  input  logic        rst_n,       // asynchronous, released before the first clock edge
  input  logic        q375, q400, q425,   // latch outputs
  input  logic        lock375, lock425,   // multiplier lock ports
  input  logic [7:0]  assist_cyc,  // the assist step's length, clk_ref cycles (seq: T_up x ASSIST / 256)
  output logic [3:0]  dph,         // sequencer phase (D_* below)
  output logic        done,        // decode finished (stays high)
  output logic        ok,
  output logic [15:0] f_q,
  output logic [15:0] dstep_q,
  output logic [9:0]  r_best,
  output logic [9:0]  margin,
  output logic [8:0]  n1_375, n1_400, n1_425,
  output logic [8:0]  n2_375, n2_400, n2_425
);
  localparam int CNT_W = 10;   // as flaxlock_ctrl
  localparam logic [3:0] D_IDLE = 4'd0, D_ALIGN = 4'd1, D_W1 = 4'd2, D_STEP = 4'd3,
                         D_SETTLE = 4'd4, D_ALIGN2 = 4'd5, D_W2 = 4'd6, D_SCAN = 4'd7,
                         D_DONE = 4'd8;

  // the product's front logic, as flaxlock_ctrl holds it
  logic rstref_n, lock375_s, lock425_s, tick;
  logic [CNT_W-1:0] c375, c400, c425;
  ftl_front #(.CNT_W(CNT_W)) u_front (
    .clk_ref, .clk375, .clk425, .rst_n, .q375, .q400, .q425, .lock375, .lock425,
    .rstref_n, .lock375_s, .lock425_s, .q400_r(), .tick, .c375, .c400, .c425
  );

  // the DEC phases of seq, one window pair at m = 1
  logic [CNT_W-1:0] s375, s400, s425;
  logic [5:0]       wcnt;
  logic [12:0]      timer;
  logic             dec_start, dec_done;
  always_ff @(posedge clk_ref or negedge rstref_n) begin
    if (!rstref_n) begin
      dph <= D_IDLE; wcnt <= '0; timer <= '0; dec_start <= 1'b0; done <= 1'b0;
      s375 <= '0; s400 <= '0; s425 <= '0;
      n1_375 <= '0; n1_400 <= '0; n1_425 <= '0; n2_375 <= '0; n2_400 <= '0; n2_425 <= '0;
    end else begin
      dec_start <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;
      case (dph)
        D_IDLE:   if (lock375_s && lock425_s) dph <= D_ALIGN;
        D_ALIGN:  if (tick) begin
                    s375 <= c375; s400 <= c400; s425 <= c425; wcnt <= '0; dph <= D_W1;
                  end
        D_W1:     if (tick) begin
                    wcnt <= wcnt + 1'b1;
                    if (wcnt + 1'b1 == 6'd8) begin
                      n1_375 <= 9'(c375 - s375); n1_400 <= 9'(c400 - s400); n1_425 <= 9'(c425 - s425);
                      timer <= 13'(assist_cyc);
                      dph <= D_STEP;
                    end
                  end
        D_STEP:   if (timer <= 13'd1) dph <= D_SETTLE;
        D_SETTLE: if (tick) dph <= D_ALIGN2;
        D_ALIGN2: if (tick) begin
                    s375 <= c375; s400 <= c400; s425 <= c425; wcnt <= '0; dph <= D_W2;
                  end
        D_W2:     if (tick) begin
                    wcnt <= wcnt + 1'b1;
                    if (wcnt + 1'b1 == 6'd8) begin
                      n2_375 <= 9'(c375 - s375); n2_400 <= 9'(c400 - s400); n2_425 <= 9'(c425 - s425);
                      dec_start <= 1'b1;
                      dph <= D_SCAN;
                    end
                  end
        D_SCAN:   if (dec_done) begin done <= 1'b1; dph <= D_DONE; end
        default:  ;
      endcase
    end
  end

  sns_decode u_dec (
    .clk(clk_ref), .rst_n(rstref_n), .start(dec_start), .msh(2'd0), .tsel(1'b0),   // table A: two windows
    .n1_375, .n1_400, .n1_425, .n2_375, .n2_400, .n2_425,
    .done(dec_done), .ok, .f_q, .dstep_q, .r_best, .margin
  );
endmodule
