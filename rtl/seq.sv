// seq: start-up sequencer, acquisition, standby and wake of flaxlock_ctrl (flaxlock architecture,
// Logic; design review R6, R7, C1, W9, W10; rules C1 and C5 of the logic page). States and timing are
// in docs/logic.md ("flaxlock_ctrl as built"). In short:
//   OFF -> BIAS (cgm_bias, ldo: T_BIAS) -> MULT (ring, buffer, pulser and both cp_mult on; trk to
//   mid-travel in fast mode; vctrl centred meanwhile by the assist: down to vc_lo, up to vc_hi
//   counting T_up, down for T_up/2 + BACK_EXTRA; leaves only when the centring is done AND both multipliers
//   report lock, R6) -> DEC (two windows of 8 x 40 ns x m across an assist step of assist_cyc
//   cycles up, assist_cyc = T_up x assist_k / 256 from the last centring (below), stepped back
//   down while sns_decode scans; if that read is refused (or, in an acquisition, lies outside the
//   ring's plausibility window F_LO_Q..F_HI_Q), a third window after a step down of
//   STEP3_MUL x assist_cyc cycles, decoded against window 1 on table B and stepped back up while
//   it scans; m = 1, 2, 4 while both reads are refused)
//   -> BAND (band_set: probe, secant; a new band settles BAND_SETTLE cycles in fast mode, then
//   DEC again) -> FLL (to |df| < 3.1 MHz) -> DET (detector on, boost for BOOST_CYC, trk_fast low;
//   lock when q400 has been quiet QUIET_ACQ cycles and the 375/425 aliases prove the harmonic)
//   -> LOCKED (multipliers off; drift_trk on; one q400 toggle is a lol -> re-acquire from MULT, L2).
//   STBY from LOCKED on request: ring, buffer, pulser, pump, multipliers off; bias and ldo on; b,
//   trk held, vctrl held by the pump's high impedance; drift and lol masked. WAKE: ring, pulser
//   and pump on (on a clk_ref edge), boost, lol masked WAKE_MASK cycles; lock after quiet_wake quiet
//   cycles with the harmonic proof from before standby; lol (two q400 toggles within 1 us) after the
//   mask -> re-acquire.
//   A channel write re-acquires (from BIAS if the bias is off, else from MULT); a request outside
//   12-14 only raises fail. fail (FAIL state) holds the loop where it is with the FTL stopped.
module seq
  import flaxlock_pkg::*;
#(
  parameter int CNT_W       = 10,
  parameter int T_BIAS      = 200,   // cycles: 0.5 us: vref within 1 % in 0.20-0.43 us (blk_cgm_bias) and each multiplier's VCO bias filter
                                     // precharged within 2 mV 116-289 ns after the bias's en, ib settled in 13-38 ns (blk_cp_vco_bias, L1)
  parameter int T_MULT_MAX  = 6400,  // cycles: 16 us for both cp_mult locks (budget 4 us) before fail
  parameter int T_CENT_MAX  = 4095,  // cycles: 10 us for one centring ramp (0.7 V at 2 uA into 26 pF is 9 us)
  parameter int BAND_SETTLE = 80,    // cycles: 0.2 us, trk/band settling in fast mode (W10)
  parameter int BOOST_CYC   = 120,   // cycles: 0.3 us of 2 tau_p after the FTL handover and wake (R8)
  parameter int QUIET_ACQ   = 400,   // cycles: 1 us of quiet q400 for lock (C5)
  parameter int DET_LOL_MASK= 800,   // cycles: 2 us for the detector to pull in before lol counts
  parameter int DET_MAX     = 8000,  // cycles: 20 us in DET without lock -> re-acquire
  parameter int WAKE_MASK   = 800,   // cycles: 2 us of lol masking after wake (R7)
  parameter int D_MIN       = 24,    // cycles: 60 ns, a vc_monitor period (40 ns) + 2 sync flops + R1 C2 settling:
                                     // a vc_lo sooner than this in C_DN was not made by the down ramp
  parameter int PRE_EXTRA   = 160,   // cycles: 400 ns up past vth_lo being seen clear. C1 must rise (I_up + I_dn) x
                                     // R1 x C1 / (C1 + C2) past the crossing, so that the down ramp, not the current's
                                     // reversal, crosses vth_lo: less than 2 R1 (C1 + C2) of up current, 321 ns at
                                     // ss (loop_filter: 5 kohm x 1.2, (21 + 1.3) pF x 1.2); and the down ramp's
                                     // crossing must be seen D_MIN (60 ns) or more into C_DN: 381 ns, less the two
                                     // sightings' latency (7.5 ns or more each): 400 ns leaves 34 ns or more
  parameter int BACK_EXTRA  = 8,     // cycles added to C_BACK's T_up/2 (20 ns): the down ramp starts 7.5 ns
                                     // after the ref25 edge that saw vc_hi, and T_up starts 40 ns after the edge
                                     // that saw vc_lo (32.5 ns into the up ramp), so with the monitor's lags L_lo,
                                     // L_hi (0-40 ns each) T_up/2 leaves C1 (20 ns + (L_hi - L_lo)/2) x I/C above
                                     // the middle; 20 ns of down current more leave +-20 ns x I/C
                                     // (failure note 130)
  parameter int MAX_RETRY   = 2,     // re-acquisitions after a failed handover before fail
  parameter int STEP3_MUL   = 4,     // the third window's step down, in assist steps (a power of 2): 4 x 13.5-28.9 MHz = 54-116 MHz,
                                     // inside sns_decode's table-B range (43.75-125 MHz); 42 MHz or more parts
                                     // 2650 from 9037.5 MHz, whose aliases lie 12.5 MHz apart with the same slopes
                                     // at all three clocks, by folds that only one of them crosses (failure note 150)
  // BAND0: the band that each acquisition's first decode reads, by channel (loaded into b by acquire;
  // not by the measure command, which reads the band b holds). The middle of the five corners'
  // bands for the channel (tuning: 9/14/18 at tt, 17/22/26 at ss_hot and ss_cold, 3/8/12 at ff_hot,
  // 3/8/13 at ff_cold), so that the first decode is at most 7 bands from the channel's band at any
  // corner and from any code b held: band_set's first step by the nominal 72 MHz band step then
  // lands within a band or two. From the top codes (b = 26-31 at tt, bands up to ~120 MHz apart)
  // that step overshot by several bands, and a cold start took four decodes (failure note 282)
  parameter int BAND0_N12   = 10,    // 4.8 GHz: bands 3-17 over the corners
  parameter int BAND0_N13   = 15,    // 5.2 GHz: bands 8-22
  parameter int BAND0_N14   = 19,    // 5.6 GHz: bands 12-26
  // The acquisition's plausibility window on a decode's read (FQ units of 0.390625 MHz): a read that
  // the ring cannot make is refused as any refusal is (the third window, then longer windows), so
  // that a latch reading its own noise at a fold, whose counts a far candidate fits within the
  // tolerance, cannot send band_set to the wrong end (failure note 315: at ss_hot a ring at
  // 4653 MHz read as 10650 MHz). The ring spans 3.684-8.792 GHz over the five corners and every
  // band, vctrl 0.15-0.50 V (tuning; docs/blocks.md), and a decode reads it with vctrl centred.
  // Not applied to the measure command, which reads the decoder's whole 1.5-12 GHz (C3's pairs).
  parameter int F_LO_Q      = 7680,  // 3.0 GHz: 0.68 GHz (18 %) below ss_hot's band 0 at 0.15 V, for the
                                     // doubled wire (not run), which only slows the ring, and vreg's spread
  parameter int F_HI_Q      = 24576  // 9.6 GHz: 0.81 GHz (9 %) above ff_hot's band 31 at 0.50 V; vreg's
                                     // +3 % at Kvdd <= 12.6 GHz/V adds at most 0.2 GHz
) (
  input  logic             clk,
  input  logic             rst_n,
  // from regs
  input  logic             run,
  input  logic             stby_req,
  input  logic             start_req,
  input  logic             meas_req,
  input  logic             chan_bad,
  input  logic [1:0]       ch,
  input  logic [7:0]       assist_k,     // the decode's step as a fraction of T_up, units of 1/256
  input  logic [9:0]       quiet_wake,
  // timing and monitors
  input  logic             tick,
  input  logic             lock375,      // synchronised
  input  logic             lock425,
  input  logic             vc_lo,        // synchronised
  input  logic             vc_hi,
  input  logic [CNT_W-1:0] c375, c400, c425,
  // sns_decode
  output logic             dec_start,
  output logic [1:0]       dec_msh,
  output logic             dec_tsel,     // the third window's decode: table B, window 1 = the third window
  output logic [8:0]       n1_375, n1_400, n1_425,
  output logic [8:0]       n2_375, n2_400, n2_425,
  input  logic             dec_done,
  input  logic             dec_ok,
  input  logic [15:0]      dec_f,
  input  logic [15:0]      dec_dstep,
  // band_set
  output logic             bs_start,
  output logic             bs_first,
  input  logic             bs_done,
  input  logic             bs_settled,
  input  logic             bs_unreach,
  input  logic [4:0]       bs_b_next,
  input  logic [15:0]      bs_f_sel,
  // fll
  output logic             fll_start,
  output logic signed [16:0] fll_delta0,
  input  logic             fll_up_i,
  input  logic             fll_dn_i,
  input  logic             fll_done,
  input  logic             fll_err,
  // lock_det
  input  logic             quiet_ok,
  input  logic             harm_ok,
  input  logic             lol_evt,
  output logic             det_acq,
  output logic             lol_arm,
  output logic             lol_one,      // locked: one q400 toggle is a lol (design review L2)
  output logic [9:0]       quiet_target,
  // drift_trk
  output logic             trk_load_mid,
  output logic             drift_en,
  // analog pins
  output logic             bias_en, ldo_en, ring_en, buf_en, pulser_en, pump_en,
  output logic [1:0]       mult_en,
  output logic             trk_fast,
  output logic             boost,
  output logic             fll_up,
  output logic             fll_dn,
  output logic [4:0]       b,
  // status
  output logic             lock,
  output logic             lol,
  output logic             fail,
  output logic [2:0]       fail_cause,
  output logic [3:0]       state,
  output logic [15:0]      fread,
  output logic [15:0]      dstep,
  output logic [15:0]      acq_time,
  output logic             harm_conf,  // harmonic proven at the last acquisition (kept through standby)
  output logic [7:0]       assist_cyc, // the decode's assist step (cycles), from the last centring
  output logic [12:0]      t_up        // T_up of the last centring (cycles)
);
  // The decode's assist step (flaxlock architecture, Frequency plan: two windows across a
  // known-sign step whose spread the decoder carries, 9.4-40.6 MHz: sns_decode's DELTA_LO and
  // DELTA_HI). A step of fixed length moves vctrl by I x length / C, which spreads 2.2:1 over the
  // corners with gm_pump's assist (4.1-9.0 uA, blk_gm_pump) into 17.8-26.8 pF (loop_filter). T_up
  // is C / I over the window that the centring measures, with the same up current, so a step of
  // length T_up x assist_k / 256 moves C1 by
  //     dV = (assist_k / 256) x (vth_hi - vth_lo - (I_dn + I_up) x R1 x C1 / (C1 + C2))
  // whatever C and I: the count spans the window less the two I x R1 offsets at its ends (failure
  // note 074), and I x R1 (ib x rfac, 24-36 mV over the corners) moves with temperature only, so
  // the bracket is 0.156-0.163 V at the five corners (vth from blk_cgm_bias). What is left is Kv's
  // spread where the decodes run and the monitor's 40 ns sampling at both ends of T_up. The
  // register ASSIST holds assist_k (reset ASSIST_K in regs.sv: 46, dV about 26 mV; the reason and
  // the per-corner step are in docs/logic.md). The length is taken when vc_hi ends the count and
  // kept until the next centring: the FLL's pulses scale by it with the step the decode measured.
  function automatic logic [7:0] assist_len(input logic [12:0] n, input logic [7:0] k);
    logic [12:0] q;
    q = 13'((21'(n) * 21'(k)) >> 8);       // floor(n x k / 256)
    if (q > 13'd255) return 8'd255;         // T_up above 1418 cycles (3.5 us) at assist_k = 46
    if (q == 13'd0)  return 8'd1;
    return q[7:0];
  endfunction
  state_t st;
  always_comb state = st;

  // ------------------------------------------------------------------ sub-phases
  typedef enum logic [2:0] {C_DN, C_PRE, C_UP, C_BACK, C_DONE} cph_t;
  typedef enum logic [3:0] {D_ALIGN, D_W1, D_STEP, D_SETTLE, D_ALIGN2, D_W2, D_SCAN,
                            D_WAITB, D_STEP3, D_SETTLE3, D_ALIGN3, D_W3} dph_t;
  cph_t cph;
  dph_t dph;

  logic [12:0]      timer;       // general down-counter, cycles
  logic [12:0]      tmult;       // cycles in MULT
  logic [12:0]      tup;         // centring: cycles from vc_lo to vc_hi
  logic [8:0]       ccnt;        // centring: cycles in C_DN, or since vc_lo cleared in C_PRE
  logic [8:0]       back;        // DEC: step-back cycles left
  logic [10:0]      fwd;         // DEC: cycles left of the step back up after the third window
  logic             scan_hold;   // DEC: the decoder is done, the step back up is not
  logic             dec_tsel_r;  // DEC: the scan running (or last run) is the third window's
  logic [5:0]       wcnt;        // DEC: windows counted
  logic [CNT_W-1:0] s375, s400, s425;
  logic             meas_mode;   // one-off decode (register command)
  logic             first;       // next band_set start is the acquisition's first
  logic [1:0]       retry;
  logic [13:0]      tdet;        // cycles in DET or WAKE
  logic             band_wait;   // BAND: waiting for the new band to settle
  logic             band_final;  // BAND: the settled band, going to FLL
  logic             acq_timing;
  logic [1:0]       dec_msh_r;   // log2 of the decode's window length
  logic [15:0]      dec_read;    // DEC: the decode's read (window 1's frequency; see D_SCAN)
  logic             dec_plaus;   // DEC: the read lies in F_LO_Q..F_HI_Q

  logic [5:0] win_len;
  always_comb win_len = 6'd8 << dec_msh;

  logic [15:0] f_t;
  always_comb f_t = {2'b00, 4'(ch) + 4'd12, 10'd0};   // N x 1024 FQ = N x 400 MHz

  // the decode's read: the third window's scan reads 4 steps below window 1, so window 1's frequency
  // is its window 2's (f_q + dstep_q); the plausibility window on it (F_LO_Q, F_HI_Q above)
  always_comb begin
    dec_read  = dec_tsel_r ? dec_f + dec_dstep : dec_f;
    dec_plaus = (dec_read >= 16'(F_LO_Q)) && (dec_read <= 16'(F_HI_Q));
  end

  // state's enables
  always_comb begin
    bias_en = 1'b0; ldo_en = 1'b0; ring_en = 1'b0; buf_en = 1'b0; pulser_en = 1'b0;
    pump_en = 1'b0; mult_en = 2'b00; trk_fast = 1'b0;
    case (st)
      ST_BIAS, ST_STBY, ST_MDONE: begin bias_en = 1'b1; ldo_en = 1'b1; end
      ST_MULT, ST_DEC, ST_BAND, ST_FLL: begin
        bias_en = 1'b1; ldo_en = 1'b1; ring_en = 1'b1; buf_en = 1'b1; pulser_en = 1'b1;
        mult_en = 2'b11; trk_fast = 1'b1;
      end
      ST_DET: begin
        bias_en = 1'b1; ldo_en = 1'b1; ring_en = 1'b1; buf_en = 1'b1; pulser_en = 1'b1;
        pump_en = 1'b1; mult_en = 2'b11;
      end
      ST_LOCKED, ST_WAKE: begin
        bias_en = 1'b1; ldo_en = 1'b1; ring_en = 1'b1; buf_en = 1'b1; pulser_en = 1'b1;
        pump_en = 1'b1;
      end
      ST_FAIL: begin
        bias_en = 1'b1; ldo_en = 1'b1; ring_en = 1'b1; buf_en = 1'b1; pulser_en = 1'b1;
      end
      default: ;
    endcase
    det_acq   = (st == ST_DET);
    quiet_target = (st == ST_WAKE) ? quiet_wake : 10'(QUIET_ACQ);
    lol_arm   = (st == ST_LOCKED) ||
                (st == ST_WAKE && tdet >= 14'(WAKE_MASK)) ||
                (st == ST_DET && tdet >= 14'(DET_LOL_MASK));
    lol_one   = (st == ST_LOCKED);    // L2: a slip of any beat rate toggles q400 at least once
    drift_en  = (st == ST_LOCKED);
    lock      = (st == ST_LOCKED);
    boost     = (st == ST_DET || st == ST_WAKE) && (tdet < 14'(BOOST_CYC));
    dec_msh   = dec_msh_r;
    dec_tsel  = dec_tsel_r;
  end


  // assist pins: the sequencer's own in MULT and DEC, the FLL's in FLL
  logic cen_up, cen_dn, dec_up, dec_dn;
  always_comb begin
    cen_up = (st == ST_MULT) && (cph == C_PRE || cph == C_UP);
    cen_dn = (st == ST_MULT) && (cph == C_DN || cph == C_BACK);
    dec_up = (st == ST_DEC) && (dph == D_STEP || fwd != 11'd0);
    dec_dn = (st == ST_DEC) && (back != 9'd0 || dph == D_STEP3);
    fll_up = cen_up || dec_up || ((st == ST_FLL) && fll_up_i);
    fll_dn = cen_dn || dec_dn || ((st == ST_FLL) && fll_dn_i);
  end

  // the first decode's band for channel c (BAND0_N12..N14 above)
  function automatic logic [4:0] band0(input logic [1:0] c);
    case (c)
      2'd0:    return 5'(BAND0_N12);
      2'd1:    return 5'(BAND0_N13);
      default: return 5'(BAND0_N14);
    endcase
  endfunction

  // go to a fresh acquisition (from MULT: bias already on), its first decode on the channel's BAND0;
  // meas: the one-off measurement, which decodes the band b holds
  task automatic acquire(input logic cold, input logic meas);
    st           <= state_t'(cold ? ST_BIAS : ST_MULT);
    timer        <= cold ? 13'(T_BIAS) : 13'd0;
    tmult        <= '0;
    cph          <= C_DN;
    tup          <= '0;
    ccnt         <= '0;
    first        <= 1'b1;
    harm_conf    <= 1'b0;
    dec_msh_r    <= 2'd0;
    trk_load_mid <= 1'b1;
    if (!meas) b <= band0(ch);
  endtask

  task automatic to_fail(input fail_t c);
    st         <= ST_FAIL;
    fail       <= 1'b1;
    fail_cause <= c;
    acq_timing <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st           <= ST_OFF;
      cph          <= C_DN;
      dph          <= D_ALIGN;
      timer        <= '0;
      tmult        <= '0;
      tup          <= '0;
      ccnt         <= '0;
      back         <= '0;
      fwd          <= '0;
      scan_hold    <= 1'b0;
      dec_tsel_r   <= 1'b0;
      wcnt         <= '0;
      s375         <= '0;
      s400         <= '0;
      s425         <= '0;
      n1_375       <= '0; n1_400 <= '0; n1_425 <= '0;
      n2_375       <= '0; n2_400 <= '0; n2_425 <= '0;
      meas_mode    <= 1'b0;
      first        <= 1'b1;
      harm_conf    <= 1'b0;
      retry        <= '0;
      tdet         <= '0;
      band_wait    <= 1'b0;
      band_final   <= 1'b0;
      acq_timing   <= 1'b0;
      dec_msh_r    <= 2'd0;
      dec_start    <= 1'b0;
      bs_start     <= 1'b0;
      bs_first     <= 1'b0;
      fll_start    <= 1'b0;
      fll_delta0   <= '0;
      trk_load_mid <= 1'b0;
      b            <= 5'd16;        // mid code until the first acquisition loads BAND0 (a measure command reads it)
      lol          <= 1'b0;
      fail         <= 1'b0;
      fail_cause   <= FC_NONE;
      fread        <= '0;
      dstep        <= '0;
      acq_time     <= '0;
      assist_cyc   <= '0;           // 0 until the first centring; no decode comes before one
      t_up         <= '0;
    end else begin
      dec_start    <= 1'b0;
      bs_start     <= 1'b0;
      fll_start    <= 1'b0;
      trk_load_mid <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;
      if (back != '0) back <= back - 1'b1;
      if (fwd != '0) fwd <= fwd - 1'b1;
      if (acq_timing && tick && acq_time != 16'hffff) acq_time <= acq_time + 1'b1;

      if (!run && !(st == ST_OFF || st == ST_MDONE || (meas_mode && st != ST_FAIL))) begin
        st         <= ST_OFF;        // power down (a one-off measurement runs with run low)
        acq_timing <= 1'b0;
      end else if (start_req) begin
        fail       <= 1'b0;
        fail_cause <= FC_NONE;
        lol        <= 1'b0;
        retry      <= '0;
        meas_mode  <= 1'b0;
        acq_time   <= '0;
        acq_timing <= 1'b1;
        acquire(!bias_en, 1'b0);
      end else if (meas_req && (st == ST_OFF || st == ST_MDONE || st == ST_FAIL)) begin
        fail       <= 1'b0;
        fail_cause <= FC_NONE;
        meas_mode  <= 1'b1;
        acquire(!bias_en, 1'b1);
      end else begin
        if (chan_bad) begin
          fail       <= 1'b1;        // the loop is left as it is
          fail_cause <= FC_RANGE;
        end
        case (st)
          ST_OFF: ;

          ST_BIAS: if (timer == '0) st <= ST_MULT;

          ST_MULT: begin
            tmult <= tmult + 1'b1;
            case (cph)
              C_DN: begin
                // down to vc_lo. That crossing must be made by the down ramp: while an assist
                // flows, vctrl stands I x R1 off C1's voltage, and T_up lands the middle only if it
                // starts at a crossing made with the down current (its offset then cancels the up
                // current's at vc_hi; failure note 074). vc_lo within D_MIN cycles means the ramp
                // began at or below vth_lo: go up first (C_PRE).
                if (ccnt != 9'h1ff) ccnt <= ccnt + 1'b1;
                if (vc_lo) begin
                  if (ccnt < 9'(D_MIN)) begin
                    cph   <= C_PRE;
                    timer <= 13'(T_CENT_MAX);
                  end else begin
                    cph   <= C_UP;
                    tup   <= '0;
                    timer <= 13'(T_CENT_MAX);
                  end
                  ccnt <= '0;
                end else if (timer == 13'd1) begin
                  to_fail(FC_CENTRE);
                end else if (timer == '0) begin
                  timer <= 13'(T_CENT_MAX);
                end
              end
              C_PRE: begin
                // up until vc_lo clears, then PRE_EXTRA cycles more: C1 is then more than I x R1
                // above vth_lo, so the next down ramp crosses it
                if (vc_lo) begin
                  ccnt <= '0;
                  if (timer == 13'd1) to_fail(FC_CENTRE);
                end else if (ccnt == 9'(PRE_EXTRA)) begin
                  cph   <= C_DN;
                  ccnt  <= '0;
                  timer <= 13'(T_CENT_MAX);
                end else begin
                  ccnt <= ccnt + 1'b1;
                end
              end
              C_UP: begin
                if (!vc_lo) tup <= tup + 1'b1;   // T_up: from vth_lo to vth_hi only
                if (vc_hi) begin
                  cph        <= C_BACK;
                  timer      <= (tup >> 1) + 13'(BACK_EXTRA);
                  t_up       <= tup;
                  assist_cyc <= assist_len(tup, assist_k);
                end else if (tup == 13'(T_CENT_MAX) || timer == 13'd1) begin
                  to_fail(FC_CENTRE);
                end
              end
              C_BACK: if (timer <= 13'd1) cph <= C_DONE;
              default: ;
            endcase
            if (cph == C_DONE && lock375 && lock425) begin
              st   <= ST_DEC;
              dph  <= D_ALIGN;
              wcnt <= '0;
            end else if (tmult == 13'(T_MULT_MAX)) begin
              to_fail(fail_t'((lock375 && lock425) ? FC_CENTRE : FC_MULT));
            end
          end

          ST_DEC: begin
            case (dph)
              D_ALIGN: if (tick && back == '0 && fwd == '0) begin
                s375 <= c375; s400 <= c400; s425 <= c425;
                wcnt <= '0;
                dec_tsel_r <= 1'b0;
                dph  <= D_W1;
              end
              D_W1: if (tick) begin
                wcnt <= wcnt + 1'b1;
                if (wcnt + 1'b1 == win_len) begin
                  n1_375 <= 9'(c375 - s375);
                  n1_400 <= 9'(c400 - s400);
                  n1_425 <= 9'(c425 - s425);
                  timer  <= 13'(assist_cyc);
                  dph    <= D_STEP;
                end
              end
              D_STEP: if (timer <= 13'd1) dph <= D_SETTLE;
              D_SETTLE: if (tick) dph <= D_ALIGN2;     // at least one window after the step
              D_ALIGN2: if (tick) begin
                s375 <= c375; s400 <= c400; s425 <= c425;
                wcnt <= '0;
                dph  <= D_W2;
              end
              D_W2: if (tick) begin
                wcnt <= wcnt + 1'b1;
                if (wcnt + 1'b1 == win_len) begin
                  n2_375    <= 9'(c375 - s375);
                  n2_400    <= 9'(c400 - s400);
                  n2_425    <= 9'(c425 - s425);
                  back      <= 9'(assist_cyc);       // step back to the centre while scanning
                  dec_start <= 1'b1;
                  dph       <= D_SCAN;
                end
              end
              // the third window (failure note 150): down STEP3_MUL steps from the centre once the
              // step back is done, a tick to settle, one window; the decoder then reads it as window 1
              // and the decode's window 1 as window 2 (table B), while fwd steps back up
              D_WAITB: if (back == '0) begin
                timer <= 13'(assist_cyc) * 13'(STEP3_MUL);
                dph   <= D_STEP3;
              end
              D_STEP3: if (timer <= 13'd1) dph <= D_SETTLE3;
              D_SETTLE3: if (tick) dph <= D_ALIGN3;
              D_ALIGN3: if (tick) begin
                s375 <= c375; s400 <= c400; s425 <= c425;
                wcnt <= '0;
                dph  <= D_W3;
              end
              D_W3: if (tick) begin
                wcnt <= wcnt + 1'b1;
                if (wcnt + 1'b1 == win_len) begin
                  n2_375     <= n1_375;                 // the decode's window 1, above by the step
                  n2_400     <= n1_400;
                  n2_425     <= n1_425;
                  n1_375     <= 9'(c375 - s375);
                  n1_400     <= 9'(c400 - s400);
                  n1_425     <= 9'(c425 - s425);
                  fwd        <= 11'(assist_cyc) * 11'(STEP3_MUL);   // back up to the centre while scanning
                  dec_tsel_r <= 1'b1;
                  dec_start  <= 1'b1;
                  dph        <= D_SCAN;
                end
              end
              D_SCAN: if ((dec_done || scan_hold) && fwd == '0) begin
                // acted on once the step back up (if any) is done, so that the read is taken with
                // vctrl at the centre
                scan_hold <= 1'b0;
                // the third window's read is 4 steps below window 1: window 1's frequency is its
                // window 2's, and the assist step is a STEP3_MUL-th of the step it measured
                fread <= dec_read;
                dstep <= dec_tsel_r ? 16'($signed(dec_dstep) >>> $clog2(STEP3_MUL)) : dec_dstep;
                if (!dec_ok || !(dec_plaus || meas_mode)) begin   // refused, or a read the ring cannot make
                  if (!dec_tsel_r) begin
                    dph <= D_WAITB;                      // refused: the third window
                  end else if (dec_msh_r != 2'd2) begin
                    dec_msh_r <= dec_msh_r + 1'b1;   // both refused: again with windows twice as long
                    dph       <= D_ALIGN;
                  end else if (meas_mode) begin
                    st <= ST_MDONE;
                  end else begin
                    to_fail(FC_DECODE);
                  end
                end else if (meas_mode) begin
                  st <= ST_MDONE;
                end else begin
                  st         <= ST_BAND;
                  bs_start   <= 1'b1;
                  bs_first   <= first;
                  first      <= 1'b0;
                  band_wait  <= 1'b0;
                  band_final <= 1'b0;
                end
              end else if (dec_done) begin
                scan_hold <= 1'b1;
              end
              default: dph <= D_ALIGN;
            endcase
          end

          ST_BAND: begin
            if (bs_done) begin
              if (bs_settled && bs_unreach) begin
                to_fail(FC_REACH);
              end else begin
                b          <= bs_b_next;
                timer      <= 13'(BAND_SETTLE);
                band_wait  <= 1'b1;
                band_final <= bs_settled;
                fll_delta0 <= $signed({1'b0, f_t}) - $signed({1'b0, bs_f_sel});
              end
            end else if (band_wait && timer == '0 && back == '0) begin
              band_wait <= 1'b0;
              if (band_final) begin
                st        <= ST_FLL;
                fll_start <= 1'b1;
              end else begin
                st        <= ST_DEC;
                dph       <= D_ALIGN;
                dec_msh_r <= 2'd0;
              end
            end
          end

          ST_FLL: begin
            if (fll_done) begin
              st   <= ST_DET;
              tdet <= '0;
            end else if (fll_err) begin
              if (retry == 2'(MAX_RETRY)) to_fail(FC_FLL);
              else begin
                retry <= retry + 1'b1;
                acquire(1'b0, 1'b0);
              end
            end
          end

          ST_DET: begin
            tdet <= tdet + 1'b1;
            if (quiet_ok && harm_ok) begin
              st         <= ST_LOCKED;
              harm_conf  <= 1'b1;
              lol        <= 1'b0;
              retry      <= '0;
              acq_timing <= 1'b0;
            end else if (lol_evt || tdet == 14'(DET_MAX)) begin
              lol <= 1'b1;
              if (retry == 2'(MAX_RETRY)) to_fail(FC_ACQ);
              else begin
                retry <= retry + 1'b1;
                acquire(1'b0, 1'b0);
              end
            end
          end

          ST_LOCKED: begin
            if (lol_evt) begin
              lol        <= 1'b1;
              acq_time   <= '0;
              acq_timing <= 1'b1;
              acquire(1'b0, 1'b0);
            end else if (stby_req) begin
              st <= ST_STBY;
            end
          end

          ST_STBY: if (!stby_req) begin
            st   <= ST_WAKE;
            tdet <= '0;
          end

          ST_WAKE: begin
            if (tdet != 14'h3fff) tdet <= tdet + 1'b1;
            if (quiet_ok && harm_conf) begin
              st  <= ST_LOCKED;
              lol <= 1'b0;
            end else if (lol_evt) begin
              lol        <= 1'b1;
              acq_time   <= '0;
              acq_timing <= 1'b1;
              acquire(1'b0, 1'b0);
            end
          end

          ST_FAIL, ST_MDONE: ;
          default: st <= ST_OFF;
        endcase
      end
    end
  end
endmodule
