// flaxlock_ctrl: the logic of flaxlock (flaxlock architecture, Logic): start-up sequencer, alias
// counters, SNS decoder, band set, fine FLL, lock and loss-of-lock, drift tracking, standby and
// wake, APB registers. Synthesisable; one module a file; every clock-domain crossing goes through a
// named synchroniser (sync_2ff for levels, gray_sync for the alias counters, sync_rst for resets).
// Clocks: clk_ref 400 MHz (everything but the counters), clk375 and clk425 from the two cp_mult
// (stopped while the multipliers are off: nothing in clk_ref waits on them). q400 is launched by the
// latch clocked by lat400, which the ref edge makes 25 ps after the sampling instant: clk_ref domain.
// Pins and senses: docs/interfaces.md; registers: docs/registers.md; states: docs/logic.md.
module flaxlock_ctrl #(
  parameter int K     = 12,   // ring trk cells, 3-16: twelve in the ring (five each way from mid-travel and a spare, blocks/ring.sp, W4)
  parameter int CNT_W = 10    // alias counters (see alias_cnt)
) (
  input  logic         clk_ref,
  input  logic         clk375,
  input  logic         clk425,
  input  logic         rst_n,      // asynchronous, active low
  // APB (clk_ref)
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [3:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,
  output logic         pready,
  // tracking-loop front end
  input  logic         q375,       // sa_latch at clk375
  input  logic         q400,       // sa_latch at lat400 (clk_ref domain)
  input  logic         q425,       // sa_latch at clk425
  input  logic         lock375,    // cp_mult x15 lock (asynchronous)
  input  logic         lock425,    // cp_mult x17 lock (asynchronous)
  input  logic         vc_lo,      // vc_monitor, clocked by ref25 (asynchronous here)
  input  logic         vc_hi,
  // analog controls
  output logic         bias_en,    // cgm_bias en
  output logic         ldo_en,     // ldo en
  output logic         ring_en,    // ring en (changes on a clk_ref edge)
  output logic         buf_en,     // out_buffer en
  output logic         pulser_en,  // ss_pulser en (smp_pulse, pump_pulse, lat400)
  output logic         pump_en,    // gm_pump en: the detector's pulse-gated output (assists work without it)
  output logic [1:0]   mult_en,    // cp_mult en: [0] the x15 instance, [1] the x17 instance
  output logic [1:0]   ratio17,    // cp_mult ratio17: [0] low (x15, 375 MHz), [1] high (x17, 425 MHz)
  output logic [4:0]   b,          // ring band code, higher = higher frequency
  output logic [K-1:0] trk,        // ring trk cells, unary, a 1 raises the frequency
  output logic         trk_fast,   // trk settles within 0.2 us (acquisition, detector off: W10)
  output logic         fll_up,     // assist into vctrl (raises the frequency)
  output logic         fll_dn,     // assist out of vctrl
  output logic [1:0]   nsel,       // gm_pump: 0, 1, 2 for N = 12, 13, 14 (from the nsel table)
  output logic         boost,      // ss_pulser: pump_pulse 2 tau_p
  output logic         lock,
  output logic         lol,
  output logic         fail
);
  import flaxlock_pkg::*;

  // ------------------------------------------------------------ front logic and level synchronisers
  // resets, lock ports, q400's register, the 40 ns tick and the alias counters: ftl_front (the ftlread
  // bench's harness holds the same module)
  logic rstref_n, lock375_s, lock425_s, q400_r, tick;
  logic [CNT_W-1:0] c375, c400, c425;
  ftl_front #(.CNT_W(CNT_W)) u_front (
    .clk_ref, .clk375, .clk425, .rst_n, .q375, .q400, .q425, .lock375, .lock425,
    .rstref_n, .lock375_s, .lock425_s, .q400_r, .tick, .c375, .c400, .c425
  );

  logic vc_lo_s, vc_hi_s;
  sync_2ff u_sync_vc_lo   (.clk(clk_ref), .rst_n(rstref_n), .d(vc_lo),   .q(vc_lo_s));
  sync_2ff u_sync_vc_hi   (.clk(clk_ref), .rst_n(rstref_n), .d(vc_hi),   .q(vc_hi_s));

  // ------------------------------------------------------------ registers
  logic        run, stby_req, start_req, meas_req, chan_bad;
  logic [1:0]  ch;
  logic [7:0]  assist_k;      // ASSIST register: the decode's step as a fraction of T_up (/256)
  logic [7:0]  assist_cyc;    // seq: the step's length from the last centring (cycles)
  logic [12:0] t_up;          // seq: the last centring's T_up (cycles)
  logic [9:0]  quiet_wake;
  logic        trk_exh;
  logic        harm_ok;      // lock_det: the aliases prove the harmonic now (multipliers on)
  logic        harm_conf;    // seq: proven at the last acquisition
  logic [3:0]  state;
  logic [15:0] fread, dstep, acq_time;
  logic [2:0]  fail_cause;
  logic        dec_done, dec_ok;
  logic [15:0] dec_f, dec_dstep;
  logic [9:0]  dec_r, dec_margin;
  logic [1:0]  dec_msh;
  logic        dec_tsel;      // seq: the decode is the third window's (table B)
  logic [11:0] enables;
  logic        step_up, step_dn;   // drift_trk's steps, counted in regs

  regs #(.K(K)) u_regs (
    .clk(clk_ref), .rst_n(rstref_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .run, .stby_req, .start_req, .meas_req, .chan_bad, .ch, .nsel, .assist_k, .quiet_wake,
    .lock, .lol, .fail, .fail_cause, .trk_exh, .harm_ok(harm_conf), .state, .fread, .dstep, .b, .trk,
    .dec_r, .dec_margin, .dec_msh, .dec_tsel, .dec_ok, .acq_time, .assist_cyc, .t_up, .enables, .step_up, .step_dn
  );

  // ------------------------------------------------------------ decoder, band set, FLL
  logic       dec_start;
  logic [8:0] n1_375, n1_400, n1_425, n2_375, n2_400, n2_425;
  sns_decode u_dec (
    .clk(clk_ref), .rst_n(rstref_n), .start(dec_start), .msh(dec_msh), .tsel(dec_tsel),
    .n1_375, .n1_400, .n1_425, .n2_375, .n2_400, .n2_425,
    .done(dec_done), .ok(dec_ok), .f_q(dec_f), .dstep_q(dec_dstep), .r_best(dec_r), .margin(dec_margin)
  );

  logic        bs_start, bs_first, bs_done, bs_settled, bs_unreach;
  logic [4:0]  bs_b_next;
  logic [15:0] bs_f_sel;
  logic [15:0] f_t;
  always_comb f_t = {2'b00, 4'(ch) + 4'd12, 10'd0};
  band_set u_band (
    .clk(clk_ref), .rst_n(rstref_n), .start(bs_start), .first(bs_first), .b_cur(b), .f_cur(fread), .f_t,
    .done(bs_done), .settled(bs_settled), .unreach(bs_unreach), .b_next(bs_b_next), .f_sel(bs_f_sel)
  );

  logic               fll_start, fll_up_i, fll_dn_i, fll_done, fll_err;
  logic signed [16:0] fll_delta0;
  fll #(.CNT_W(CNT_W)) u_fll (
    .clk(clk_ref), .rst_n(rstref_n), .start(fll_start), .delta0_q(fll_delta0), .dstep_q(dstep),
    .assist_cyc, .ch, .tick, .c375, .c425,
    .fll_up(fll_up_i), .fll_dn(fll_dn_i), .done(fll_done), .err(fll_err)
  );

  // ------------------------------------------------------------ lock, drift
  logic       quiet_ok, lol_evt, det_acq, lol_arm, lol_one;
  logic [9:0] quiet_target;
  lock_det #(.CNT_W(CNT_W)) u_lock (
    .clk(clk_ref), .rst_n(rstref_n), .det_on(pump_en), .acq(det_acq), .lol_arm, .lol_one, .q400(q400_r),
    .quiet_target, .tick, .ch, .c375, .c425, .quiet_ok, .harm_ok, .lol_evt
  );

  logic trk_load_mid, drift_en;
  drift_trk #(.K(K)) u_drift (
    .clk(clk_ref), .rst_n(rstref_n), .en(drift_en), .load_mid(trk_load_mid), .tick,
    .vc_lo(vc_lo_s), .vc_hi(vc_hi_s), .trk, .exhausted(trk_exh), .step_up, .step_dn
  );

  // ------------------------------------------------------------ sequencer
  seq u_seq (
    .clk(clk_ref), .rst_n(rstref_n),
    .run, .stby_req, .start_req, .meas_req, .chan_bad, .ch, .assist_k, .quiet_wake,
    .tick, .lock375(lock375_s), .lock425(lock425_s), .vc_lo(vc_lo_s), .vc_hi(vc_hi_s),
    .c375, .c400, .c425,
    .dec_start, .dec_msh, .dec_tsel, .n1_375, .n1_400, .n1_425, .n2_375, .n2_400, .n2_425,
    .dec_done, .dec_ok, .dec_f, .dec_dstep,
    .bs_start, .bs_first, .bs_done, .bs_settled, .bs_unreach, .bs_b_next, .bs_f_sel,
    .fll_start, .fll_delta0, .fll_up_i, .fll_dn_i, .fll_done, .fll_err,
    .quiet_ok, .harm_ok, .lol_evt, .det_acq, .lol_arm, .lol_one, .quiet_target,
    .trk_load_mid, .drift_en,
    .bias_en, .ldo_en, .ring_en, .buf_en, .pulser_en, .pump_en, .mult_en, .trk_fast, .boost,
    .fll_up, .fll_dn, .b,
    .lock, .lol, .fail, .fail_cause, .state, .fread, .dstep, .acq_time, .harm_conf, .assist_cyc, .t_up
  );

  always_comb begin
    ratio17 = 2'b10;
    enables = {fll_dn, fll_up, boost, trk_fast, mult_en, pump_en, pulser_en, buf_en, ring_en,
               ldo_en, bias_en};
  end
endmodule
