// drift_trk: drift tracking while locked (flaxlock architecture, Logic and Main loop; design review
// R4, R5, W4, W10). vc_monitor reports vctrl outside the drift window (vc_lo below 0.185 V, vc_hi
// above 0.465 V, the window's 10 % and 90 % points); when one of them holds for FILT_WIN windows of
// 40 ns in a row, trk steps one unary cell towards the window's middle (vc_hi: a cell on, raising the
// frequency, so the loop brings vctrl down; vc_lo: a cell off). The cell itself ramps over >= 5 us
// (slew-limited while locked), and nothing more is stepped for HOLD cycles, so one step is judged
// after its ramp has settled. A cell is about a quarter of a band step (19-37 MHz, 25-45 mV of
// vctrl), far less than the window's 0.28 V, so a step from one edge cannot reach the other: no
// ping-pong (R5). With every cell on (or off) and the drift still pushing, exhausted is set as a
// status bit; the loop stays locked until its phase slips and lol re-acquires: never a bare fail on a
// locked loop. Bands never change here (R4). trk is loaded to mid-travel at each acquisition (W4).
module drift_trk #(
  parameter int K        = 3,     // trk cells of the ring (first cut 3; W4 will raise it)
  parameter int FILT_WIN = 8,     // windows in a row (320 ns): the monitor's comparators have no hysteresis
  parameter int HOLD     = 8000   // cycles (20 us) after a step: the cell's ramp (5.9-15.3 us) and the loop's settling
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
  localparam int MID   = K / 2;   // cells on at mid-travel (1 of 3)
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
