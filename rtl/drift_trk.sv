// drift_trk: drift tracking while locked (flaxlock architecture, Logic and Main loop; design review
// R4, R5, W4, W10). vc_monitor reports vctrl outside the drift window (vc_lo below 0.185 V, vc_hi
// above 0.465 V, the window's 10 % and 90 % points); when one of them holds for FILT_WIN windows of
// 40 ns in a row, trk steps one unary cell towards the window's middle (vc_hi: a cell on, raising the
// frequency, so the loop brings vctrl down; vc_lo: a cell off). The cell itself ramps slowly while
// locked (slew-limited), and nothing more is stepped for HOLD cycles, so one step is judged after its
// ramp has settled. A cell of the twelve-cell ring is 24.3-35.0 MHz at 5.6 GHz and 18.6-23.3 MHz at
// 4.8 GHz (blk_ring, five corners): 20-45 mV of vctrl at the tuning bench's Kv, far less than the
// window's 0.28 V, so a step from one edge cannot reach the other: no ping-pong (R5). With every cell
// on (or off) and the drift still pushing, exhausted is set as a status bit; the loop stays locked
// until its phase slips and lol re-acquires: never a bare fail on a locked loop. Bands never change
// here (R4). trk is loaded to mid-travel at each acquisition (W4).
//
// HOLD. A locked step settles within 1 MHz after up to 27.9 us up (a cell on, ss_hot) and 79.6 us
// down (a cell off, ss_cold) (blk_ring, five corners; the down step's last tenth creeps near 0 V on
// the cell's line, tau 18.4 us at ss). 36000 cycles (90 us) cover the slower with 10 us to spare, in
// which the rest decays to about 0.6 MHz. The hold also sets the fastest drift that trk can follow:
// one cell per HOLD + FILT_WIN x 40 ns (90.3 us). The fastest drift the plan states is design review
// R5's 0 -> 100 -> 0 C ramp over 1 ms, 100 C in 0.5 ms: at ss, 5.6 GHz, +125.4 MHz over 100 C (ring.sp's
// header, W4) is 0.251 MHz/us against the first cells' 25.1 MHz / 90.3 us = 0.278 MHz/us; at ff,
// 4.8 GHz, -72.1 MHz is 0.144 MHz/us against 18.4 MHz / 90.3 us = 0.204 MHz/us. One hold for both
// directions: the up steps settle sooner, but a shorter hold there is not needed for the rate.
module drift_trk #(
  parameter int K        = 12,    // trk cells of the ring (twelve: blocks/ring.sp, W4); flaxlock_ctrl sets it
  parameter int FILT_WIN = 8,     // windows in a row (320 ns): the monitor's comparators have no hysteresis
  parameter int HOLD     = 36000  // cycles (90 us) after a step: the slowest locked step's settling, 79.6 us (above)
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         en,         // locked, not masked (not in standby or wake)
  input  logic         load_mid,   // acquisition: trk to mid-travel, exhausted cleared
  input  logic         tick,
  input  logic         vc_lo,      // synchronised
  input  logic         vc_hi,      // synchronised
  output logic [K-1:0] trk,        // unary: cells 0..cnt-1 on
  output logic         exhausted,
  output logic         step_up,    // one cycle, for the status and the bench
  output logic         step_dn
);
  localparam int CW    = $clog2(K + 1);
  localparam int MID   = K / 2;   // cells on at mid-travel (6 of 12)
  localparam int HW    = $clog2(HOLD + 1);

  logic [CW-1:0] cnt;
  logic [3:0]    hi_run, lo_run;
  logic [HW-1:0] hold;

  always_comb begin
    for (int i = 0; i < K; i++) trk[i] = (CW'(i) < cnt);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt       <= CW'(MID);
      hi_run    <= '0;
      lo_run    <= '0;
      hold      <= '0;
      exhausted <= 1'b0;
      step_up   <= 1'b0;
      step_dn   <= 1'b0;
    end else begin
      step_up <= 1'b0;
      step_dn <= 1'b0;
      if (load_mid) begin
        cnt       <= CW'(MID);
        hi_run    <= '0;
        lo_run    <= '0;
        hold      <= '0;
        exhausted <= 1'b0;
      end else if (!en) begin
        hi_run <= '0;
        lo_run <= '0;
      end else if (hold != '0) begin
        hold   <= hold - 1'b1;
        hi_run <= '0;
        lo_run <= '0;
      end else if (tick) begin
        hi_run <= vc_hi ? hi_run + 1'b1 : '0;
        lo_run <= vc_lo ? lo_run + 1'b1 : '0;
        if (vc_hi && hi_run == 4'(FILT_WIN - 1)) begin
          hi_run <= '0;
          if (cnt != CW'(K)) begin
            cnt     <= cnt + 1'b1;
            hold    <= HW'(HOLD);
            step_up <= 1'b1;
          end else begin
            exhausted <= 1'b1;
          end
        end else if (vc_lo && lo_run == 4'(FILT_WIN - 1)) begin
          lo_run <= '0;
          if (cnt != '0) begin
            cnt     <= cnt - 1'b1;
            hold    <= HW'(HOLD);
            step_dn <= 1'b1;
          end else begin
            exhausted <= 1'b1;
          end
        end
      end
    end
  end
endmodule
