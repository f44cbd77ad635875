#!/usr/bin/env python3
"""ftl: bit-true Python mirror of flaxlock_ctrl's frequency-tracking loop (FTL).

The flaxlock architecture (Model) asks for the FTL as a bit-true mirror of the RTL, checked
decision by decision against it on recorded traces. One function a block, names as in the RTL:
  alias_count   alias_cnt + gray_sync: rising edges of a latch's sample stream inside a window
                whose ends are clk_ref snapshots, with the crossing's latency
  alias_count_at  the same rule as a running count at any snapshot, vectorised over numpy arrays
                (model/acquire.py's latches; tests/model/test_acquire.py checks it against
                alias_count)
  sns_decode    the candidate scoring of rtl/sns_decode.sv on the tables of rtl/sns_table_pkg.sv
                (read from that generated file, so the model and the RTL share them): sns_table for
                the two windows across the assist step, sns_table_b for the third window's decode
                (seq: a window 4 assist steps down, read against window 1 when the two-window read
                is refused; failure note 150)
  BandSet       rtl/band_set.sv: first step by a nominal band step (by channel and direction), then
                the secant on the last two decodes
  assist_len    rtl/seq.sv's decode step length from the centring's T_up (register ASSIST's
                fraction assist_k)
  fll_pulse     rtl/fll.sv's assist pulse for a frequency error
  fll_eval      rtl/fll.sv's decision after a measurement on the continuous counters
  harm_step     rtl/lock_det.sv's harmonic proof at a window tick: the 375/425 MHz running counts
                within HARM_TOL of the channel's, HARM_WIN windows in a row (design review L4)
  LolRule       rtl/lock_det.sv's loss of lock: while locked one q400 toggle, otherwise (wake or
                DET after its mask) two toggles LOL_WIN cycles or less apart (design review L2)
Units as in the RTL: alias counts in 3.125/m MHz over 8 x 40 ns x m windows; frequencies in FQ
units of 0.390625 MHz (N x 400 MHz = N x 1024 FQ); the harness's time unit is 40 ns / 8160.

Use:
  python3 model/ftl.py --freq-mhz F [--n N] [--step-mhz 20]
      decodes F with ideal latches (two windows across an assist step, m = 1, 2, 4 as the RTL
      repeats) and prints the frequency read; then runs the band set for channel N on the logic
      bench's model ring (the nominal band table of tests/rtl/tb_main.cpp) started from the
      channel's start band (seq.sv's BAND0; band 16 for a frequency that is not a channel), and
      prints the band chosen.
  python3 model/ftl.py --assist-table [--assist-k 46]
      prints the decode's assist step at the five corners from the block figures (ASSIST_CORNERS
      below): T_up as the logic counts it, the step's length, dV and the step at the corner's Kv
      where the decodes run; the table of docs/logic.md ("The decode's assist step")
  python3 model/ftl.py --check TRACE [TRACE ...]
      replays the logic bench's traces (tests/rtl/tb_main.cpp --trace) through the functions
      above and prints `ftl_decisions = N` and `ftl_differences = M` (every decision that differs).
"""

import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE_SV = os.path.join(ROOT, "rtl", "sns_table_pkg.sv")

# ---- parameters, as in the RTL (named there with their reasons)
FS_U = (120, 128, 136)          # 375, 400, 425 MHz in units of 3.125 MHz
DELTA_LO, DELTA_HI = 3, 13      # sns_decode: assist step 9.4-40.6 MHz
DELTA_LO_B, DELTA_HI_B = 14, 40 # sns_decode, table B: the third window's step 43.75-125 MHz
STEP3_MUL = 4                   # seq: the third window's step down, in assist steps
NEAR = 4
MARGIN_Q = 7
RTOL_Q = {0: 21, 1: 17, 2: 15}  # by log2 m
RMAX = 1023
SETTLE1_Q, MAX_IT, REACH_Q = 57, 5, 256                 # band_set
S_UP_Q, S_DN_Q = (159, 189, 223), (238, 276, 317)       # band_set: first step's band step by N - 12
BAND0 = (10, 15, 19)            # seq: the first decode's band by N - 12
MAX_ITER, MAX_PULSE, DONE_E = 12, 1023, 2               # fll (DONE_E: done at M = 16, |e| <= 2)
ASSIST_K = 46                   # regs: reset of ASSIST, the decode's step as T_up x 46/256
HARM_WIN, HARM_TOL = 25, 4      # lock_det: the proof's windows, its tolerance in counts (L4)
LOL_WIN = 400                   # lock_det: two toggles this many cycles apart or less (wake, DET)
EXP375 = (3, 2, 1)              # alias counts a 40 ns window at lock, N = 12, 13, 14
EXP425 = (5, 4, 3)
T_REF_U = 510                   # clk_ref period, harness units
PERIOD_U = (544, 510, 480)      # latch clocks, harness units


def load_table(path=TABLE_SV, name="sns_table"):
    """Candidates of one table of the generated package (the function NAME, an entry a case line in
    index order): per clock (k, s, x)."""
    text = open(path).read()
    m = re.search(r"\bfunction automatic logic \[23:0\] " + name + r"\(.*?\bendfunction\b", text, re.S)
    rows = re.findall(r"^\s*32'd(\d+)\s*: return 24'h([0-9a-fA-F]{6});", m.group(0), re.M) if m else []
    if [int(i) for i, _ in rows] != list(range(len(rows))):
        raise ValueError(f"{path}: {name}'s entries are not numbered 0, 1, 2, ... in order")
    table = []
    for _, w in rows:
        v = int(w, 16)
        table.append(tuple(((v >> (8 * c)) & 63, (v >> (8 * c + 6)) & 1, (v >> (8 * c + 7)) & 1)
                           for c in range(3)))
    return table


TABLE = load_table()
TABLE_B = load_table(name="sns_table_b")


# ------------------------------------------------------------------------------ alias_cnt
def alias_count(bits, t0_u, period_u, t_start_u, t_end_u):
    """Rising edges of a latch's samples counted between two clk_ref snapshots.

    bits[i] is the latch output sampled at t0 + i*period. alias_cnt counts the step i -> i+1 two
    of its clock edges later (the latch's output is registered once, then compared with its last
    value), and the snapshot at a clk_ref edge sees what the counter held two clk_ref edges before
    (gray_sync's two flops; for q400, its input register and the counter itself). So the window
    holds the steps whose sample i+2 falls in (t_start - 2 T_ref, t_end - 2 T_ref].
    """
    lo, hi = t_start_u - 2 * T_REF_U, t_end_u - 2 * T_REF_U
    n = 0
    for i in range(len(bits) - 2):
        t2 = t0_u + (i + 2) * period_u
        if lo < t2 <= hi and bits[i] == "0" and bits[i + 1] == "1":
            n += 1
    return n


def alias_count_at(t_clk, bits, t_snap, t_ref):
    """alias_count as a running count, vectorised: the count that a clk_ref snapshot at t_snap sees,
    from the latch's samples bits[i] at its clock's rising edges t_clk[i] (any time unit, t_ref the
    clk_ref period in it; t_clk ascending, possibly jittered). It counts the steps i -> i+1 from 0 to
    1 whose sample i+2 lies at or before t_snap - 2 t_ref, so that
        alias_count_at(..., t_end) - alias_count_at(..., t_start)
    is alias_count(bits, t0, period, t_start, t_end) on a uniform clock (checked in the tests).
    t_snap may be an array; the result then is an array of counts."""
    b = np.asarray(bits, dtype=np.int8)
    t = np.asarray(t_clk, dtype=float)
    steps = np.cumsum((b[:-1] == 0) & (b[1:] == 1))          # steps[m]: steps i <= m
    idx = np.searchsorted(t, np.asarray(t_snap, dtype=float) - 2 * t_ref, side="right") - 1
    # idx: the last sample at or before t_snap - 2 t_ref; the steps counted have i + 2 <= idx
    return np.where(idx >= 2, steps[np.clip(idx - 2, 0, len(steps) - 1)], 0)


# ------------------------------------------------------------------------------ sns_decode
def _next_ks(k, s, x):
    if not x:
        return k, s
    return (k + 1, 0) if s else (k, 1)


def candidate_score(entry, n1, n2, msh, dlo=DELTA_LO, dhi=DELTA_HI):
    """R (twice the least worst-case residual) and the window sums of one candidate."""
    f1, f2 = [], []
    for c, (k, s, x) in enumerate(entry):
        base = (k * FS_U[c]) << msh
        f1.append(base + n1[c] if s else base - n1[c])
        k2, s2 = _next_ks(k, s, x)
        base2 = (k2 * FS_U[c]) << msh
        f2.append(base2 + n2[c] if s2 else base2 - n2[c])
    mx1, mn1, mx2, mn2 = max(f1), min(f1), max(f2), min(f2)
    r = max(mx1 - mn1, mx2 - mn2, mx2 - mn1 - (dhi << msh), mx1 - mn2 + (dlo << msh))
    return min(r, RMAX), mx1 + mn1, mx2 + mn2


def sns_decode(msh, n1, n2, tsel=0):
    """Bit-true decode: (ok, f_q, dstep_q (16-bit), r_best, margin); tsel: table B and its step range."""
    table, dlo, dhi = (TABLE_B, DELTA_LO_B, DELTA_HI_B) if tsel else (TABLE, DELTA_LO, DELTA_HI)
    best_r, best_i, best_s1, best_s2 = RMAX, 0, 0, 0
    pre_riv = suf_riv = RMAX
    hist = []
    for c, entry in enumerate(table):
        r, s1, s2 = candidate_score(entry, n1, n2, msh, dlo, dhi)
        prefmin = min(hist[: max(0, c - NEAR)], default=RMAX)   # candidates 0 .. c-NEAR-1
        hist.append(r)
        if r < best_r:
            best_r, best_i, best_s1, best_s2 = r, c, s1, s2
            pre_riv, suf_riv = prefmin, RMAX
        elif c > best_i + NEAR:
            suf_riv = min(suf_riv, r)
    riv = min(pre_riv, suf_riv)
    mg = (riv - best_r) & 1023
    sh = 2 - msh
    # accepted: the winner fits within the tolerance, its margin over the rival exceeds it, and (table
    # A only) the rival does not itself fit within it (failure note 154)
    ok = ((best_r << sh) <= RTOL_Q[msh]) and ((mg << sh) >= MARGIN_Q) and (bool(tsel) or (riv << sh) > RTOL_Q[msh])
    fq = best_s1 << sh
    fq = 0 if fq < 0 else 65535 if fq > 65535 else fq
    dq = ((best_s2 - best_s1) << sh) & 0xFFFF
    return ok, fq, dq, best_r, mg


# ------------------------------------------------------------------------------ band_set
class BandSet:
    """rtl/band_set.sv: returns (settled, unreach, b_next, f_sel) for each decode."""

    def __init__(self):
        self.pv = False
        self.b_prev = 0
        self.f_prev = 0
        self.it = 0

    @staticmethod
    def _clamp(v):
        return 0 if v < 0 else 31 if v > 31 else v

    @staticmethod
    def _at_end(b):
        return b in (0, 31)

    def step(self, first, b_cur, f_cur, f_t):
        d_cur = f_t - f_cur
        ad_cur = abs(d_cur)
        if first or not self.pv:
            self.pv, self.it = True, 0
            if ad_cur <= SETTLE1_Q:
                return 1, 0, b_cur, f_cur
            ch = min((f_t >> 10) & 3, 2)                 # f_t = N x 1024: N - 12
            s_nom = (S_DN_Q if d_cur < 0 else S_UP_Q)[ch]
            q = (2 * ad_cur + s_nom) // (2 * s_nom)
            stp = max(q, 1)
            b_est = self._clamp(b_cur - stp if d_cur < 0 else b_cur + stp)
            if b_est == b_cur:
                return 1, int(self._at_end(b_cur) and ad_cur > REACH_Q), b_cur, f_cur
            self.b_prev, self.f_prev, self.it = b_cur, f_cur, 0
            return 0, 0, b_est, 0
        d_prev = f_t - self.f_prev
        ad_prev = abs(d_prev)
        df = f_cur - self.f_prev
        db = b_cur - self.b_prev
        prev_nearer = ad_prev < ad_cur
        near_b = self.b_prev if prev_nearer else b_cur
        near_f = self.f_prev if prev_nearer else f_cur
        near_d = ad_prev if prev_nearer else ad_cur
        if db == 0 or df == 0 or ((db < 0) != (df < 0)):
            return 1, int(self._at_end(near_b) and near_d > REACH_Q), near_b, near_f
        q = (2 * ad_cur * abs(db) + abs(df)) // (2 * abs(df))
        b_est = self._clamp(b_cur - q if d_cur < 0 else b_cur + q)
        if b_est == b_cur:
            return 1, int(self._at_end(b_cur) and ad_cur > REACH_Q), b_cur, f_cur
        if b_est == self.b_prev or self.it == MAX_IT:
            return 1, int(self._at_end(near_b) and near_d > REACH_Q), near_b, near_f
        if abs(b_est - b_cur) == 1:
            # one band on: its middle from the measured band step, no decode
            slope = (2 * abs(df) + abs(db)) // (2 * abs(db))
            f_pred = f_cur + slope if b_est > b_cur else f_cur - slope
            unreach = int(self._at_end(b_est) and abs(f_pred - f_t) > REACH_Q)
            return 1, unreach, b_est, (0 if f_pred < 0 else f_pred & 0xFFFF)
        self.b_prev, self.f_prev = b_cur, f_cur
        self.it += 1
        return 0, 0, b_est, 0


# ------------------------------------------------------------------------------ seq
def assist_len(t_up, k=ASSIST_K):
    """The decode's assist step in clk_ref cycles: floor(T_up x k / 256), held within 1-255."""
    q = (t_up * k) >> 8
    return 255 if q > 255 else 1 if q == 0 else q


# The decode's assist step at the five corners, from the block figures: vth_lo, vth_hi (blk_cgm_bias
# with the PTAT vref); gm_pump's up current at vctrl 0.185, 0.325 and 0.465 V and its down current at
# 0.185 V (blk_gm_pump, commit 7a15d5c; uA); rfac = cfac (the corner's); Kv/f0's least and largest
# over the channel bands (tuning, blocks of commit 4d66973; /V); the lowest and highest frequency a
# decode runs at (GHz: 4.8, or band 10's middle if lower; 5.6, or band 19's middle if higher: the
# first decode is on seq.sv's BAND0, 10/15/19 for N = 12/13/14; tuning's band 16 or channel band
# times the acquisition blocks' band 10 or 19 over it, build/acq/CORNER/p.json, ff_hot's for ff_cold;
# build/logic/assist_band0.py).
ASSIST_CORNERS = {
    "tt":      (0.22040, 0.43065, 5.6505, 5.5635, 5.3357, 5.4968, 1.0, 0.141035, 0.163998, 4.80, 5.70),
    "ss_hot":  (0.23068, 0.45074, 5.7254, 5.6196, 5.2787, 5.5010, 1.2, 0.110430, 0.141652, 4.28, 5.60),
    "ss_cold": (0.21814, 0.42624, 4.1454, 4.0911, 3.9210, 4.0234, 1.2, 0.130891, 0.166664, 4.26, 5.60),
    "ff_hot":  (0.23320, 0.45567, 9.1954, 9.0228, 8.6492, 8.8754, 0.8, 0.123282, 0.149165, 4.80, 6.30),
    "ff_cold": (0.21494, 0.42000, 6.7284, 6.6248, 6.3390, 6.5725, 0.8, 0.139621, 0.176418, 4.80, 6.28),
}
LF_R1, LF_C1, LF_C2 = 4.65e3, 21e-12, 1.3e-12   # loop_filter, times rfac and cfac
T_CLK = 2.5e-9                               # clk_ref


def assist_step_at(corner, k=ASSIST_K):
    """(T_up, ASSIST, dV in V, step in MHz) at the corner's ends: the monitor's lags move T_up by
    -65 to +15 ns around C1's span over the mean up current (failure note 130), and the step runs
    at the corner's least Kv with the shortest T_up and its largest with the longest."""
    vl, vh, u185, u325, u465, d185, fac, kf_lo, kf_hi, f_lo, f_hi = ASSIST_CORNERS[corner]
    c1, c2, r1 = LF_C1 * fac, LF_C2 * fac, LF_R1 * fac
    ct = c1 + c2
    span = (vh - vl) - r1 * c1 / ct * (u465 + d185) * 1e-6     # C1 between the two crossings
    slope = (u185 + u325 + u465) / 3 * 1e-6 / ct
    out = []
    for lag, kv in ((-65e-9, kf_lo * f_lo), (15e-9, kf_hi * f_hi)):
        t_up = int((span / slope + lag) / T_CLK)
        n = assist_len(t_up, k)
        dv = u325 * 1e-6 * n * T_CLK / ct
        out.append((t_up, n, dv, kv * dv * 1e3))
    return span, out


def assist_table(k=ASSIST_K):
    lines = ["| corner | vth_hi - vth_lo (V) | C1 span counted (V) | T_up (cycles) | ASSIST (cycles) "
             "| dV (mV) | Kv where decodes run (GHz/V) | step (MHz) |",
             "|---|---|---|---|---|---|---|---|"]
    lo, hi = 1e9, 0.0
    for c in ASSIST_CORNERS:
        vl, vh = ASSIST_CORNERS[c][:2]
        kf_lo, kf_hi, f_lo, f_hi = ASSIST_CORNERS[c][7:]
        span, ((t0, n0, dv0, s0), (t1, n1, dv1, s1)) = assist_step_at(c, k)
        lo, hi = min(lo, s0), max(hi, s1)
        lines.append(f"| {c} | {vh - vl:.3f} | {span:.3f} | {t0}-{t1} | {n0}-{n1} | {dv0 * 1e3:.1f}-"
                     f"{dv1 * 1e3:.1f} | {kf_lo * f_lo:.2f}-{kf_hi * f_hi:.2f} | {s0:.1f}-{s1:.1f} |")
    lines.append(f"over the corners: {lo:.1f}-{hi:.1f} MHz against {DELTA_LO * 3.125:.1f}-"
                 f"{DELTA_HI * 3.125:.1f} MHz (x{lo / (DELTA_LO * 3.125):.2f} and "
                 f"x{DELTA_HI * 3.125 / hi:.2f} inside), ASSIST_K = {k}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------ fll
def fll_pulse(delta_q, dstep_q, assist_cyc):
    """Assist pulse (cycles, before the MAX_PULSE clamp) for an error f_t - f of delta_q."""
    ad = min(abs(delta_q), 4095)
    den = 1 if (dstep_q & 0x8000 or dstep_q == 0) else dstep_q
    return (ad * assist_cyc + den // 2) // den


def fll_eval(m, d375, d425, ch, it, delta_q):
    """Decision after a measurement: (next state, delta, m, done, err); states as in fll.sv:
    0 idle, 1 pulse computation, 3 align (a longer look)."""
    e = (d425 - m * EXP425[ch]) - (d375 - m * EXP375[ch])
    ae = abs(e)
    if m == 16 and ae <= DONE_E:
        return 0, delta_q, m, 1, 0
    if it == MAX_ITER - 1:
        return 0, delta_q, m, 0, 1
    if ae <= 1:
        return 3, delta_q, 16, 0, 0
    sh = {4: 3, 8: 2, 16: 1}[m]
    delta_new = -(e << sh)
    m_new = m * 2 if (ae <= 4 and m != 16) else m
    return 1, delta_new, m_new, 0, 0


# ------------------------------------------------------------------------------ lock_det
def harm_step(hrun, w, d375, d425, ch, harm_ok):
    """The harmonic proof at a window tick (detector on, multipliers running): the running counts
    d375, d425 since the proof's start (c - s, 10 bits) against (w + 1) windows of the channel's
    aliases. Returns (hrun, w, harm_ok) after the tick."""
    e375 = d375 - (w + 1) * EXP375[ch]
    e425 = d425 - (w + 1) * EXP425[ch]
    hfit = abs(e375) <= HARM_TOL and abs(e425) <= HARM_TOL
    if not hrun or not hfit or w == HARM_WIN - 1:
        if hrun and not hfit:
            harm_ok = 0
        elif hrun and w == HARM_WIN - 1:
            harm_ok = 1
        return 1, 0, harm_ok
    return 1, w + 1, harm_ok


class LolRule:
    """Loss of lock, one clk_ref edge at a time, driven by events: arm(cycle, arm, one) when
    lol_arm or lol_one change after that cycle's edge, toggle(cycle) for a q400 toggle that the
    next edge sees while armed; toggle returns whether that edge raises lol_evt."""

    def __init__(self):
        self.arm, self.one = 0, 0
        self.z = 0          # the edge at which `since` was last set to 0
        self.seen = 0

    def set_arm(self, cycle, arm, one):
        if arm and not self.arm:
            self.z, self.seen = cycle, 0     # edge `cycle` still saw lol_arm low: since = 0, seen = 0
        self.arm, self.one = arm, one

    def toggle(self, cycle):
        edge = cycle + 1
        since = min(LOL_WIN, (edge - 1) - self.z)
        evt = bool(self.one or (self.seen and since < LOL_WIN))
        self.z, self.seen = edge, 1
        return evt


# ------------------------------------------------------------------------------ ideal decode
def ideal_stream(f_hz, fs_hz, n, phase0):
    return "".join("1" if ((phase0 + f_hz * i / fs_hz) % 1.0) < 0.5 else "0" for i in range(n))


def ideal_counts(f_hz, msh, phase0=0.1234):
    """Alias counts of ideal latches over one window of 8 x 40 ns x m (the same sample count as the
    RTL's window), with the harness's snapshot rule on an aligned grid."""
    out = []
    for c, fs in enumerate((375e6, 400e6, 425e6)):
        per = PERIOD_U[c]
        nwin = (8 << msh) * (15 + c)                   # samples a window: 120/128/136 x m
        bits = ideal_stream(f_hz, fs, nwin + 40, phase0 + 0.37 * c)
        t0 = 0
        t_start = 2 * T_REF_U + 10 * per + 1           # a window 10 samples into the stream
        t_end = t_start + nwin * per
        out.append(alias_count(bits, t0, per, t_start, t_end))
    return out


def decode_ideal(f_mhz, step_mhz=20.0):
    """The RTL's decode sequence with ideal latches: m = 1, 2, 4 until accepted; at each m the two
    windows across the step, and if refused the third window STEP3_MUL steps down against window 1
    (its read then is window 1's: f_q + dstep_q, and the step a STEP3_MUL-th of dstep_q)."""
    for msh in range(3):
        n1 = ideal_counts(f_mhz * 1e6, msh)
        n2 = ideal_counts((f_mhz + step_mhz) * 1e6, msh, phase0=0.61)
        res = sns_decode(msh, n1, n2)
        if res[0]:
            return msh, n1, n2, res, None
        n3 = ideal_counts((f_mhz - STEP3_MUL * step_mhz) * 1e6, msh, phase0=0.83)
        ok, fq, dq, r, mg = sns_decode(msh, n3, n1, tsel=1)
        if ok:
            dqs = (dq ^ 0x8000) - 0x8000
            return msh, n1, n2, (ok, (fq + dq) & 0xFFFF, (dqs >> 2) & 0xFFFF, r, mg), n3
    return msh, n1, n2, res, n3


def model_ring_band_mhz(b):
    """The logic bench's ring (tests/rtl/tb_main.cpp) at vctrl 0.325 V with trk at mid-travel: band
    b at 4.08 GHz (tt) + steps growing 45 -> 100 MHz, plus one trk cell of a quarter of the band's step."""
    f = 4080.0
    for i in range(b):
        f += 45.0 + 55.0 * i / 31.0
    return f + (45.0 + 55.0 * min(b, 30) / 31.0) / 4.0


def band_set_ideal(f_target_mhz, b0=16):
    """Band set on the model ring, ideal decodes at each band's middle; the band chosen."""
    bs = BandSet()
    f_t = int(round(f_target_mhz / 0.390625))
    b, first = b0, True
    for _ in range(12):
        _, _, _, (ok, fq, _, _, _), _ = decode_ideal(model_ring_band_mhz(b))
        if not ok:
            return None, "decode ambiguous"
        settled, unreach, b_next, _ = bs.step(first, b, fq, f_t)
        first = False
        if settled:
            return b_next, "unreachable" if unreach else "ok"
        b = b_next
    return b, "no settle"


# ------------------------------------------------------------------------------ trace check
def check_traces(paths):
    decisions = 0
    diffs = []
    for path in paths:
        name = os.path.basename(path)
        bs = BandSet()
        wins = []
        fll_delta = 0
        cent_len = None
        lol = LolRule()
        lol_want = set()         # edges at which the mirror raises lol_evt
        lol_got = set()          # ... and the RTL (LEVT)
        with open(path) as fh:
            lines = fh.read().splitlines()
        i = 0
        while i < len(lines):
            tok = lines[i].split()
            i += 1
            if not tok:
                continue
            kind = tok[0]
            if kind == "WIN":
                w, ts, te = int(tok[1]), int(tok[2]), int(tok[3])
                n_rtl = [int(x) for x in tok[4:7]]
                for d in range(3):
                    ws = lines[i].split()
                    i += 1
                    t0 = int(ws[2])
                    bits = ws[3] if len(ws) > 3 else ""
                    n = alias_count(bits, t0, PERIOD_U[d], ts, te)
                    decisions += 1
                    if n != n_rtl[d]:
                        diffs.append(f"{name}: alias window {w} clock {d}: model {n}, RTL {n_rtl[d]}")
                wins.append(n_rtl)
            elif kind == "DEC":
                v = [int(x) for x in tok[1:]]
                msh, n1, n2 = v[0], v[1:4], v[4:7]
                rtl = (bool(v[7]), v[8], v[9], v[10], v[11])
                tsel = v[12] if len(v) > 12 else 0
                mod = sns_decode(msh, n1, n2, tsel)
                decisions += 1
                if tuple(mod) != rtl:
                    diffs.append(f"{name}: decode m={1 << msh} tsel={tsel} n1={n1} n2={n2}: model {mod}, RTL {rtl}")
            elif kind == "BAND":
                v = [int(x) for x in tok[1:]]
                mod = bs.step(v[0], v[1], v[2], v[3])
                rtl = tuple(v[4:8])
                decisions += 1
                # f_sel is meaningful only when settled
                if (mod[0], mod[1], mod[2]) != rtl[:3] or (mod[0] and mod[3] != rtl[3]):
                    diffs.append(f"{name}: band set {v[:4]}: model {mod}, RTL {rtl}")
            elif kind == "CENT":
                t_up, k, length = (int(x) for x in tok[1:4])
                cent_len = length
                decisions += 1
                if assist_len(t_up, k) != length:
                    diffs.append(f"{name}: assist length T_up={t_up} k={k}: model {assist_len(t_up, k)}, RTL {length}")
            elif kind == "FLLS":
                fll_delta = int(tok[1])
                decisions += 1
                if cent_len is None or int(tok[3]) != cent_len:
                    diffs.append(f"{name}: the FLL's step length {tok[3]} is not the last centring's {cent_len}")
            elif kind == "FLLP":
                delta, dstep, assist, quo = (int(x) for x in tok[1:5])
                mod = fll_pulse(delta, dstep, cent_len if cent_len is not None else assist)
                decisions += 1
                if mod != quo:
                    diffs.append(f"{name}: fll pulse delta={delta}: model {mod}, RTL {quo}")
            elif kind == "FLLE":
                arrow = tok.index("->")
                m, d375, d425, ch, it = (int(x) for x in tok[1:6])
                rtl = tuple(int(x) for x in tok[arrow + 1:arrow + 6])
                mod = fll_eval(m, d375, d425, ch, it, fll_delta)
                decisions += 1
                if mod != rtl:
                    diffs.append(f"{name}: fll eval m={m} d375={d375} d425={d425}: model {mod}, RTL {rtl}")
                fll_delta = rtl[1]
            elif kind == "HARM":
                arrow = tok.index("->")
                hrun, w, d375, d425, ch, hok = (int(x) for x in tok[1:arrow])
                rtl = tuple(int(x) for x in tok[arrow + 1:arrow + 4])
                mod = harm_step(hrun, w, d375, d425, ch, hok)
                decisions += 1
                if mod != rtl:
                    diffs.append(f"{name}: harmonic proof w={w} d375={d375} d425={d425} ch={ch}: "
                                 f"model {mod}, RTL {rtl}")
            elif kind == "LARM":
                lol.set_arm(int(tok[1]), int(tok[2]), int(tok[3]))
            elif kind == "LTOG":
                cyc = int(tok[1])
                decisions += 1
                if lol.toggle(cyc):
                    lol_want.add(cyc + 1)
            elif kind == "LEVT":
                lol_got.add(int(tok[1]))
        for e in sorted(lol_want ^ lol_got):
            diffs.append(f"{name}: lol at edge {e}: model {int(e in lol_want)}, RTL {int(e in lol_got)}")
    return decisions, diffs


def main():
    ap = argparse.ArgumentParser(description="flaxlock FTL: bit-true mirror of flaxlock_ctrl")
    ap.add_argument("--freq-mhz", type=float, help="decode one frequency with ideal latches")
    ap.add_argument("--n", type=int, default=None, help="band chosen for channel N (default: for the frequency read)")
    ap.add_argument("--step-mhz", type=float, default=20.0, help="assist step between the windows")
    ap.add_argument("--check", nargs="+", metavar="TRACE", help="compare logic-bench traces")
    ap.add_argument("--assist-table", action="store_true", help="the decode's assist step at five corners")
    ap.add_argument("--assist-k", type=int, default=ASSIST_K, help="ASSIST's fraction of T_up, /256")
    args = ap.parse_args()
    if args.assist_table:
        print(assist_table(args.assist_k))
        return 0
    if args.check:
        missing = [p for p in args.check if not os.path.isfile(p)]
        if missing:
            print("ftl: missing trace " + " ".join(missing), file=sys.stderr)
            return 2
        decisions, diffs = check_traces(args.check)
        for d in diffs:
            print("difference " + d)
        print(f"ftl_decisions = {decisions}")
        print(f"ftl_differences = {len(diffs)}")
        return 0
    if args.freq_mhz is None:
        ap.error("give --freq-mhz F or --check TRACE")
    msh, n1, n2, (ok, fq, dq, r, mg), n3 = decode_ideal(args.freq_mhz, args.step_mhz)
    print(f"freq_in_mhz = {args.freq_mhz:.3f}")
    print(f"counts_window1 = {n1[0]} {n1[1]} {n1[2]}   (375 400 425 MHz, m = {1 << msh})")
    print(f"counts_window2 = {n2[0]} {n2[1]} {n2[2]}")
    if n3 is not None:
        print(f"counts_window3 = {n3[0]} {n3[1]} {n3[2]}   (the third window, {STEP3_MUL} steps down; "
              f"the read and the score below are its decode's)")
    print(f"decode_ok = {int(ok)}")
    print(f"freq_read_mhz = {fq * 0.390625:.3f}")
    print(f"step_read_mhz = {((dq ^ 0x8000) - 0x8000) * 0.390625:.3f}")
    print(f"score = {r}  margin = {mg}  (units of {3.125 / (1 << msh):.4g} MHz)")
    target = args.n * 400.0 if args.n else fq * 0.390625
    b0 = BAND0[args.n - 12] if args.n in (12, 13, 14) else 16
    band, why = band_set_ideal(target, b0)
    print(f"band_target_mhz = {target:.3f}   (model ring of the logic bench, from band {b0})")
    print(f"band_chosen = {band}  ({why}; middle {model_ring_band_mhz(band) if band is not None else float('nan'):.1f} MHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
