// lock_det: lock and loss-of-lock detection (flaxlock architecture, Logic; rule C5 of the logic page).
//  - quiet: q400 (the 400 MHz latch, clocked by lat400 a quarter period after the locked crossing)
//    is constant in lock. quiet_ok rises after quiet_target cycles without a toggle with the
//    detector on: 400 (1 us) after acquisition and on wake unless the model shows fewer safe
//    (>= 200, W11). A ring 5 MHz off toggles q400 every 40 cycles, 3 MHz off every 67: neither
//    passes.
//  - harmonic proof: while the multipliers run, the 375 and 425 MHz aliases must read the channel's
//    (E375, E425 counts a 40 ns window) within one count over HARM_WIN windows: a neighbouring
//    harmonic is 400 MHz away and reads 16 counts a window off.
//  - lol: LOL_TOG or more q400 toggles inside one LOL_WIN-cycle window, while lol_arm.
module lock_det #(
  parameter int HARM_WIN = 25,   // windows (1 us): the aliases hold for as long as lock needs quiet
  parameter int LOL_WIN  = 400,  // cycles (1 us) a lol window
  parameter int LOL_TOG  = 2,    // toggles in a window for lol: a slip toggles q400 twice a beat
  parameter int CNT_W    = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             det_on,       // detector (pump) enabled
  input  logic             acq,          // multipliers running: harmonic check on
  input  logic             lol_arm,      // lol detection enabled (locked, or wake after the mask)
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
  always_comb begin
    d375 = c375 - s375;
    d425 = c425 - s425;
    x375 = (11'(w) + 11'd1) * 11'(exp375(ch));
    x425 = (11'(w) + 11'd1) * 11'(exp425(ch));
    e375 = $signed({2'b00, d375}) - $signed({1'b0, x375});
    e425 = $signed({2'b00, d425}) - $signed({1'b0, x425});
    hfit = (e375 >= -12'sd1) && (e375 <= 12'sd1) && (e425 >= -12'sd1) && (e425 <= 12'sd1);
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

  // loss of lock
  logic [8:0] lw;
  logic [1:0] ltog;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lw      <= '0;
      ltog    <= '0;
      lol_evt <= 1'b0;
    end else begin
      lol_evt <= 1'b0;
      if (!lol_arm) begin
        lw   <= '0;
        ltog <= '0;
      end else begin
        if (lw == 9'(LOL_WIN - 1)) begin
          lw   <= '0;
          ltog <= '0;
        end else begin
          lw <= lw + 1'b1;
          if (tog) begin
            if (ltog != 2'd3) ltog <= ltog + 1'b1;
            if (32'(ltog) + 1 == LOL_TOG) lol_evt <= 1'b1;
          end
        end
      end
    end
  end
endmodule
