// lock_det: lock and loss-of-lock detection (flaxlock architecture, Logic; rule C5 of the logic page;
// design review L2, L4).
//  - quiet: q400 (the 400 MHz latch, clocked by lat400 a quarter period after the locked crossing)
//    is constant in lock. quiet_ok rises after quiet_target cycles without a toggle with the
//    detector on: 400 (1 us) after acquisition and on wake unless the model shows fewer safe
//    (>= 200, W11). A ring 5 MHz off toggles q400 every 40 cycles, 3 MHz off every 67: neither
//    passes.
//  - harmonic proof (L4): while the multipliers run, the 375 and 425 MHz aliases' running counts
//    over the proof's windows must stay within HARM_TOL counts of the channel's (E375, E425 counts
//    a 40 ns window, times the windows so far) at every window, for HARM_WIN windows in a row.
//  - lol (L2): while lol_arm, with lol_one (locked) a single q400 toggle is a loss of lock; without
//    it (wake after its mask, DET after its mask) two toggles LOL_WIN cycles or less apart.
module lock_det #(
  parameter int HARM_WIN = 25,   // windows (1 us): the aliases hold for as long as lock needs quiet
  parameter int HARM_TOL = 4,    // counts (L4): a neighbouring harmonic (N +- 1, 400 MHz away) reads
                                 // 25 MHz more or less alias at both 375 and 425 MHz, one count a
                                 // 40 ns window, so its running count leaves the channel's by one
                                 // count a window, 25 over the proof: +-4 fails it within its first 6
                                 // windows (the running count's own +-1 of edge quantisation counted);
                                 // one stray latch edge (a chatter near a crossing: the 375 MHz latch
                                 // steps 11.9 ps a sample at N = 14 on cp_mult's slow clock edges) adds
                                 // one count and no longer restarts the proof
  parameter int LOL_WIN  = 400,  // cycles (1 us): two toggles this close are a lol where one is not enough
                                 // (wake after its mask, DET after its mask); a slip toggles q400 twice a beat
  parameter int CNT_W    = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             det_on,       // detector (pump) enabled
  input  logic             acq,          // multipliers running: harmonic check on
  input  logic             lol_arm,      // lol detection enabled (locked, or wake or DET after the mask)
  input  logic             lol_one,      // locked: one q400 toggle is a lol (L2: q400 keeps >= 30 ps of
                                         // margin in lock, more than the 25 ps p-p ripple row, a trk step's
                                         // 10 ps and 15 sigma of jitter, so any toggle is a slip)
  input  logic             q400,         // registered in clk_ref
  input  logic [9:0]       quiet_target, // cycles
  input  logic             tick,
  input  logic [1:0]       ch,           // N - 12
  input  logic [CNT_W-1:0] c375,
  input  logic [CNT_W-1:0] c425,
  output logic             quiet_ok,
  output logic             harm_ok,
  output logic             lol_evt       // one cycle
);
  import flaxlock_pkg::*;

  logic q400_d;
  logic tog;
  always_comb tog = q400 ^ q400_d;

  // quiet run
  logic [9:0] qcnt;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q400_d <= 1'b0;
      qcnt   <= '0;
    end else begin
      q400_d <= q400;
      if (!det_on || tog) qcnt <= '0;
      else if (qcnt != 10'h3ff) qcnt <= qcnt + 1'b1;
    end
  end
  always_comb quiet_ok = det_on && (qcnt >= quiet_target);

  // harmonic proof
  logic             hrun;
  logic [7:0]       w;
  logic [CNT_W-1:0] s375, s425;
  logic [CNT_W-1:0] d375, d425;
  logic [10:0]      x375, x425;
  logic signed [CNT_W+1:0] e375, e425;
  logic             hfit;
  localparam logic signed [CNT_W+1:0] TOL = (CNT_W+2)'(HARM_TOL);
  always_comb begin
    d375 = c375 - s375;
    d425 = c425 - s425;
    x375 = (11'(w) + 11'd1) * 11'(exp375(ch));
    x425 = (11'(w) + 11'd1) * 11'(exp425(ch));
    e375 = $signed({2'b00, d375}) - $signed({1'b0, x375});
    e425 = $signed({2'b00, d425}) - $signed({1'b0, x425});
    hfit = (e375 >= -TOL) && (e375 <= TOL) && (e425 >= -TOL) && (e425 <= TOL);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hrun    <= 1'b0;
      w       <= '0;
      s375    <= '0;
      s425    <= '0;
      harm_ok <= 1'b0;
    end else if (!det_on || !acq) begin
      hrun    <= 1'b0;
      harm_ok <= 1'b0;
    end else if (tick) begin
      if (!hrun || !hfit || w == 8'(HARM_WIN - 1)) begin
        // (re)start a proof window here
        hrun <= 1'b1;
        w    <= '0;
        s375 <= c375;
        s425 <= c425;
        if (hrun && !hfit) harm_ok <= 1'b0;
        else if (hrun && w == 8'(HARM_WIN - 1)) harm_ok <= 1'b1;
      end else begin
        w <= w + 1'b1;
      end
    end
  end

  // loss of lock. since: cycles since the last toggle while armed (saturating at LOL_WIN); seen: a
  // toggle has come since lol_arm rose. A second toggle with since < LOL_WIN is LOL_WIN cycles or
  // less after the first: a sliding window, so no pair is split across a fixed window's boundary.
  logic [9:0] since;
  logic       seen;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      since   <= '0;
      seen    <= 1'b0;
      lol_evt <= 1'b0;
    end else begin
      lol_evt <= 1'b0;
      if (!lol_arm) begin
        since <= '0;
        seen  <= 1'b0;
      end else if (tog) begin
        if (lol_one || (seen && since < 10'(LOL_WIN))) lol_evt <= 1'b1;
        seen  <= 1'b1;
        since <= '0;
      end else if (since != 10'(LOL_WIN)) begin
        since <= since + 1'b1;
      end
    end
  end
endmodule
