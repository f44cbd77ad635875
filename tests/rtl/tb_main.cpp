// flaxlock_ctrl logic bench: Verilator harness with a simple plant (flaxlock architecture, Logic;
// the project's issue, part 2). One case a run: `tb --case NAME --trace FILE`, `tb --list`.
// It prints `case NAME pass|miss reason` and figures `fig NAME value`; benches/rtl.py collects
// them. The trace FILE holds the RTL's decisions and the latch sample streams for model/ftl.py.
//
// The plant, one update a clk_ref cycle (2.5 ns):
//  - ring: f = fb(b) + trk cells + Kv (vctrl - 0.325 V) + drift + detector's proportional part.
//    fb: a band table with growing steps (45 MHz at b=0 to 100 MHz at b=31 apart, f0 at b=0: 4.05
//    GHz at tt), overlapping like the measured ring (docs/blocks.md, ring); Kv = Kv/f0 x fb (0.150
//    /V at tt: Kv at 5.6 GHz 0.841 GHz/V, tuning); trk cells a quarter of the band's step each,
//    settling with tau 40 ns in fast mode; while slow, first-order with the twelve-cell ring's
//    slowest settling: within 4 % (1 MHz of a 25 MHz cell) after 27.9 us up and 79.6 us down
//    (blk_ring, ss_hot and ss_cold; tau 8.7 and 24.7 us). Or a fixed frequency
//    (decoder vectors) plus 0.8 GHz/V x (vctrl - vctrl when the decode begins).
//  - vctrl: gm_pump's assist currents into C1 + C2 (at tt 5.56 uA up, 5.74 uA down into 22.3 pF:
//    blk_gm_pump, loop_filter; the corner cases take the other corners' figures, Corner below);
//    vc_monitor and the ring see C1's voltage + I x R1 x C1/(C1 + C2) while an assist flows, and
//    vc_monitor compares with the corner's vth_lo and vth_hi (blk_cgm_bias); the detector,
//    when enabled and captured, a type-II sampled loop with a sine characteristic: proportional
//    6.4 MHz x sin(2 pi theta) (x2 in boost) and an integral step onto vctrl. It captures the
//    harmonic M x 400 MHz nearest the ring, whichever M (N +- 1 included: the sampler sees only the
//    ring's phase at the reference edge, so every harmonic is a lock point), once the ring is within
//    the lock-in (Plant::lockin, 6 MHz, inside the plan's 5-7.8 MHz) of it, and lets go beyond 12 MHz.
//    The pump cannot raise vctrl past 0.50 V (its compliance; a filter charged higher, the cases
//    from 0.7 V, only comes down), and the varactor saturates there: Kv falls linearly from its
//    value at 0.47 V to 0 at 0.50 V and stays 0 above, so a locked loop whose trk has run out
//    loses hold and slips (design review L3). vctrl >= 0 V.
//  - ring restart: at each rise of ring_en (cold start, re-acquisition, wake) the ring starts at a
//    seeded random phase after a seeded delay of 0-2 reference cycles (Plant::seed, fixed per case
//    and printed with each restart as a note); the fixed-frequency source of the decoder vectors
//    keeps the phase its case sets.
//  - latches: ideal sign samplers of the ring's phase at their clocks (q400 at the ref edge + 25
//    ps); an alias error option adds a frequency offset per latch of the sign that raises (or
//    lowers) that latch's alias by the given MHz, switched between two sets at each assist step.
//  - multipliers: clocks run while enabled, phase-locked to ref25; lock rises a chosen delay after
//    enable (or never). vc_monitor: vc_lo/vc_hi from vctrl at each ref25 edge.
// K (trk cells) is the RTL's parameter: the bench builds with -GK=N -DTB_K=N (benches/rtl.py --k).
// Time unit: 40 ns / 8160 (4.90 ps), so that 400/375/425 MHz half periods are 255/272/240 units.
#include "Vflaxlock_ctrl.h"
#include "Vflaxlock_ctrl___024root.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <functional>
#include <map>
#include <random>
#include <string>
#include <vector>

#define SIG(x) (top->rootp->flaxlock_ctrl__DOT__##x)
#define SIG2(s, x) ((s).top->rootp->flaxlock_ctrl__DOT__##x)

static const int64_t T_REF = 510, T375 = 544, T425 = 480;   // periods, units
static const int64_t OFF375 = 101, OFF425 = 53;              // edge offsets against clk_ref
static const int64_t T25 = 8160, OFF25 = 3000;               // ref25 (vc_monitor clock)
static const double U_S = 40e-9 / 8160.0;                    // seconds a unit
static const double F_REF = 400e6;

#ifndef TB_K
#define TB_K 3
#endif

static double frac(double x) { return x - std::floor(x); }

// The plant at a corner: gm_pump's assist at vctrl 0.325 V (blk_gm_pump, commit 7a15d5c), the
// filter's C1 + C2 and R1 (loop_filter x cfac, rfac), vth_lo and vth_hi (blk_cgm_bias with the
// PTAT vref, the 0.415/0.811 vref window of docs/failures/250), Kv/f0 over the channel bands (tuning, blocks of commit 4d66973: the middle of each
// corner's range) and band 0's middle (tuning: f band 0 at 0.15 V + 0.175 V x Kv).
struct Corner {
  const char *name;
  double i_up, i_dn;      // A
  double c_f, r1;         // F (C1 + C2), ohm
  double vth_lo, vth_hi;  // V
  double kvf0;            // /V
  double f0;              // Hz, band 0 at the window's middle
};
static const Corner CORNERS[] = {
  {"tt",      5.56e-6, 5.74e-6, 22.30e-12, 4.65e3, 0.2204, 0.4307, 0.1525, 4.08e9},
  {"ss_hot",  5.62e-6, 5.79e-6, 26.76e-12, 5.58e3, 0.2307, 0.4507, 0.1260, 3.65e9},
  {"ss_cold", 4.09e-6, 4.18e-6, 26.76e-12, 5.58e3, 0.2181, 0.4262, 0.1488, 3.68e9},
  {"ff_hot",  9.02e-6, 9.38e-6, 17.84e-12, 3.72e3, 0.2332, 0.4557, 0.1362, 4.38e9},
  {"ff_cold", 6.62e-6, 6.87e-6, 17.84e-12, 3.72e3, 0.2149, 0.4200, 0.1580, 4.45e9},
};
static const double C1_FRAC = 21.0 / 22.3;   // C1 / (C1 + C2): the share of an assist through R1
static double wrap(double x) { return x - std::floor(x + 0.5); }

struct Plant {
  // configuration
  int N = 14;
  double vctrl = 0.325;
  double i_up = 5.56e-6, i_dn = 5.74e-6, c_f = 22.3e-12;
  double r1 = 4.65e3;                           // loop filter's R1: vctrl = C1's voltage + I x R1 x C1_FRAC
  double vth_lo = 0.2204, vth_hi = 0.4307;      // vc_monitor's thresholds
  double i_net = 0;                             // assist current flowing this cycle
  double f0 = 4.08e9, s0 = 45e6, s1 = 100e6;   // band table
  double kvf0 = 0.1525;                         // Kv / f
  double kv_nom = 0.8e9;                        // the fixed-frequency source's Kv
  double f_fix = 0;                             // >0: fixed-frequency ring (decoder vectors)
  double v_fix = 0.325;
  double drift = 0, drift_rate = 0;             // Hz, Hz/s (temperature)
  double kick = 0;                              // Hz, a sudden offset (lol case)
  double fll_kick = 0;                          // Hz added when FLL is first entered, removed at the next
                                                // MULT: the ring handed to the detector near N +- 1
  bool fll_kicked = false;
  int stray_dom = -1;                           // latch (0: 375, 2: 425) given stray edges
  std::vector<int64_t> stray_at;                // ... one at its first clean low sample after each of these
                                                // clk_ref cycles (in order)
  int64_t stray_t = -1;                         // when the first was given
  int strays = 0;                               // stray edges given
  double beat = 0;                              // Hz: ring forced N*400M+beat while detector on
  double mult_delay[2] = {1e-6, 1e-6};
  bool mult_never[2] = {false, false};
  double err[2][3] = {{0, 0, 0}, {0, 0, 0}};   // alias errors (Hz), set 0 / set 1
  int err_set = 0;
  // state
  double trk_lvl[16] = {0};
  bool trk_init = false;
  double phase = 0;       // ring phase (cycles) at t_ph
  int64_t t_ph = 0;
  double f = 5.6e9;       // ring frequency for the current cycle
  double errph[3] = {0, 0, 0};
  bool captured = false;
  int harm = 0;                                 // the harmonic captured (M of M x 400 MHz)
  // pump and varactor saturation (L3)
  double v_sat = 0.50, v_knee = 0.47;           // V: no pump current past v_sat; Kv 0 from v_sat
  double lockin = 6e6, release = 12e6;          // Hz: capture and release distances
  // ring restart (L3)
  uint32_t seed = 1;
  std::mt19937 rng{1};
  bool ring_on = false;
  int restarts = 0;
  double t_mult_on[2] = {-1, -1};
  bool mult_on[2] = {false, false};
  bool last_up = false, last_dn = false;

  double band_f(int b) const {
    double fb = f0;
    for (int i = 0; i < b; i++) fb += s0 + (s1 - s0) * i / 31.0;
    return fb;
  }
  double step_f(int b) const { return s0 + (s1 - s0) * (b < 31 ? b : 30) / 31.0; }
  double kv(int b) const { return kvf0 * band_f(b); }
  // the varactor's tuning voltage from the window's middle: linear to v_knee, Kv falling linearly
  // to 0 at v_sat, flat above
  double v_tune(double v) const {
    if (v <= v_knee) return v - 0.325;
    double x = std::min(v, v_sat) - v_knee;
    return (v_knee - 0.325) + x - x * x / (2 * (v_sat - v_knee));
  }
  double v_mid() const { return (vth_lo + vth_hi) / 2; }
  void set_corner(const Corner &c) {
    i_up = c.i_up; i_dn = c.i_dn; c_f = c.c_f; r1 = c.r1;
    vth_lo = c.vth_lo; vth_hi = c.vth_hi; kvf0 = c.kvf0; f0 = c.f0;
  }
  // the ring's phase at t; before a restart's start (t_ph ahead of t) the ring stands still
  double phase_at(int64_t t) const { return phase + f * (t > t_ph ? t - t_ph : 0) * U_S; }
};

struct Sim {
  Vflaxlock_ctrl *top;
  VerilatedContext *ctx;
  Plant p;
  int K = TB_K;
  int64_t t = 0;
  int64_t n_ref = 0;                 // clk_ref rising edges so far
  int64_t nx_ref_r = 0, nx_ref_f = 255;
  int64_t nx375 = -1, nx425 = -1, nx25 = OFF25;
  FILE *tr = nullptr;
  // sample streams for the trace: (time, bit) per domain
  std::vector<std::pair<int64_t, int>> smp[3];
  // decision logging state
  int last_dph = 0, last_st = 0;
  int64_t w_ts = 0;
  bool fll_eval_pend = false;
  // lock_det's decisions: the proof's inputs at a tick (logged with its outputs a cycle later) and
  // the lol rule's arming
  bool hp_pend = false;
  int hp[6] = {0, 0, 0, 0, 0, 0};
  int larm = 0, lone = 0;
  bool band_pend = false;
  int band_in[4] = {0, 0, 0, 0};
  // case observations
  bool lock_seen = false, lol_seen = false, fail_seen = false;
  int64_t lock_rise_ref = -1;
  int dec_count = 0;
  double vctrl_at_first_dec = -1;
  int64_t first_dec_ref = -1;
  double v_before_step = 0;            // C1's voltage when the first decode's window 1 ends
  double step_true_hz = 0;             // the first decode's assist step, from the plant: f after - f before
  int step_phase = 0;                  // 0 before, 1 in the step, 2 measured
  int last_cph = 0;
  int64_t both_lock_ref = -1;
  int max_state = 0;
  int n_dec_entries = 0, viol_lock = 0, viol_centre = 0;
  std::vector<std::string> notes;
  bool dbg = std::getenv("TB_DEBUG") != nullptr;

  Sim(int argc, char **argv) {
    ctx = new VerilatedContext;
    ctx->commandArgs(argc, argv);
    top = new Vflaxlock_ctrl{ctx};
    top->clk_ref = 0; top->clk375 = 0; top->clk425 = 0; top->rst_n = 0;
    top->psel = 0; top->penable = 0; top->pwrite = 0; top->paddr = 0; top->pwdata = 0;
    top->q375 = 0; top->q400 = 0; top->q425 = 0; top->lock375 = 0; top->lock425 = 0;
    top->vc_lo = 0; top->vc_hi = 0;
    top->eval();
  }
  ~Sim() {
    top->final();
    delete top;
    delete ctx;
  }
  double sec() const { return t * U_S; }

  // ring frequency without the detector's proportional part
  // vctrl as the ring and vc_monitor see it: C1's voltage plus the assist current through R1
  double v_seen() const { return p.vctrl + p.i_net * p.r1 * C1_FRAC; }

  double f_nop() {
    if (p.f_fix > 0) return p.f_fix + p.kv_nom * (v_seen() - p.v_fix) + p.drift + p.kick;
    int b = top->b;
    double fb = p.band_f(b);
    double cell = p.step_f(b) / 4.0;
    double ft = 0;
    for (int i = 0; i < K; i++) ft += cell * p.trk_lvl[i];
    return fb + ft + p.kv(b) * p.v_tune(v_seen()) + p.drift + p.kick;
  }

  int sample(int dom, int64_t tt) {
    double ph = p.phase_at(tt);
    if (dom != 1) ph += p.errph[dom];
    return frac(ph) < 0.5 ? 1 : 0;
  }

  // one clk_ref cycle of the plant, at the rising edge (after the DUT's edge)
  void plant_cycle() {
    const double T = T_REF * U_S;
    // ring phase up to now; at a rise of ring_en the ring starts at a seeded phase after a seeded
    // delay (0-2 clk_ref cycles), except the fixed-frequency source (decoder vectors)
    bool on = top->ring_en;
    if (on && !p.ring_on && p.f_fix == 0) {
      std::uniform_real_distribution<double> u(0.0, 1.0);
      double ph0 = u(p.rng), dl = u(p.rng);
      p.phase = ph0;
      p.t_ph = t + (int64_t)std::llround(dl * 2 * T_REF);
      p.restarts++;
      char b[160];
      std::snprintf(b, sizeof b, "ring restart %d at %.3f us (seed %u): phase %.4f cycle, delay %.1f ps",
                    p.restarts, n_ref / 400.0, p.seed, ph0, dl * 2 * T_REF * U_S * 1e12);
      notes.push_back(b);
    } else if (!on || t >= p.t_ph) {
      p.phase = on ? p.phase_at(t) : p.phase;
      p.t_ph = t;
    }
    p.ring_on = on;
    // the neighbour-harmonic cases: the ring moved by fll_kick when FLL is first entered, back at MULT
    {
      int st = SIG(u_seq__DOT__st);
      if (p.fll_kick != 0 && !p.fll_kicked && st == 5) { p.kick += p.fll_kick; p.fll_kicked = true; }
      if (p.fll_kicked && st == 2 && p.kick != 0) p.kick -= p.fll_kick;
    }
    // trk cells
    if (!p.trk_init) {
      for (int i = 0; i < K; i++) p.trk_lvl[i] = (top->trk >> i) & 1;
      p.trk_init = true;
    }
    for (int i = 0; i < K; i++) {
      double tg = (top->trk >> i) & 1;
      if (top->trk_fast) p.trk_lvl[i] += (tg - p.trk_lvl[i]) * (1 - std::exp(-T / 40e-9));
      else {
        double tau = (tg > p.trk_lvl[i] ? 27.9e-6 : 79.6e-6) / std::log(25.0);
        p.trk_lvl[i] += (tg - p.trk_lvl[i]) * (1 - std::exp(-T / tau));
      }
    }
    // assist currents
    bool up = top->fll_up, dn = top->fll_dn;
    if (up && !p.last_up) p.err_set = 1;
    if (dn && !p.last_dn) p.err_set = 0;
    p.last_up = up; p.last_dn = dn;
    // the pump's compliance: no up current at or past v_sat
    double v_prev = p.vctrl;
    p.i_net = (up && p.vctrl < p.v_sat ? p.i_up : 0) - (dn ? p.i_dn : 0);
    p.vctrl += p.i_net * T / p.c_f;
    p.drift += p.drift_rate * T;
    double fn = f_nop();
    double ftar = p.N * F_REF;
    double fprop = 0;
    if (top->pump_en && top->ring_en && p.beat == 0) {
      // any harmonic: the nearest one within the lock-in captures; released beyond `release`
      int m = (int)std::lround(fn / F_REF);
      if (!p.captured && std::fabs(fn - m * F_REF) < p.lockin) { p.captured = true; p.harm = m; }
      if (p.captured && std::fabs(fn - p.harm * F_REF) > p.release) p.captured = false;
      if (p.captured) {
        double th = wrap(p.phase);               // ring phase at the sampling instant (lock at 0)
        double pd = std::sin(2 * M_PI * th);
        double g = top->boost ? 2.0 : 1.0;
        fprop = -g * 6.4e6 * pd;
        double ki = 0.0025 * F_REF / (2 * M_PI);   // Hz a cycle for pd = 1
        int b = top->b;
        double kvv = p.f_fix > 0 ? p.kv_nom : p.kv(b);
        p.vctrl += -g * ki * pd / kvv;
      }
    } else {
      p.captured = false;
    }
    if (p.vctrl < 0) p.vctrl = 0;
    if (p.vctrl > p.v_sat && p.vctrl > v_prev) p.vctrl = std::max(v_prev, p.v_sat);   // compliance
    fn = f_nop();
    p.f = fn + fprop;
    if (top->pump_en && p.beat != 0) p.f = ftar + p.beat;
    // latch alias errors as phase offsets on the 375/425 latches
    static const double FS[3] = {375e6, 400e6, 425e6};
    for (int d = 0; d < 3; d += 2) {
      double k = std::round(p.f / FS[d]);
      double s = (p.f - k * FS[d]) >= 0 ? 1.0 : -1.0;
      p.errph[d] += p.err[p.err_set][d] * s * T;
    }
    // q400's 400 MHz alias error: on the ring phase seen by q400 only
    {
      double k = std::round(p.f / FS[1]);
      double s = (p.f - k * FS[1]) >= 0 ? 1.0 : -1.0;
      p.errph[1] += p.err[p.err_set][1] * s * T;
    }
    // multipliers
    for (int m = 0; m < 2; m++) {
      bool en = (top->mult_en >> m) & 1;
      if (en && !p.mult_on[m]) { p.mult_on[m] = true; p.t_mult_on[m] = sec(); }
      if (!en) p.mult_on[m] = false;
    }
    top->lock375 = p.mult_on[0] && !p.mult_never[0] && sec() - p.t_mult_on[0] >= p.mult_delay[0];
    top->lock425 = p.mult_on[1] && !p.mult_never[1] && sec() - p.t_mult_on[1] >= p.mult_delay[1];
  }

  // one stray edge (L4): a latch output high for one sample inside a low run (low before, low
  // now and low at the next sample): one extra rising edge, one extra count
  void stray(int dom, int prev, int64_t per) {
    if (p.stray_dom != dom || p.strays >= (int)p.stray_at.size() || n_ref < p.stray_at[p.strays]) return;
    uint8_t &q = dom == 0 ? top->q375 : top->q425;
    if (prev == 0 && q == 0 && sample(dom, t + per) == 0) {
      q = 1;
      if (p.stray_t < 0) p.stray_t = t;
      p.strays++;
      top->eval();
    }
  }

  int q400_sample() {
    // lat400: 25 ps after the sampling instant (the ref edge); phase error 0 sits a quarter
    // period before the latch tap's edge
    double ph = p.phase_at(t + 5) + p.errph[1] + 0.25;
    return frac(ph) < 0.5 ? 1 : 0;
  }

  // --- seq mirror trace: inputs before each clk_ref edge, outputs after it (changes only)
  FILE *trs = nullptr; long long ti_last[17]; char in_buf[400] = {0}; bool ti_init = false; long long to_last[12]; bool to_init = false;
  void trace_inputs() {
    long long v[17] = {top->lock375, top->lock425, top->vc_lo, top->vc_hi, top->q400,
      (long long)SIG(c375), (long long)SIG(c400), (long long)SIG(c425), SIG(run), SIG(start_req),
      SIG(stby_req), SIG(meas_req), SIG(chan_bad), SIG(ch), (long long)SIG(rstref_n), SIG(assist_k), SIG(quiet_wake)};
    bool ch = !ti_init;
    for (int i = 0; i < 17; i++) if (ti_init && v[i] != ti_last[i]) ch = true;
    if (ch) {
      // held until the edge's other lines are written (an FLLE line ends on the next edge)
      int k = std::snprintf(in_buf, sizeof in_buf, "IN %lld", (long long)n_ref + 1);
      for (int i = 0; i < 17; i++) k += std::snprintf(in_buf + k, sizeof in_buf - k, " %lld", v[i]);
      std::snprintf(in_buf + k, sizeof in_buf - k, "\n");
      for (int i = 0; i < 17; i++) ti_last[i] = v[i];
      ti_init = true;
    }
  }
  void trace_outputs() {
    if (in_buf[0]) { std::fputs(in_buf, trs); in_buf[0] = 0; }
    long long v[12] = {SIG(u_seq__DOT__st), SIG(u_seq__DOT__cph), SIG(u_seq__DOT__dph), top->fll_up, top->fll_dn,
      top->b, top->lock, top->fail, SIG(u_seq__DOT__fail_cause), top->pump_en, top->boost, top->trk_fast};
    bool ch = !to_init;
    for (int i = 0; i < 12; i++) if (to_init && v[i] != to_last[i]) ch = true;
    if (ch) {
      std::fprintf(trs, "OUT %lld", (long long)n_ref);
      for (int i = 0; i < 12; i++) std::fprintf(trs, " %lld", v[i]);
      std::fprintf(trs, "\n");
      for (int i = 0; i < 12; i++) to_last[i] = v[i];
      to_init = true;
    }
  }

  void log_decisions() {
    if (!tr) return;
    int st = SIG(u_seq__DOT__st);
    int dph = SIG(u_seq__DOT__dph);
    // the centring's T_up and the decode step's length taken from it (C_UP -> C_BACK)
    int cph = SIG(u_seq__DOT__cph);
    if (st == 2 && cph == 3 && last_cph == 2)
      std::fprintf(tr, "CENT %d %d %d\n", SIG(u_seq__DOT__t_up), SIG(u_regs__DOT__assist_k),
                   SIG(u_seq__DOT__assist_cyc));
    last_cph = cph;
    if (st == 3) {
      // windows: dph 0 D_ALIGN, 1 D_W1, 2 D_STEP, 3 D_SETTLE, 4 D_ALIGN2, 5 D_W2, 6 D_SCAN,
      // 7 D_WAITB, 8 D_STEP3, 9 D_SETTLE3, 10 D_ALIGN3, 11 D_W3 (the third window, whose counts
      // seq moves into n1 when it ends)
      if ((dph == 1 && last_dph == 0) || (dph == 5 && last_dph == 4) || (dph == 11 && last_dph == 10)) w_ts = t;
      if ((dph == 2 && last_dph == 1) || (dph == 6 && last_dph == 5) || (dph == 6 && last_dph == 11)) {
        int w = dph == 2 ? 1 : last_dph == 5 ? 2 : 3;
        int n0 = w != 2 ? SIG(u_seq__DOT__n1_375) : SIG(u_seq__DOT__n2_375);
        int n1 = w != 2 ? SIG(u_seq__DOT__n1_400) : SIG(u_seq__DOT__n2_400);
        int n2 = w != 2 ? SIG(u_seq__DOT__n1_425) : SIG(u_seq__DOT__n2_425);
        std::fprintf(tr, "WIN %d %lld %lld %d %d %d\n", w, (long long)w_ts, (long long)t, n0, n1, n2);
        for (int d = 0; d < 3; d++) {
          // the samples from 12 periods before the start to the end
          std::string bits;
          int64_t t0 = -1;
          for (auto &s : smp[d]) {
            if (s.first < w_ts - 12 * 544 || s.first > t) continue;
            if (t0 < 0) t0 = s.first;
            bits.push_back('0' + s.second);
          }
          std::fprintf(tr, "WS %d %lld %s\n", d, (long long)t0, bits.c_str());
        }
      }
    }
    last_dph = dph;
    if (SIG(u_dec__DOT__done)) {
      std::fprintf(tr, "DEC %d %d %d %d %d %d %d %d %d %d %d %d %d\n", SIG(u_seq__DOT__dec_msh_r),
                   SIG(u_seq__DOT__n1_375), SIG(u_seq__DOT__n1_400), SIG(u_seq__DOT__n1_425),
                   SIG(u_seq__DOT__n2_375), SIG(u_seq__DOT__n2_400), SIG(u_seq__DOT__n2_425),
                   SIG(u_dec__DOT__ok), SIG(u_dec__DOT__f_q), SIG(u_dec__DOT__dstep_q),
                   SIG(u_dec__DOT__r_best), SIG(u_dec__DOT__margin), SIG(u_dec__DOT__tsel_r));
    }
    if (SIG(u_band__DOT__start)) {
      band_in[0] = SIG(u_band__DOT__first); band_in[1] = top->b;
      band_in[2] = SIG(u_band__DOT__f_cur); band_in[3] = SIG(u_band__DOT__f_t);
    }
    if (SIG(u_band__DOT__done)) {
      std::fprintf(tr, "BAND %d %d %d %d %d %d %d %d\n", band_in[0], band_in[1], band_in[2], band_in[3],
                   SIG(u_band__DOT__settled), SIG(u_band__DOT__unreach), SIG(u_band__DOT__b_next),
                   SIG(u_band__DOT__f_sel));
    }
    // FLL: start, pulses and evaluations
    if (SIG(u_fll__DOT__start) && SIG(u_fll__DOT__st) == 0) {
      int d0 = SIG(u_fll__DOT__delta0_q);
      if (d0 & 0x10000) d0 -= 0x20000;
      std::fprintf(tr, "FLLS %d %d %d %d\n", d0, SIG(u_fll__DOT__dstep_q), SIG(u_fll__DOT__assist_cyc),
                   SIG(u_fll__DOT__ch));
    }
    if (SIG(u_fll__DOT__st) == 1 && SIG(u_fll__DOT__dv_done)) {
      int dl = SIG(u_fll__DOT__delta);
      if (dl & 0x10000) dl -= 0x20000;
      std::fprintf(tr, "FLLP %d %d %d %d\n", dl, SIG(u_fll__DOT__dstep_q), SIG(u_fll__DOT__assist_cyc),
                   (int)SIG(u_fll__DOT__dv_quo));
    }
    if (fll_eval_pend) {
      int dl = SIG(u_fll__DOT__delta);
      if (dl & 0x10000) dl -= 0x20000;
      std::fprintf(tr, " %d %d %d %d %d\n", SIG(u_fll__DOT__st), dl, SIG(u_fll__DOT__m),
                   SIG(u_fll__DOT__done), SIG(u_fll__DOT__err));
      fll_eval_pend = false;
    }
    // lock_det (design review L2, L4): each tick of the harmonic proof (hrun, w, the running counts
    // c - s at 375 and 425 MHz, ch, harm_ok -> hrun, w, harm_ok after the tick's edge); the lol
    // rule's arming (LARM cycle arm one), each q400 toggle while armed (LTOG cycle: the toggle
    // that the next edge sees) and each lol event (LEVT cycle)
    {
      int hrun = SIG(u_lock__DOT__hrun), w = SIG(u_lock__DOT__w), hok = SIG(u_lock__DOT__harm_ok);
      if (hp_pend)
        std::fprintf(tr, "HARM %d %d %d %d %d %d -> %d %d %d\n", hp[0], hp[1], hp[2], hp[3], hp[4], hp[5],
                     hrun, w, hok);
      hp_pend = SIG(tick) && top->pump_en && SIG(det_acq);
      if (hp_pend) {
        hp[0] = hrun; hp[1] = w;
        hp[2] = (SIG(c375) - SIG(u_lock__DOT__s375)) & 1023;
        hp[3] = (SIG(c425) - SIG(u_lock__DOT__s425)) & 1023;
        hp[4] = SIG(ch); hp[5] = hok;
      }
      int arm = SIG(lol_arm), one = SIG(lol_one);
      int tog = SIG(q400_r) ^ SIG(u_lock__DOT__q400_d);
      if (SIG(u_lock__DOT__lol_evt)) std::fprintf(tr, "LEVT %lld\n", (long long)n_ref);
      if (arm != larm || one != lone) {
        std::fprintf(tr, "LARM %lld %d %d\n", (long long)n_ref, arm, one);
        larm = arm; lone = one;
      }
      if (arm && tog) std::fprintf(tr, "LTOG %lld\n", (long long)n_ref);
    }
    if (SIG(u_fll__DOT__st) == 5) {
      int d375 = (SIG(u_fll__DOT__c375) - SIG(u_fll__DOT__s375)) & 1023;
      int d425 = (SIG(u_fll__DOT__c425) - SIG(u_fll__DOT__s425)) & 1023;
      std::fprintf(tr, "FLLE %d %d %d %d %d %d ->", SIG(u_fll__DOT__m), d375, d425, SIG(u_fll__DOT__ch),
                   SIG(u_fll__DOT__iter), 12);
      fll_eval_pend = true;
    }
  }

  void observe() {
    int st = SIG(u_seq__DOT__st);
    if (top->lock && !lock_seen) lock_rise_ref = n_ref;
    if (top->lock) lock_seen = true;
    if (top->lol) lol_seen = true;
    if (top->fail) fail_seen = true;
    if (st == 3 && last_st != 3 && first_dec_ref < 0) {
      first_dec_ref = n_ref;
      vctrl_at_first_dec = p.vctrl;
    }
    // the first decode's step as the plant makes it: C1's voltage when window 1 ends (less the
    // first step cycle's charge) and when window 2 starts (dph 1 -> 2 and 4 -> 5), through Kv
    {
      int dph = SIG(u_seq__DOT__dph);
      double kvv = p.f_fix > 0 ? p.kv_nom : p.kv(top->b);
      if (first_dec_ref >= 0 && st == 3 && step_phase == 0 && dph == 2) {
        v_before_step = p.vctrl - p.i_net * (T_REF * U_S) / p.c_f;
        step_phase = 1;
      }
      if (step_phase == 1 && st == 3 && dph == 5) {
        step_true_hz = kvv * (p.vctrl - v_before_step);
        step_phase = 2;
      }
    }
    if (top->lock375 && top->lock425 && both_lock_ref < 0) both_lock_ref = n_ref;
    // every path into a decode from MULT: both multipliers locked (R6) and vctrl centred (C1)
    if (st == 3 && last_st == 2) {
      // a fixed-frequency source is at f_fix when the decode begins, wherever the centring left
      // vctrl (the centring moves it by up to about 12 mV: 10 MHz at 0.8 GHz/V)
      if (p.f_fix > 0) p.v_fix = p.vctrl;
      n_dec_entries++;
      if (!(top->lock375 && top->lock425)) viol_lock++;
      if (std::fabs(p.vctrl - p.v_mid()) > 0.02) viol_centre++;
    }
    last_st = st;
  }

  // advance to the next event
  void step() {
    int64_t tn = nx_ref_r;
    if (nx_ref_f < tn) tn = nx_ref_f;
    if (nx375 >= 0 && nx375 < tn) tn = nx375;
    if (nx425 >= 0 && nx425 < tn) tn = nx425;
    if (nx25 < tn) tn = nx25;
    t = tn;
    if (t == nx_ref_r) {
      if (trs) trace_inputs();
      top->clk_ref = 1;
      top->eval();
      n_ref++;
      plant_cycle();
      top->q400 = q400_sample();
      smp[1].push_back({t, top->q400});
      top->eval();
      log_decisions();
      if (trs) trace_outputs();
      observe();
      if (dbg && n_ref % 40 == 0)
        std::printf("dbg t=%.2fus st=%d f=%.3fMHz v=%.4f cap=%d q400=%d lock=%d b=%d trk=%d up=%d dn=%d pump=%d\n",
                    n_ref / 400.0, state(), p.f / 1e6, p.vctrl, p.captured, top->q400, top->lock,
                    top->b, top->trk, top->fll_up, top->fll_dn, top->pump_en);
      nx_ref_r += T_REF;
      // multiplier clocks start on the grid once enabled, stop when disabled
      for (int m = 0; m < 2; m++) {
        bool en = (top->mult_en >> m) & 1;
        int64_t &nx = m == 0 ? nx375 : nx425;
        int64_t per = m == 0 ? T375 : T425, off = m == 0 ? OFF375 : OFF425;
        if (en && nx < 0) {
          int64_t k = (t - off) / (per / 2) + 1;
          nx = off + k * (per / 2);
        }
        if (!en && nx >= 0) {
          nx = -1;
          if (m == 0) top->clk375 = 0; else top->clk425 = 0;
        }
      }
    }
    if (t == nx_ref_f) {
      top->clk_ref = 0;
      top->eval();
      nx_ref_f += T_REF;
    }
    if (nx375 >= 0 && t == nx375) {
      int64_t per = T375;
      bool rise = ((t - OFF375) / (per / 2)) % 2 == 0;
      top->clk375 = rise;
      top->eval();
      if (rise) {
        int prev = top->q375;
        top->q375 = top->ring_en ? sample(0, t) : top->q375;
        stray(0, prev, T375);
        smp[0].push_back({t, top->q375});
        top->eval();
      }
      nx375 += per / 2;
    }
    if (nx425 >= 0 && t == nx425) {
      int64_t per = T425;
      bool rise = ((t - OFF425) / (per / 2)) % 2 == 0;
      top->clk425 = rise;
      top->eval();
      if (rise) {
        int prev = top->q425;
        top->q425 = top->ring_en ? sample(2, t) : top->q425;
        stray(2, prev, T425);
        smp[2].push_back({t, top->q425});
        top->eval();
      }
      nx425 += per / 2;
    }
    if (t == nx25) {
      top->vc_lo = v_seen() < p.vth_lo;
      top->vc_hi = v_seen() > p.vth_hi;
      top->eval();
      nx25 += T25;
    }
    // keep the sample streams short
    for (int d = 0; d < 3; d++)
      if (smp[d].size() > 200000) smp[d].erase(smp[d].begin(), smp[d].begin() + 100000);
  }

  void cycles(int64_t n) {
    int64_t end = n_ref + n;
    while (n_ref < end) step();
  }
  void run_us(double us) { cycles((int64_t)std::llround(us * 400.0)); }
  void run_until(std::function<bool()> cond, double max_us) {
    int64_t end = n_ref + (int64_t)(max_us * 400.0);
    while (n_ref < end && !cond()) step();
  }
  // APB: setup phase, then access phase; the write lands at the access phase's rising edge
  void apb_write(int a, int d) {
    top->psel = 1; top->penable = 0; top->pwrite = 1; top->paddr = a; top->pwdata = d;
    cycles(1);
    top->penable = 1;
    cycles(1);
    top->psel = 0; top->penable = 0; top->pwrite = 0;
  }
  int apb_read(int a) {
    top->psel = 1; top->penable = 0; top->pwrite = 0; top->paddr = a;
    cycles(1);
    top->penable = 1;
    top->eval();
    int d = top->prdata;
    cycles(1);
    top->psel = 0; top->penable = 0;
    return d;
  }
  void reset() {
    top->rst_n = 0;
    cycles(4);
    top->rst_n = 1;
    cycles(4);
  }
  int state() { return SIG(u_seq__DOT__st); }
};

// ------------------------------------------------------------------------------------- cases
struct Result {
  bool pass = true;
  std::string why;
  void check(bool c, const std::string &w) {
    if (!c && pass) { pass = false; why = w; }
  }
};
static std::map<std::string, double> figs;

enum { ST_OFF = 0, ST_BIAS, ST_MULT, ST_DEC, ST_BAND, ST_FLL, ST_DET, ST_LOCKED, ST_STBY, ST_WAKE,
       ST_FAIL, ST_MDONE };
enum { R_CTRL = 0, R_CHAN = 1, R_STAT = 2, R_NSEL = 3, R_FREAD = 4, R_BAND = 5, R_DSTEP = 6,
       R_ASSIST = 7, R_WAKEQ = 8, R_DECST = 9, R_ACQT = 10, R_EN = 11, R_DRIFT = 12, R_TUP = 13, R_SCR = 14,
       R_ID = 15 };

static double fq_mhz(int fq) { return fq * 0.390625; }

// an acquisition from a channel write; returns the time to lock (us) or -1
static double acquire(Sim &s, int n, double max_us = 40) {
  s.p.N = n;
  int64_t t0 = s.n_ref;
  s.apb_write(R_CHAN, n);
  s.cycles(4);   // the request reaches the sequencer
  s.run_until([&] { return s.top->lock || s.top->fail; }, max_us);
  if (!s.top->lock) return -1;
  return (s.n_ref - t0) / 400.0;
}

static bool ring_on_channel(Sim &s, int n, double tol_hz = 1e6) {
  return std::fabs(s.p.f - n * F_REF) < tol_hz;
}

// cold start with the multipliers locking late (R6)
static Result case_cold(Sim &s, int n, double d375, double d425, double v0) {
  Result r;
  s.p.mult_delay[0] = d375 * 1e-6;
  s.p.mult_delay[1] = d425 * 1e-6;
  s.p.vctrl = v0;
  s.reset();
  double tl = acquire(s, n, 40);
  r.check(tl > 0, "no lock within 40 us (state " + std::to_string(s.state()) + ")");
  r.check(!s.fail_seen, "fail raised");
  r.check(ring_on_channel(s, n), "locked off the channel: f = " + std::to_string(s.p.f / 1e6) + " MHz");
  double t_both = s.both_lock_ref >= 0 ? (s.both_lock_ref - 8) / 400.0 : 1e9;
  double t_dec = s.first_dec_ref >= 0 ? (s.first_dec_ref - 8) / 400.0 : -1;
  r.check(t_dec >= t_both, "decode began before both multipliers locked");
  r.check(std::fabs(s.vctrl_at_first_dec - s.p.v_mid()) < 0.02,
          "vctrl not centred at the first decode: " + std::to_string(s.vctrl_at_first_dec));
  r.check((s.top->mult_en) == 0, "multipliers still on in lock");
  r.check(s.p.vctrl > s.p.vth_lo && s.p.vctrl < s.p.vth_hi, "locked vctrl outside the drift window");
  figs["lock_us_n" + std::to_string(n) + "_m" + std::to_string((int)std::max(d375, d425))] = tl;
  return r;
}

static Result case_mult_never(Sim &s) {
  Result r;
  s.p.mult_never[1] = true;
  s.reset();
  s.apb_write(R_CHAN, 14);
  s.run_us(25);
  r.check(s.first_dec_ref < 0, "decoded without the 425 MHz multiplier's lock");
  r.check(s.top->fail && ((s.apb_read(R_STAT) >> 12) & 7) == 3, "no fail with cause MULT");
  r.check(!s.lock_seen, "lock without a multiplier");
  return r;
}

// C1: the decode waits for the centring; from 0 V and both rails. i_ua: the up current (tt's
// 5.56 uA unless given), the down current (1 - mism) of it
static Result case_centre(Sim &s, double v0, double mism, double i_ua = 5.56) {
  Result r;
  s.p.vctrl = v0;
  s.p.i_up = i_ua * 1e-6;
  s.p.i_dn = s.p.i_up * (1 - mism);
  s.p.mult_delay[0] = s.p.mult_delay[1] = 0.5e-6;   // early locks: the centring must hold the decode
  s.p.N = 13;
  s.reset();
  s.apb_write(R_CHAN, 13);
  s.run_until([&] { return s.first_dec_ref >= 0 || s.top->fail; }, 30);
  r.check(s.first_dec_ref >= 0, "no decode");
  // the window's middle within 12 mV: the monitor's 40 ns sampling at both ends of T_up (half of
  // it in T_up/2: up to 5 mV at 5.6 uA into 22 pF) and a 5 % mismatch of the assist currents
  // (6 mV) allow no more
  r.check(std::fabs(s.vctrl_at_first_dec - s.p.v_mid()) < 0.012,
          "vctrl at the first decode " + std::to_string(s.vctrl_at_first_dec) + " V");
  figs["centre_err_mv_v" + std::to_string((int)(v0 * 1000)) + (i_ua == 7.5 ? "_8ua" : "")] =
      (s.vctrl_at_first_dec - s.p.v_mid()) * 1e3;
  s.run_until([&] { return s.top->lock || s.top->fail; }, 40);
  r.check(s.top->lock && ring_on_channel(s, 13), "no lock on N = 13 after centring");
  return r;
}

// The decode's assist step on gm_pump, the filter and the monitor of a corner (Corner above): a
// cold start from vctrl = 0 V. The step (T_up x ASSIST / 256 cycles of fll_up) must fall inside the
// decoder's window (9.4-40.6 MHz: sns_decode's DELTA_LO, DELTA_HI) with a count (3.1 MHz) to spare
// each side; the decode accepted at the shortest window; lock on the channel. kvf0 and f0, when
// given, replace the corner's (the extremes of Kv where the decodes run).
static Result case_assist_corner(Sim &s, int ci, int n, double kvf0 = 0, double f0 = 0) {
  Result r;
  const Corner &c = CORNERS[ci];
  s.p.set_corner(c);
  if (kvf0 > 0) s.p.kvf0 = kvf0;
  if (f0 > 0) s.p.f0 = f0;
  s.p.vctrl = 0.0;
  s.p.mult_delay[0] = s.p.mult_delay[1] = 1e-6;
  s.reset();
  double tl = acquire(s, n, 40);
  r.check(tl > 0, "no lock within 40 us (state " + std::to_string(s.state()) + ")");
  r.check(!s.fail_seen, "fail raised");
  r.check(ring_on_channel(s, n), "locked off the channel: f = " + std::to_string(s.p.f / 1e6) + " MHz");
  r.check(std::fabs(s.vctrl_at_first_dec - s.p.v_mid()) < 0.012,
          "vctrl at the first decode " + std::to_string(s.vctrl_at_first_dec) + " V");
  r.check(s.step_phase == 2, "no assist step measured");
  double st_mhz = s.step_true_hz / 1e6;
  int ds = s.apb_read(R_DSTEP);
  if (ds & 0x8000) ds -= 0x10000;
  int as = s.apb_read(R_ASSIST);
  int tup = s.apb_read(R_TUP);
  std::string tag = std::string(c.name) + (kvf0 > 0 ? "_kv" + std::to_string((int)std::lround(kvf0 * 1000)) : "");
  figs["step_mhz_" + tag] = st_mhz;
  figs["assist_cyc_" + tag] = (as >> 8) & 255;
  figs["tup_cycles_" + tag] = tup;
  figs["centre_err_mv_" + tag] = (s.vctrl_at_first_dec - s.p.v_mid()) * 1e3;
  figs["lock_us_" + tag] = tl;
  (void)ds;
  return r;
}

// decoder vectors with the one-off measurement command
struct Vec { double f; double e1[3]; double e2[3]; double tol; };
static Result run_vectors(Sim &s, const std::vector<Vec> &vs, const char *tag, int *n_ok) {
  Result r;
  s.reset();
  int good = 0;
  for (auto &v : vs) {
    s.p.f_fix = v.f * 1e6;
    s.p.v_fix = s.p.vctrl;
    for (int i = 0; i < 3; i++) { s.p.err[0][i] = v.e1[i] * 1e6; s.p.err[1][i] = v.e2[i] * 1e6; }
    s.apb_write(R_CTRL, 4);
    s.cycles(4);
    s.run_until([&] { return s.state() == ST_MDONE || s.state() == ST_FAIL; }, 40);
    s.cycles(2);
    int fr = s.apb_read(R_FREAD);
    int ds = s.apb_read(R_DECST);
    bool ok = (ds >> 14) & 1;
    double fm = fq_mhz(fr);
    bool good1 = ok && std::fabs(fm - v.f) <= v.tol;
    if (good1) good++;
    else {
      char b[200];
      std::snprintf(b, sizeof b, "%s %.2f MHz read %.2f ok=%d (e %g %g %g / %g %g %g)", tag, v.f, fm, ok,
                    v.e1[0], v.e1[1], v.e1[2], v.e2[0], v.e2[1], v.e2[2]);
      s.notes.push_back(b);
      r.check(false, b);
    }
  }
  *n_ok = good;
  return r;
}

static Result case_dec_sweep(Sim &s) {
  std::vector<Vec> vs;
  for (double f = 1500; f <= 12000; f += 52.5) vs.push_back({f, {0, 0, 0}, {0, 0, 0}, 8});
  int ok;
  Result r = run_vectors(s, vs, "sweep", &ok);
  figs["dec_sweep_vectors"] = vs.size();
  figs["dec_sweep_read"] = ok;
  return r;
}

static Result case_dec_folds(Sim &s) {
  // R13: within 10 MHz of folds of each clock (0 and fs/2), spread over the range
  std::vector<Vec> vs;
  const double fs[3] = {375, 400, 425};
  for (int c = 0; c < 3; c++)
    for (int k = 9; k <= 62; k += 7) {
      double fold = k * fs[c] / 2;
      if (fold < 1520 || fold > 11960) continue;
      for (double o : {-9.0, -4.0, -1.5, 1.5, 4.0, 9.0}) vs.push_back({fold + o, {0, 0, 0}, {0, 0, 0}, 8});
    }
  int ok;
  Result r = run_vectors(s, vs, "fold", &ok);
  figs["dec_fold_vectors"] = vs.size();
  figs["dec_fold_read"] = ok;
  return r;
}

static Result case_dec_pairs(Sim &s, int which) {
  // C3: the pairs with +-5 MHz alias errors, the same fixed sign patterns for each
  static const double P[4][6] = {{5, 5, 5, 5, 5, 5}, {-5, -5, -5, -5, -5, -5},
                                 {5, -5, 5, -5, 5, -5}, {-5, 5, -5, 5, -5, 5}};
  static const double F[4][2] = {{5575, 6425}, {2650, 4150}, {6175, 6575}, {2987.5, 3387.5}};
  std::vector<Vec> vs;
  for (int j = 0; j < 2; j++) {
    vs.push_back({F[which][j], {0, 0, 0}, {0, 0, 0}, 8});
    for (auto &pt : P) vs.push_back({F[which][j], {pt[0], pt[1], pt[2]}, {pt[3], pt[4], pt[5]}, 16});
  }
  int ok;
  return run_vectors(s, vs, "pair", &ok);
}

// C3 safety: the eight pair frequencies with every sign pattern of +-5 MHz alias errors over both
// windows (64 each): the decoder may refuse (ambiguous at every window length: fail DECODE), but it
// must never read a wrong frequency
static Result case_pairs_all(Sim &s) {
  Result r;
  static const double F[8] = {5575, 6425, 2650, 4150, 6175, 6575, 2987.5, 3387.5};
  s.reset();
  int right = 0, refused = 0, wrong = 0, third = 0;
  for (double f : F) {
    for (int pat = 0; pat < 64; pat++) {
      s.p.f_fix = f * 1e6;
      s.p.v_fix = s.p.vctrl;
      for (int i = 0; i < 3; i++) {
        s.p.err[0][i] = ((pat >> i) & 1 ? 5e6 : -5e6);
        s.p.err[1][i] = ((pat >> (i + 3)) & 1 ? 5e6 : -5e6);
      }
      s.apb_write(R_CTRL, 4);
      s.cycles(4);
      s.run_until([&] { return s.state() == ST_MDONE || s.state() == ST_FAIL; }, 60);
      s.cycles(2);
      int dst = s.apb_read(R_DECST);
      bool ok = (dst >> 14) & 1;
      double fm = fq_mhz(s.apb_read(R_FREAD));
      if (ok && ((dst >> 15) & 1)) third++;
      if (!ok) refused++;
      else if (std::fabs(fm - f) <= 16) right++;
      else {
        wrong++;
        char b[160];
        std::snprintf(b, sizeof b, "%.1f MHz read %.2f with pattern %d", f, fm, pat);
        s.notes.push_back(b);
        r.check(false, b);
      }
    }
  }
  figs["pairs_all_right"] = right;
  figs["pairs_all_refused"] = refused;
  figs["pairs_all_wrong"] = wrong;
  figs["pairs_all_third"] = third;
  return r;
}

// C3 at its closest: 2650 MHz and 9037.5 MHz alias 12.5 MHz apart at all three clocks with the same
// slopes, so window 2 cannot part them. With all six aliases read 5 MHz high, the read is taken at
// 8 sample phases (the ring's and the latches' phase shifted between reads): each must read right.
// (The third window, 4 assist steps down, parts them when the two-window read is refused: failure
// note 150; the figure _third counts the reads it made.)
static Result case_pair_2650_phases(Sim &s) {
  Result r;
  s.reset();
  int right = 0, refused = 0, wrong = 0, third = 0;
  for (int k = 0; k < 8; k++) {
    s.p.f_fix = 2650e6;
    s.p.v_fix = s.p.vctrl;
    for (int i = 0; i < 3; i++) { s.p.err[0][i] = 5e6; s.p.err[1][i] = 5e6; }
    s.p.phase += 0.125;
    for (int i = 0; i < 3; i++) s.p.errph[i] += 0.37 * (i + 1);
    s.apb_write(R_CTRL, 4);
    s.cycles(4);
    s.run_until([&] { return s.state() == ST_MDONE || s.state() == ST_FAIL; }, 60);
    s.cycles(2);
    int dst = s.apb_read(R_DECST);
    bool ok = (dst >> 14) & 1;
    double fm = fq_mhz(s.apb_read(R_FREAD));
    if (ok && ((dst >> 15) & 1)) third++;
    if (!ok) refused++;
    else if (std::fabs(fm - 2650) <= 16) right++;
    else wrong++;
  }
  figs["pair_2650_phases_third"] = third;
  figs["pair_2650_phases_right"] = right;
  figs["pair_2650_phases_refused"] = refused;
  figs["pair_2650_phases_wrong"] = wrong;
  r.check(wrong == 0, std::to_string(wrong) + " of 8 read wrong");
  r.check(right == 8, std::to_string(refused) + " of 8 refused (9037.5 MHz fits as well)");
  return r;
}

// A wrong read that the two windows made by themselves (failure note 153): 9575 MHz with the alias
// errors -5, +5, -5 MHz in window 1 and +5, -5, +5 MHz in window 2 (375, 400, 425 MHz), at assist
// steps of 13.5-16 MHz (inside the corners' 13.5-28.9 MHz, docs/logic.md, the decode's assist step),
// three sample phases each, was read as 3170 MHz: 3170 MHz's aliases lie 5 MHz from 9575 MHz's, and
// its window 2 fits a step of about 38 MHz. The fixed source's Kv is set at each decode's start so
// that the step of that decode's assist length is the one asked. Every read must be right: a wrong
// read or a refusal is a miss. (The third window, taken after a refusal, sees window 1's errors.
// Since failure note 154 the two windows refuse this read, the 3170 MHz rival and the truth both
// fitting within the tolerance, and the third window reads it.)
static Result case_dec_9575_small_step(Sim &s) {
  Result r;
  static const double STEPS[4] = {13.5, 14.5, 15.5, 16.0};
  s.reset();
  int right = 0, refused = 0, wrong = 0, third = 0, n = 0;
  double st_lo = 1e9, st_hi = 0;
  for (double st : STEPS) {
    for (int k = 0; k < 3; k++) {
      s.p.f_fix = 9575e6;
      s.p.v_fix = s.p.vctrl;
      const double e1[3] = {-5, 5, -5}, e2[3] = {5, -5, 5};
      for (int i = 0; i < 3; i++) { s.p.err[0][i] = e1[i] * 1e6; s.p.err[1][i] = e2[i] * 1e6; }
      s.p.phase += 1.0 / 3.0;
      for (int i = 0; i < 3; i++) s.p.errph[i] += 0.37 * (i + 1);
      s.step_phase = 0;                          // the plant measures this read's step
      s.apb_write(R_CTRL, 4);
      s.cycles(4);
      s.run_until([&] { return s.state() == ST_DEC || s.state() == ST_FAIL; }, 40);
      // the assist length is known once the centring is done: Kv for a step of st MHz over it
      int len = SIG2(s, u_seq__DOT__assist_cyc);
      double dv = s.p.i_up * len * (T_REF * U_S) / s.p.c_f;
      s.p.kv_nom = (len > 0 ? st * 1e6 / dv : 0.8e9);
      s.run_until([&] { return s.state() == ST_MDONE || s.state() == ST_FAIL; }, 60);
      s.cycles(2);
      n++;
      if (s.step_phase == 2) {
        st_lo = std::min(st_lo, s.step_true_hz / 1e6);
        st_hi = std::max(st_hi, s.step_true_hz / 1e6);
      }
      int dst = s.apb_read(R_DECST);
      bool ok = (dst >> 14) & 1;
      double fm = fq_mhz(s.apb_read(R_FREAD));
      if (ok && ((dst >> 15) & 1)) third++;
      if (!ok) refused++;
      else if (std::fabs(fm - 9575) <= 16) right++;
      else {
        wrong++;
        char b[160];
        std::snprintf(b, sizeof b, "9575 MHz at a %.1f MHz step read %.2f (phase %d)", st, fm, k);
        s.notes.push_back(b);
      }
    }
  }
  s.p.kv_nom = 0.8e9;
  figs["dec9575_reads"] = n;
  figs["dec9575_right"] = right;
  figs["dec9575_refused"] = refused;
  figs["dec9575_wrong"] = wrong;
  figs["dec9575_third"] = third;
  figs["dec9575_step_lo_mhz"] = st_lo;
  figs["dec9575_step_hi_mhz"] = st_hi;
  r.check(wrong == 0, std::to_string(wrong) + " of " + std::to_string(n) + " read wrong");
  r.check(right == n, std::to_string(refused) + " of " + std::to_string(n) + " refused");
  return r;
}

// C5: a q400 beat every 40 (5 MHz) or 67 (3 MHz) cycles never raises lock
static Result case_beat(Sim &s, double beat_mhz) {
  Result r;
  s.p.beat = beat_mhz * 1e6;
  s.reset();
  s.apb_write(R_CHAN, 14);
  s.run_us(60);
  r.check(!s.lock_seen, "lock rose on a beat");
  return r;
}

// C5 on wake, where the multipliers are off and lock rests on the quiet count alone: a ring that
// wakes 5 MHz (3 MHz) off and is never captured beats q400 every 40 (67) cycles: no lock
static Result case_wake_beat(Sim &s, double beat_mhz) {
  Result r;
  s.reset();
  r.check(acquire(s, 14, 40) > 0, "no lock");
  s.run_us(2);
  s.apb_write(R_CTRL, 3);
  s.run_us(5);
  s.p.beat = beat_mhz * 1e6;
  s.lock_seen = false;
  s.apb_write(R_CTRL, 1);
  s.run_us(30);
  r.check(!s.lock_seen, "lock rose on a beat after wake");
  r.check(s.lol_seen, "no lol on a beat after wake");
  return r;
}

// lol and re-acquire
static Result case_lol(Sim &s) {
  Result r;
  s.p.mult_delay[0] = 5e-6;   // late locks on every acquisition (R6)
  s.p.mult_delay[1] = 3e-6;
  s.reset();
  double tl = acquire(s, 12, 40);
  r.check(tl > 0, "no first lock");
  s.run_us(3);
  s.lock_seen = false;
  s.p.kick = 40e6;     // a disturbance the detector cannot hold
  s.run_until([&] { return s.top->lol; }, 10);
  r.check(s.top->lol, "no lol after a 40 MHz kick");
  r.check(!s.top->lock, "lock still high with lol");
  s.run_until([&] { return s.top->lock || s.top->fail; }, 40);
  r.check(s.top->lock && ring_on_channel(s, 12), "no re-lock on N = 12 after lol");
  r.check(!s.top->lol, "lol still high after re-lock");
  int st = s.apb_read(R_STAT);
  r.check((st >> 5) & 1, "lol_seen not set");
  s.apb_write(R_STAT, 1 << 5);
  r.check(!((s.apb_read(R_STAT) >> 5) & 1), "lol_seen not cleared by a write of 1");
  return r;
}

// drift (R5, W4): steps towards the window's middle, one way, no lol; then trk at its end
static Result case_drift(Sim &s, double sign) {
  Result r;
  s.reset();
  double tl = acquire(s, 13, 40);
  r.check(tl > 0, "no lock");
  s.run_us(2);
  s.lol_seen = false;
  // ring slows (sign +1): vctrl rises: trk steps up. The rate is the fastest drift the plan states,
  // design review R5's 0 -> 100 -> 0 C ramp over 1 ms, in cells: at ss, 5.6 GHz, +125.4 MHz in 0.5 ms
  // against a first cell of 25.1 MHz (ring.sp's header) is one cell per 100 us; here one of the
  // plant's cells (a quarter of the locked band's step) per 100 us. drift_trk's hold (90 us) must
  // keep up with it: vctrl may pass the window's edge while a step ramps in, not run away
  double cell = s.p.step_f(s.top->b) / 4.0;
  double rate = cell / 100.0;                               // Hz a us
  s.p.drift_rate = -sign * rate / 1e-6;
  int steps_up = 0, steps_dn = 0;
  double kvv = s.p.kv(s.top->b);
  double span_us = 0.16 * kvv / rate + 100.0 * (s.K / 2 + 2) + 40.0;   // to the window's edge, the steps, the end
  int64_t end = s.n_ref + (int64_t)(std::max(160.0, span_us) * 400);
  bool exh = false;
  int64_t exh_ref = -1;
  double past = 0;                                          // furthest past the edge before trk ran out (V)
  while (s.n_ref < end) {
    s.cycles(1);
    if (SIG2(s, u_drift__DOT__step_up)) steps_up++;
    if (SIG2(s, u_drift__DOT__step_dn)) steps_dn++;
    if (s.top->lol && !exh) { r.check(false, "lol before trk ran out"); break; }
    if (SIG2(s, u_drift__DOT__exhausted) && !exh) { exh = true; exh_ref = s.n_ref; }
    if (!exh) past = std::max(past, sign > 0 ? s.p.vctrl - s.p.vth_hi : s.p.vth_lo - s.p.vctrl);
    if (exh && s.n_ref > exh_ref + 40 * 400) break;
  }
  // the loop's usable vctrl is 0.15-0.50 V: the excursion past the edge must stay inside it
  r.check(sign > 0 ? s.p.vth_hi + past < 0.50 : s.p.vth_lo - past > 0.15,
          "vctrl ran " + std::to_string(past * 1e3) + " mV past the window's edge while trk still had cells");
  figs[sign > 0 ? "drift_past_mv_up" : "drift_past_mv_dn"] = past * 1e3;
  figs[sign > 0 ? "drift_rate_mhz_us_up" : "drift_rate_mhz_us_dn"] = rate / 1e6;
  int want = sign > 0 ? s.K - s.K / 2 : s.K / 2;
  r.check(sign > 0 ? (steps_up == want && steps_dn == 0) : (steps_dn == want && steps_up == 0),
          "steps up/down " + std::to_string(steps_up) + "/" + std::to_string(steps_dn));
  r.check(exh, "trk exhausted not reported");
  r.check(((s.apb_read(R_STAT) >> 3) & 1) == 1, "status bit trk_exhausted not readable");
  figs[sign > 0 ? "drift_steps_up" : "drift_steps_dn"] = sign > 0 ? steps_up : steps_dn;
  // up (design review L2, L3): trk exhausted and the drift going on, vctrl runs into the pump's
  // and the varactor's saturation at 0.50 V, where Kv is 0: the loop loses hold, the phase slips,
  // the first q400 toggle is a lol and the loop re-acquires on another band. (Down, vctrl would
  // fall the whole 0.22 V to 0 V first: about 0.8 ms more at this rate; the up case stands for both.)
  if (sign > 0 && exh) {
    // the ring's frequency without the detector's part, vctrl and the band, on the cycle before lol
    // (after it the re-acquisition reloads trk and loads BAND0 into b at once)
    double df = 0, v = 0;
    int b0 = s.top->b;
    int64_t end_l = s.n_ref + 400 * 400;
    while (s.n_ref < end_l && !s.top->lol && !s.top->fail) {
      df = s.f_nop() - 13 * F_REF;
      v = s.p.vctrl;
      b0 = s.top->b;
      s.cycles(1);
    }
    r.check(s.top->lol, "no lol within 400 us of trk running out, the drift going on");
    figs["drift_exh_to_lol_us"] = (s.n_ref - exh_ref) / 400.0;
    figs["drift_vctrl_at_lol_mv"] = v * 1e3;
    figs["drift_df_at_lol_mhz"] = df / 1e6;
    int64_t t_lol = s.n_ref;
    s.run_until([&] { return s.top->lock || s.top->fail; }, 60);
    r.check(s.top->lock && ring_on_channel(s, 13), "no relock on N = 13 after the lol");
    figs["drift_relock_us"] = (s.n_ref - t_lol) / 400.0;
    figs["drift_relock_band_step"] = s.top->b - b0;
  }
  r.check(!s.fail_seen, "fail raised on a locked loop");
  return r;
}

// L2: while locked one q400 toggle is a lol. The ring is forced to slip at a beat of beat_mhz from
// its locked phase (a loop that has lost hold at the pump's compliance slips this way); lol must
// rise within one beat period (a slip toggles q400 twice a beat, the first within half a beat).
// The beat then stops and the loop must lock again.
static Result case_lol_beat(Sim &s, double beat_mhz) {
  Result r;
  s.reset();
  r.check(acquire(s, 14, 40) > 0, "no lock");
  s.run_us(2);
  s.lol_seen = false;
  s.p.beat = beat_mhz * 1e6;
  int64_t t0 = s.n_ref;
  double period_us = 1.0 / beat_mhz;
  s.run_until([&] { return s.top->lol || s.top->fail; }, 2 * period_us);
  double tl = (s.n_ref - t0) / 400.0;
  r.check(s.top->lol && tl <= period_us,
          "no lol within one beat period (" + std::to_string(period_us) + " us): " +
          (s.top->lol ? std::to_string(tl) + " us" : "none in two"));
  r.check(!s.top->lock, "lock still high with lol");
  char tag[40];
  std::snprintf(tag, sizeof tag, "lol_us_beat_%gmhz", beat_mhz);
  for (char *c = tag; *c; c++) if (*c == '.') *c = 'p';
  figs[tag] = tl;
  s.p.beat = 0;
  s.run_until([&] { return s.top->lock || s.top->fail; }, 40);
  r.check(s.top->lock && ring_on_channel(s, 14), "no relock after the beat stopped");
  return r;
}

// L3, L4: the ring handed to the detector on the neighbouring harmonic (the band or the FLL gone
// wrong: the FLL's error e is 0 at N +- 1 too, so it settles there). The detector captures it and
// q400 goes quiet; only the harmonic proof (the 375/425 aliases, one count a window off) can refuse
// it: no lock there, DET's 20 us ends in lol and a re-acquisition, which (the offset gone) locks on N.
static Result case_capture_neighbour(Sim &s, int sign) {
  Result r;
  const int n = 13;
  s.p.fll_kick = sign * F_REF;
  s.reset();
  s.p.N = n;
  int64_t t0 = s.n_ref;
  s.apb_write(R_CHAN, n);
  s.cycles(4);
  bool lock_off = false, cap_nb = false;
  int64_t end = s.n_ref + 90 * 400;
  while (s.n_ref < end && !s.top->fail) {
    s.cycles(1);
    if (s.p.captured && s.p.harm == n + sign) cap_nb = true;
    if (s.top->lock && std::fabs(s.p.f - n * F_REF) > 100e6) lock_off = true;
    if (s.top->lock) break;
  }
  r.check(cap_nb, "the detector never captured N " + std::string(sign > 0 ? "+" : "-") + " 1 (the case tests nothing)");
  r.check(!lock_off, "lock rose on the neighbouring harmonic (f = " + std::to_string(s.p.f / 1e6) + " MHz)");
  r.check(s.lol_seen, "no lol (re-acquisition) after the neighbour");
  r.check(s.top->lock && ring_on_channel(s, n), "no lock on N = 13 after the re-acquisition");
  r.check(!s.fail_seen, "fail raised");
  figs[sign > 0 ? "nb_lock_us_plus" : "nb_lock_us_minus"] = (s.n_ref - t0) / 400.0;
  return r;
}

// L4: stray latch edges (one extra count each, at 375 MHz, 0.2 us apart) while the harmonic proof
// runs: the proof must not restart (the running count stays within its tolerance) and the loop
// locks. In this plant the locked aliases are exact, so the running count is otherwise exact: one
// stray leaves it one count off, which the former +-1 passed too; two are 2 off, which it did not.
static Result case_stray_edge(Sim &s, int n_stray) {
  Result r;
  const int n = 14;
  s.reset();
  s.p.N = n;
  int64_t t0 = s.n_ref;
  s.apb_write(R_CHAN, n);
  s.cycles(4);
  // into DET, then the stray 0.4 us later (after the boost, with the proof running)
  s.run_until([&] { return s.state() == ST_DET || s.top->fail; }, 40);
  s.p.stray_dom = 0;
  for (int k = 0; k < n_stray; k++) s.p.stray_at.push_back(s.n_ref + 160 + 80 * k);
  int restarts_after = 0;
  bool seen_stray = false;
  s.run_until([&] {
    if (s.p.stray_t >= 0) seen_stray = true;
    // a restart after the stray: a tick with the proof running and the counts out of its tolerance
    if (seen_stray && SIG2(s, tick) && SIG2(s, u_lock__DOT__hrun) && !SIG2(s, u_lock__DOT__hfit) &&
        SIG2(s, pump_en) && SIG2(s, u_lock__DOT__acq))
      restarts_after++;
    return s.top->lock || s.top->fail;
  }, 40);
  r.check(s.p.strays == n_stray, std::to_string(s.p.strays) + " of " + std::to_string(n_stray) +
          " stray edges given before lock");
  r.check(s.top->lock && ring_on_channel(s, n), "no lock after the stray edges");
  r.check(restarts_after == 0, std::to_string(restarts_after) + " proof restarts after the first stray edge");
  std::string tag = "stray" + std::to_string(n_stray);
  figs[tag + "_proof_restarts"] = restarts_after;
  figs[tag + "_lock_us"] = (s.n_ref - t0) / 400.0;
  return r;
}

// L3: wake at a random phase. The ring restarts at a seeded phase and delay (printed as notes);
// six standby-wake rounds, each must lock again by the detector alone, with no lol.
static Result case_wake_random(Sim &s) {
  Result r;
  s.p.seed = 20261221;
  s.p.rng.seed(s.p.seed);
  s.reset();
  r.check(acquire(s, 12, 40) > 0, "no lock");
  double worst = 0;
  for (int k = 0; k < 6 && r.pass; k++) {
    s.run_us(2);
    s.apb_write(R_CTRL, 3);
    s.run_us(3);
    r.check(s.state() == ST_STBY, "not in standby");
    s.lol_seen = false;
    int64_t tw = s.n_ref;
    s.apb_write(R_CTRL, 1);
    s.run_until([&] { return s.top->lock || s.top->lol; }, 10);
    r.check(s.top->lock && !s.lol_seen, "wake " + std::to_string(k + 1) + ": no lock, or lol");
    r.check(s.top->mult_en == 0, "multipliers restarted on wake");
    worst = std::max(worst, (s.n_ref - tw) / 400.0);
  }
  figs["wake_random_lock_us_max"] = worst;
  figs["wake_random_restarts"] = s.p.restarts;
  return r;
}

// standby and wake (R7)
static Result case_standby(Sim &s, int mode) {
  // mode 0: small drift in standby, vc_hi forced in standby, wake relocks by the detector alone
  // mode 1: wake 4 MHz off then captured (toggles at first, then quiet)
  // mode 2: wake 30 MHz off: keeps toggling: lol after the mask, re-acquire
  Result r;
  if (mode == 2) {
    s.p.mult_delay[0] = 5e-6;   // late locks on the re-acquisition after wake (R6)
    s.p.mult_delay[1] = 5e-6;
  }
  s.reset();
  r.check(acquire(s, 14, 40) > 0, "no lock");
  s.run_us(2);
  int b0 = s.top->b, trk0 = s.top->trk;
  double v0 = s.p.vctrl;
  s.apb_write(R_CTRL, 3);
  s.cycles(4);
  r.check(s.state() == ST_STBY, "not in standby");
  r.check(!s.top->ring_en && !s.top->pump_en && !s.top->mult_en && s.top->bias_en && s.top->ldo_en,
          "standby enables wrong");
  double vsave = s.p.vctrl;
  s.p.vctrl = 0.48;     // vc_hi while in standby: drift_trk must stay masked
  s.run_us(3);
  s.p.vctrl = vsave;
  r.check(s.top->trk == trk0 && s.top->b == b0, "b or trk moved in standby");
  s.run_us(7);
  s.p.drift += mode == 0 ? 2e6 : mode == 1 ? 4.5e6 : 30e6;
  s.lock_seen = false;
  s.lol_seen = false;
  int64_t tw = s.n_ref;
  s.apb_write(R_CTRL, 1);
  s.run_until([&] { return s.top->lock || s.top->lol; }, 10);
  if (mode < 2) {
    r.check(s.top->lock, "no lock after wake");
    r.check(!s.lol_seen, "lol after wake");
    r.check(s.top->mult_en == 0, "multipliers restarted on wake");
    r.check(s.top->b == b0 && s.top->trk == trk0, "b or trk changed on wake");
    figs[mode == 0 ? "wake_lock_us_2mhz" : "wake_lock_us_4p5mhz"] = (s.n_ref - tw) / 400.0;
  } else {
    r.check(!s.top->lock, "lock on a wake that keeps toggling");
    double tl = (s.n_ref - tw) / 400.0;
    r.check(s.top->lol && tl >= 2.0, "no lol after the 2 us mask (" + std::to_string(tl) + " us)");
    s.run_until([&] { return s.top->lock || s.top->fail; }, 40);
    r.check(s.top->lock && ring_on_channel(s, 14), "no re-acquisition after wake lol");
  }
  (void)v0;
  return r;
}

// out-of-range requests and an unreachable target
static Result case_range(Sim &s) {
  Result r;
  s.reset();
  s.apb_write(R_CHAN, 15);
  s.run_us(2);
  r.check(s.top->fail && s.state() == ST_OFF && !s.top->bias_en, "N = 15 from off: not fail-and-untouched");
  r.check(((s.apb_read(R_STAT) >> 12) & 7) == 1, "cause not RANGE");
  r.check(acquire(s, 12, 40) > 0, "no lock on N = 12");
  r.check(!s.top->fail, "fail not cleared by a valid request");
  int b0 = s.top->b, trk0 = s.top->trk;
  for (int n : {11, 0, 15, 9}) {
    s.apb_write(R_CHAN, n);
    s.run_us(3);
    r.check(s.top->fail, "no fail for N = " + std::to_string(n));
    r.check(s.top->lock && s.state() == ST_LOCKED && s.top->b == b0 && s.top->trk == trk0,
            "loop touched by N = " + std::to_string(n));
    r.check((s.apb_read(R_CHAN) & 15) == 12, "channel register changed by N = " + std::to_string(n));
  }
  return r;
}

static Result case_unreach(Sim &s) {
  Result r;
  s.p.f0 = 2.4e9;        // a ring whose band 31 sits far below 5.6 GHz
  s.reset();
  s.apb_write(R_CHAN, 14);
  s.run_until([&] { return s.top->fail || s.top->lock; }, 60);
  r.check(s.top->fail && ((s.apb_read(R_STAT) >> 12) & 7) == 2, "no fail with cause REACH");
  r.check(!s.lock_seen, "lock on an unreachable target");
  r.check(s.top->mult_en == 0 && !s.top->pump_en && !s.top->fll_up && !s.top->fll_dn,
          "FTL or pump still driving after fail");
  double v = s.p.vctrl;
  int b = s.top->b;
  s.run_us(5);
  r.check(s.p.vctrl == v && s.top->b == b, "loop moved after fail");
  return r;
}

static Result case_chan_change(Sim &s) {
  Result r;
  s.p.mult_delay[0] = 3e-6;   // late locks on every acquisition (R6)
  s.p.mult_delay[1] = 5e-6;
  s.reset();
  r.check(acquire(s, 14, 40) > 0, "no lock on 14");
  r.check(s.top->nsel == 2, "nsel not 2 for N = 14");
  s.run_us(2);
  double tl = acquire(s, 12, 40);
  r.check(tl > 0 && ring_on_channel(s, 12), "no re-lock on N = 12");
  r.check(s.top->nsel == 0, "nsel not 0 for N = 12");
  figs["chan_change_us"] = tl;
  return r;
}

static Result case_regs(Sim &s) {
  Result r;
  s.reset();
  r.check(s.apb_read(R_ID) == 0xF1C2, "ID");
  s.apb_write(R_SCR, 0xA5C3);
  r.check(s.apb_read(R_SCR) == 0xA5C3, "scratch");
  r.check(s.apb_read(R_NSEL) == 0x24, "nsel table reset value");
  r.check((s.apb_read(R_CHAN) & 15) == 14, "channel reset value");
  s.apb_write(R_NSEL, 0x12);          // a swapped table: N=12 -> 2, 13 -> 0, 14 -> 1
  r.check(s.apb_read(R_NSEL) == 0x12, "nsel table write");
  r.check(s.top->nsel == 1, "nsel pin does not follow the table (N = 14 -> 1)");
  s.apb_write(R_NSEL, 0x24);
  r.check(s.apb_read(R_ASSIST) == 46, "assist reset value (fraction 46, no length before a centring)");
  s.apb_write(R_ASSIST, 0x1234);
  r.check(s.apb_read(R_ASSIST) == 0x34, "assist write (the length field is read-only)");
  s.apb_write(R_ASSIST, 0);
  r.check(s.apb_read(R_ASSIST) == 1, "assist 0 not taken as 1");
  s.apb_write(R_ASSIST, 46);
  r.check(s.apb_read(R_TUP) == 0, "T_up reset value");
  r.check(s.apb_read(R_WAKEQ) == 400, "wake quiet reset value");
  s.apb_write(R_WAKEQ, 50);
  r.check(s.apb_read(R_WAKEQ) == 200, "wake quiet not held at >= 200");
  s.apb_write(R_WAKEQ, 400);
  r.check(s.apb_read(R_CTRL) == 0, "ctrl reset value");
  r.check((s.apb_read(R_STAT) & 0xF00) == 0, "state not OFF");
  r.check(s.apb_read(R_EN) == 0, "enables not all off");
  r.check(acquire(s, 13, 40) > 0, "no lock on 13");
  int st = s.apb_read(R_STAT);
  r.check((st & 1) && ((st >> 8) & 15) == ST_LOCKED && ((st >> 4) & 1), "status in lock");
  r.check((s.apb_read(R_CTRL) & 1) == 1, "run not set by the channel write");
  r.check((s.apb_read(R_CHAN) & 15) == 13, "channel readback");
  int bd = s.apb_read(R_BAND);
  int ntrk = 0;
  for (int i = 0; i < s.K; i++) ntrk += (s.top->trk >> i) & 1;
  r.check((bd & 31) == s.top->b && ((bd >> 8) & 31) == ntrk, "band register");
  // the decode's step length from the centring's T_up: floor(T_up x 46 / 256)
  int tup = s.apb_read(R_TUP), asr = s.apb_read(R_ASSIST);
  r.check(tup > 0 && ((asr >> 8) & 255) == std::max(1, std::min(255, tup * 46 / 256)),
          "assist length not T_up x 46/256: T_up " + std::to_string(tup) + ", ASSIST " + std::to_string(asr));
  r.check(std::fabs(fq_mhz(s.apb_read(R_FREAD)) - 5200) < 60, "frequency read far from 5.2 GHz");
  int en = s.apb_read(R_EN);
  r.check((en & 0x3F) == 0x3F && ((en >> 6) & 3) == 0, "enables in lock");
  int acqt = s.apb_read(R_ACQT);
  r.check(acqt > 0, "acquisition time");
  figs["acq_time_reg_us"] = acqt * 0.04;
  s.apb_write(R_CTRL, 0);
  s.cycles(4);
  r.check(s.state() == ST_OFF && s.apb_read(R_EN) == 0, "run = 0 does not power down");
  return r;
}

int main(int argc, char **argv) {
  std::string name, trace;
  for (int i = 1; i < argc; i++) {
    if (!std::strcmp(argv[i], "--case") && i + 1 < argc) name = argv[++i];
    else if (!std::strcmp(argv[i], "--trace") && i + 1 < argc) trace = argv[++i];
  }
  std::map<std::string, std::function<Result(Sim &)>> cases = {
    {"cold_n12_late375", [](Sim &s) { return case_cold(s, 12, 6.0, 1.0, 0.0); }},
    {"cold_n13_late425", [](Sim &s) { return case_cold(s, 13, 1.0, 6.0, 0.0); }},
    {"cold_n14_late_both", [](Sim &s) { return case_cold(s, 14, 4.0, 4.0, 0.7); }},
    {"cold_n14_early", [](Sim &s) { return case_cold(s, 14, 0.5, 0.5, 0.325); }},
    {"mult_never_locks", case_mult_never},
    {"centre_from_0v", [](Sim &s) { return case_centre(s, 0.0, 0.05); }},
    {"centre_from_vdd", [](Sim &s) { return case_centre(s, 0.7, 0.05); }},
    {"centre_from_low_rail", [](Sim &s) { return case_centre(s, 0.15, 0.0); }},
    {"centre_from_high_rail", [](Sim &s) { return case_centre(s, 0.50, 0.0); }},
    {"centre_from_0v_8ua", [](Sim &s) { return case_centre(s, 0.0, 0.0, 7.5); }},   // I x R1 = 37.5 mV
    // the decode's assist step at the five corners' pump, filter, monitor and Kv, from 0 V
    {"assist_tt", [](Sim &s) { return case_assist_corner(s, 0, 13); }},
    {"assist_ss_hot", [](Sim &s) { return case_assist_corner(s, 1, 13); }},
    {"assist_ss_cold", [](Sim &s) { return case_assist_corner(s, 2, 13); }},
    {"assist_ff_hot", [](Sim &s) { return case_assist_corner(s, 3, 13); }},
    {"assist_ff_cold", [](Sim &s) { return case_assist_corner(s, 4, 13); }},
    // the extremes of Kv where the decodes run, at the first decode's band (seq's BAND0: 10, 15, 19
    // for N = 12, 13, 14): ss_hot's least Kv/f0 (0.110 /V) on band 10 of this plant, 4.18 GHz (the
    // ring's band 10 at ss_hot lies higher, 4.34 GHz: acquisition blocks, build/acq/ss_hot/p.json);
    // ff_cold's largest (0.176 /V) with band 19 at 6.28 GHz (tuning's ff_cold band 16, 5.88 GHz,
    // times band 19 over band 16 of the acquisition blocks at ff_hot, 6448/6041 MHz)
    {"assist_kv_low", [](Sim &s) { return case_assist_corner(s, 1, 12, 0.1104); }},
    {"assist_kv_high", [](Sim &s) { return case_assist_corner(s, 4, 14, 0.1764, 5.12e9); }},
    {"decode_sweep", case_dec_sweep},
    {"decode_folds", case_dec_folds},
    {"pair_5575_6425", [](Sim &s) { return case_dec_pairs(s, 0); }},
    {"pair_2650_4150", [](Sim &s) { return case_dec_pairs(s, 1); }},
    {"pair_6175_6575", [](Sim &s) { return case_dec_pairs(s, 2); }},
    {"pair_2987_3387", [](Sim &s) { return case_dec_pairs(s, 3); }},
    {"pairs_all_error_patterns", case_pairs_all},
    {"pair_2650_phases", case_pair_2650_phases},
    {"decode_9575_small_step", case_dec_9575_small_step},
    {"beat_40_cycles", [](Sim &s) { return case_beat(s, 5.0); }},
    {"beat_67_cycles", [](Sim &s) { return case_beat(s, 3.0); }},
    {"wake_beat_40_cycles", [](Sim &s) { return case_wake_beat(s, 5.0); }},
    {"wake_beat_67_cycles", [](Sim &s) { return case_wake_beat(s, 3.0); }},
    {"lol_reacquire", case_lol},
    // L2: one toggle while locked is a lol, whatever the beat
    {"lol_beat_0p05mhz", [](Sim &s) { return case_lol_beat(s, 0.05); }},
    {"lol_beat_0p2mhz", [](Sim &s) { return case_lol_beat(s, 0.2); }},
    {"lol_beat_0p4mhz", [](Sim &s) { return case_lol_beat(s, 0.4); }},
    // L3, L4: the detector captures the neighbouring harmonic; the proof refuses it
    {"capture_n_plus_1", [](Sim &s) { return case_capture_neighbour(s, +1); }},
    {"capture_n_minus_1", [](Sim &s) { return case_capture_neighbour(s, -1); }},
    {"harm_proof_stray_edge", [](Sim &s) { return case_stray_edge(s, 1); }},
    {"harm_proof_two_stray_edges", [](Sim &s) { return case_stray_edge(s, 2); }},
    {"wake_random_phase", case_wake_random},
    {"drift_up", [](Sim &s) { return case_drift(s, +1); }},
    {"drift_down", [](Sim &s) { return case_drift(s, -1); }},
    {"standby_wake", [](Sim &s) { return case_standby(s, 0); }},
    {"wake_toggle_then_quiet", [](Sim &s) { return case_standby(s, 1); }},
    {"wake_keeps_toggling", [](Sim &s) { return case_standby(s, 2); }},
    {"out_of_range", case_range},
    {"unreachable_target", case_unreach},
    {"channel_change", case_chan_change},
    {"registers", case_regs},
  };
  if (name.empty() || name == "--list") {
    for (auto &c : cases) std::printf("%s\n", c.first.c_str());
    return 0;
  }
  auto it = cases.find(name);
  if (it == cases.end()) {
    std::fprintf(stderr, "unknown case %s\n", name.c_str());
    return 2;
  }
  Sim s(argc, argv);
  if (!trace.empty()) {
    s.tr = std::fopen(trace.c_str(), "w");
    s.trs = std::fopen((trace + ".seq").c_str(), "w");
    if (!s.tr) { std::fprintf(stderr, "cannot write %s\n", trace.c_str()); return 2; }
  }
  Result r = it->second(s);
  r.check(s.viol_lock == 0, std::to_string(s.viol_lock) + " decodes began before both multipliers locked");
  r.check(s.viol_centre == 0, std::to_string(s.viol_centre) + " decodes began with vctrl off centre");
  // every case's first decode: the assist step inside the decoder's window (9.4-40.6 MHz) with a
  // count (3.125 MHz) to spare each side
  if (s.step_phase == 2)
    r.check(s.step_true_hz >= 12.5e6 && s.step_true_hz <= 37.5e6,
            "assist step " + std::to_string(s.step_true_hz / 1e6) + " MHz outside 12.5-37.5 MHz");
  for (auto &n : s.notes) std::printf("note %s: %s\n", name.c_str(), n.c_str());
  for (auto &f : figs) std::printf("fig %s %.4g\n", f.first.c_str(), f.second);
  std::printf("sim_us %s %.2f\n", name.c_str(), s.n_ref / 400.0);
  std::printf("case %s %s %s\n", name.c_str(), r.pass ? "pass" : "miss", r.pass ? "" : r.why.c_str());
  if (s.tr) std::fclose(s.tr);
  return 0;
}
