#!/usr/bin/env python3
"""seq: flaxlock_ctrl's sequencer and the blocks it waits on, clock by clock on clk_ref.

The flaxlock architecture (Logic, Model) asks for the FTL as a bit-true mirror of the RTL; this file
is the part of flaxlock_ctrl that acquisition runs through, one clk_ref edge a call of Ctrl.edge:
  ftl_front   sync_2ff on lock375, lock425, vc_lo, vc_hi (two flops), q400's input register, the
              40 ns tick (ph16 == 15); the alias counts c375, c400, c425 come in as ftl_front gives
              them (model/acquire.py makes them from the latches' samples, alias_cnt and gray_sync's
              latency as ftl.alias_count has it)
  seq         rtl/seq.sv: states, the centring's sub-phases (C_DN, C_PRE, C_UP, C_BACK, C_DONE), the
              decode's sub-phases (D_ALIGN ... D_W3), timers and counters, the assist pins, BAND0
              (each acquisition's first decode on the channel's band), the plausibility window on a
              decode's read (F_LO_Q..F_HI_Q: a read the ring cannot make is refused)
  sns_decode  ftl.sns_decode on the held window counts, its result `done` 6 + ceil(candidates / 2)
              edges after seq's dec_start (two lanes a cycle and a three-stage pipe)
  band_set    ftl.BandSet, its result 2, 28 or 53 edges after bs_start (no division, one, or the
              secant's band-step division after it: div_u takes 23 edges and one to be seen)
  fll         rtl/fll.sv's states, its pulse through ftl.fll_pulse (div_u of 21 bits), its decision
              through ftl.fll_eval
  lock_det    the quiet count, the harmonic proof through ftl.harm_step, lol's rule as the RTL's
  drift_trk   only load_mid (trk to mid-travel at each acquisition); drift steps while locked are
              not part of acquisition
Parameters are read from the RTL's parameter defaults (rtl/seq.sv, lock_det.sv, fll.sv) and
regs.sv's reset values (ASSIST_K, quiet_wake), so that a change there shows here.

An edge: every register takes its next value from the values before the edge (Ctrl.edge(inp), inp
the inputs as they stand before the edge); afterwards Ctrl.out() gives the pins (enables, assist,
b, lock), as the plant sees them for the cycle that follows.

Use:
  python3 model/seq.py --check TRACE.seq [TRACE.seq ...]
      replays the logic bench's traces of the sequencer (tests/rtl/tb_main.cpp --trace TRACE with
      the mirror's lines, written to TRACE.seq: IN, the inputs before a clk_ref edge, and OUT, the
      pins after it, each when one of them changes) through Ctrl and prints every difference in the
      state, the sub-phases, the assist pins, b, lock, fail, pump_en, boost and trk_fast at each
      edge, then `seq_edges = N`, `seq_transitions = M` and `seq_differences = D`.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ftl  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rtl_params(name):
    """`parameter int NAME = VALUE` defaults of rtl/NAME.sv."""
    text = open(os.path.join(ROOT, "rtl", name + ".sv")).read()
    return {k: int(v) for k, v in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}


def regs_resets():
    """Reset values of regs.sv that the sequencer reads: ASSIST_K (parameter) and quiet_wake."""
    text = open(os.path.join(ROOT, "rtl", "regs.sv")).read()
    qw = int(re.search(r"quiet_wake\s*<=\s*10'd(\d+);", text).group(1))
    return rtl_params("regs")["ASSIST_K"], qw


P_SEQ = rtl_params("seq")
P_LOCK = rtl_params("lock_det")
P_FLL = rtl_params("fll")
ASSIST_K, QUIET_WAKE = regs_resets()

# states (flaxlock_pkg) and sub-phases (seq.sv)
(ST_OFF, ST_BIAS, ST_MULT, ST_DEC, ST_BAND, ST_FLL, ST_DET, ST_LOCKED, ST_STBY, ST_WAKE,
 ST_FAIL, ST_MDONE) = range(12)
STATE_NAMES = ("OFF", "BIAS", "MULT", "DEC", "BAND", "FLL", "DET", "LOCKED", "STBY", "WAKE",
               "FAIL", "MDONE")
C_DN, C_PRE, C_UP, C_BACK, C_DONE = range(5)
(D_ALIGN, D_W1, D_STEP, D_SETTLE, D_ALIGN2, D_W2, D_SCAN, D_WAITB, D_STEP3, D_SETTLE3, D_ALIGN3,
 D_W3) = range(12)
(FC_NONE, FC_RANGE, FC_REACH, FC_MULT, FC_CENTRE, FC_DECODE, FC_FLL, FC_ACQ) = range(8)
F_IDLE, F_DIV, F_PULSE, F_ALIGN, F_MEAS, F_EVAL = range(6)

M10 = 1023                           # CNT_W = 10 counters
# ftl.sns_decode's ok without seq's plausibility window, where ftl offers the choice
SNS_RAW = {"plaus": False} if "plaus" in ftl.sns_decode.__code__.co_varnames else {}
DEC_LAT = {0: 6 + math.ceil(len(ftl.TABLE) / 2), 1: 6 + math.ceil(len(ftl.TABLE_B) / 2)}
DIV_FLL = 21 + 2                     # fll: dv_start's edge to dv_done seen (div_u NW = 21)
BS_LAT_NONE, BS_LAT_ONE, BS_LAT_TWO = 2, 28, 53   # band_set: bs_start's edge to bs_done seen


class Inputs:
    """flaxlock_ctrl's inputs before an edge: the analog flags (asynchronous levels), q400 as the
    latch gives it, ftl_front's counts (clk_ref domain) and the register fields seq reads."""
    __slots__ = ("lock375", "lock425", "vc_lo", "vc_hi", "q400", "c375", "c400", "c425",
                 "run", "start_req", "stby_req", "meas_req", "chan_bad", "ch")

    def __init__(self):
        for k in self.__slots__:
            setattr(self, k, 0)
        self.ch = 2


class Ctrl:
    """seq, lock_det, fll, band_set and sns_decode's latency, one clk_ref edge a call."""

    def __init__(self, assist_k=ASSIST_K, quiet_wake=QUIET_WAKE, ph16=0, b=16, harm_step=None):
        self.assist_k, self.quiet_wake = assist_k, quiet_wake
        self.harm_step = harm_step or ftl.harm_step      # a test may tie the proof off in a copy
        # ftl_front
        self.m375 = self.s375f = self.m425 = self.s425f = 0
        self.mlo = self.vlo = self.mhi = self.vhi = 0
        self.q400_r = 0
        self.ph16 = ph16
        # seq
        self.st, self.cph, self.dph = ST_OFF, C_DN, D_ALIGN
        self.timer = self.tmult = self.tup = self.ccnt = self.back = self.fwd = 0
        self.scan_hold = self.dec_tsel_r = 0
        self.wcnt = 0
        self.s375 = self.s400 = self.s425 = 0
        self.n1 = [0, 0, 0]
        self.n2 = [0, 0, 0]
        self.meas_mode, self.first, self.harm_conf, self.retry = 0, 1, 0, 0
        self.tdet = 0
        self.band_wait = self.band_final = self.acq_timing = 0
        self.dec_msh_r = 0
        self.dec_start = self.bs_start = self.bs_first = self.fll_start = 0
        self.fll_delta0 = 0
        self.trk_load_mid = 0
        self.b = b
        self.lol = self.fail = 0
        self.fail_cause = FC_NONE
        self.fread = self.dstep = 0
        self.assist_cyc = 0
        self.t_up = 0
        # sns_decode: (edge at which seq sees done, ok, f_q, dstep_q)
        self.dec_pend = None
        self.dec_done = self.dec_ok = self.dec_f = self.dec_dstep = 0
        # band_set
        self.bset = ftl.BandSet()
        self.bs_pend = None
        self.bs_done = self.bs_settled = self.bs_unreach = self.bs_b_next = self.bs_f_sel = 0
        # fll
        self.f_st = F_IDLE
        self.f_delta = 0
        self.f_pulse = 0
        self.f_m, self.f_mcnt, self.f_iter = 4, 0, 0
        self.f_s375 = self.f_s425 = 0
        self.f_up = self.f_dn = self.f_done = self.f_err = 0
        self.f_div_at = None
        self.f_quo = 0
        # lock_det
        self.q400_d = 0
        self.qcnt = 0
        self.hrun, self.hw, self.h375, self.h425, self.harm_ok = 0, 0, 0, 0, 0
        self.since, self.seen, self.lol_evt = 0, 0, 0
        # drift_trk (load_mid only)
        self.trk_mid_loads = 0
        self.n = 0                    # edges so far

    # ------------------------------------------------------------------ seq's combinational pins
    def enables(self, st=None):
        """(bias, ldo, ring, buf, pulser, pump, mult, trk_fast) for a state."""
        st = self.st if st is None else st
        if st in (ST_BIAS, ST_STBY, ST_MDONE):
            return 1, 1, 0, 0, 0, 0, 0, 0
        if st in (ST_MULT, ST_DEC, ST_BAND, ST_FLL):
            return 1, 1, 1, 1, 1, 0, 3, 1
        if st == ST_DET:
            return 1, 1, 1, 1, 1, 1, 3, 0
        if st in (ST_LOCKED, ST_WAKE):
            return 1, 1, 1, 1, 1, 1, 0, 0
        if st == ST_FAIL:
            return 1, 1, 1, 1, 1, 0, 0, 0
        return 0, 0, 0, 0, 0, 0, 0, 0

    def pump_en(self):
        return int(self.st in (ST_DET, ST_LOCKED, ST_WAKE))

    def boost(self):
        return int(self.st in (ST_DET, ST_WAKE) and self.tdet < P_SEQ["BOOST_CYC"])

    def lock(self):
        return int(self.st == ST_LOCKED)

    def assist(self):
        """(fll_up, fll_dn) as seq drives them after the last edge."""
        st = self.st
        up = dn = 0
        if st == ST_MULT:
            up = int(self.cph in (C_PRE, C_UP))
            dn = int(self.cph in (C_DN, C_BACK))
        elif st == ST_DEC:
            up = int(self.dph == D_STEP or self.fwd != 0)
            dn = int(self.back != 0 or self.dph == D_STEP3)
        elif st == ST_FLL:
            up, dn = self.f_up, self.f_dn
        return up, dn

    def tick(self):
        return self.ph16 == 15

    # ------------------------------------------------------------------ one edge
    def edge(self, x):
        """One clk_ref rising edge with inputs x (an Inputs) as they stand before it."""
        self.n += 1
        self.ccnt_pre, self.tmult_pre, self.tdet_pre = self.ccnt, self.tmult, self.tdet
        tick = self.ph16 == 15
        st = self.st
        pump_en = self.pump_en()
        det_acq = st == ST_DET
        lol_arm = (st == ST_LOCKED or (st == ST_WAKE and self.tdet >= P_SEQ["WAKE_MASK"])
                   or (st == ST_DET and self.tdet >= P_SEQ["DET_LOL_MASK"]))
        lol_one = st == ST_LOCKED
        quiet_target = self.quiet_wake if st == ST_WAKE else P_SEQ["QUIET_ACQ"]
        quiet_ok = pump_en and self.qcnt >= quiet_target
        bias_en = self.enables(st)[0]
        c375, c400, c425 = x.c375, x.c400, x.c425
        lock375, lock425, vc_lo, vc_hi = self.s375f, self.s425f, self.vlo, self.vhi

        # ---- lock_det (its registers before seq reads harm_ok / lol_evt of this edge)
        tog = self.q400_r ^ self.q400_d
        harm_ok_pre, lol_evt_pre = self.harm_ok, self.lol_evt
        n_qcnt = 0 if (not pump_en or tog) else min(self.qcnt + 1, 1023)
        if not pump_en or not det_acq:
            n_h = (0, self.hw, self.h375, self.h425, 0)
        elif tick:
            d375 = (c375 - self.h375) & M10
            d425 = (c425 - self.h425) & M10
            hrun, w, hok = self.harm_step(self.hrun, self.hw, d375, d425, x.ch, self.harm_ok)
            restart = w == 0
            n_h = (hrun, w, c375 if restart else self.h375, c425 if restart else self.h425, hok)
        else:
            n_h = (self.hrun, self.hw, self.h375, self.h425, self.harm_ok)
        n_lol_evt = 0
        n_since, n_seen = self.since, self.seen
        if not lol_arm:
            n_since, n_seen = 0, 0
        elif tog:
            if lol_one or (self.seen and self.since < P_LOCK["LOL_WIN"]):
                n_lol_evt = 1
            n_seen, n_since = 1, 0
        elif self.since != P_LOCK["LOL_WIN"]:
            n_since = self.since + 1

        # ---- sns_decode's result (registers seen at this edge)
        dec_done, dec_ok, dec_f, dec_dstep = self.dec_done, self.dec_ok, self.dec_f, self.dec_dstep
        bs_done, bs_settled, bs_unreach = self.bs_done, self.bs_settled, self.bs_unreach
        bs_b_next, bs_f_sel = self.bs_b_next, self.bs_f_sel
        fll_done, fll_err = self.f_done, self.f_err

        # ---- fll (its own registers; inputs: seq's fll_start, fll_delta0, dstep, assist_cyc)
        self._fll_edge(tick, c375, c425, x.ch)

        # ---- decoder and band set: start seen at this edge
        if self.dec_start:
            # sns_decode.sv's own ok (seq applies the plausibility window itself, below)
            ok, fq, dq, _r, _mg = ftl.sns_decode(self.dec_msh_r, list(self.n1), list(self.n2),
                                                 self.dec_tsel_r, **SNS_RAW)
            self.dec_pend = (self.n + DEC_LAT[self.dec_tsel_r] - 1, int(ok), fq, dq)
        n_dec = (0, dec_ok, dec_f, dec_dstep)
        if self.dec_pend and self.dec_pend[0] == self.n + 1:
            n_dec = (1,) + self.dec_pend[1:]
            self.dec_pend = None
        if self.bs_start:
            lat = self._bs_latency(self.bs_first, self.b, self.fread, self._f_t(x.ch))
            res = self.bset.step(self.bs_first, self.b, self.fread, self._f_t(x.ch))
            self.bs_pend = (self.n + lat - 1,) + tuple(res)
        n_bs = (0, bs_settled, bs_unreach, bs_b_next, bs_f_sel)
        if self.bs_pend and self.bs_pend[0] == self.n + 1:
            n_bs = (1,) + self.bs_pend[1:]
            self.bs_pend = None

        # ---- seq
        self._seq_edge(x, tick, lock375, lock425, vc_lo, vc_hi, c375, c400, c425, quiet_ok,
                       harm_ok_pre, lol_evt_pre, dec_done, dec_ok, dec_f, dec_dstep, bs_done,
                       bs_settled, bs_unreach, bs_b_next, bs_f_sel, fll_done, fll_err, bias_en)

        # ---- commit lock_det, decoder, band set, front
        self.q400_d = self.q400_r
        self.qcnt = n_qcnt
        self.hrun, self.hw, self.h375, self.h425, self.harm_ok = n_h
        self.since, self.seen, self.lol_evt = n_since, n_seen, n_lol_evt
        self.dec_done, self.dec_ok, self.dec_f, self.dec_dstep = n_dec
        self.bs_done, self.bs_settled, self.bs_unreach, self.bs_b_next, self.bs_f_sel = n_bs
        self.s375f, self.m375 = self.m375, x.lock375
        self.s425f, self.m425 = self.m425, x.lock425
        self.vlo, self.mlo = self.mlo, x.vc_lo
        self.vhi, self.mhi = self.mhi, x.vc_hi
        self.q400_r = x.q400
        self.ph16 = (self.ph16 + 1) & 15

    @staticmethod
    def _f_t(ch):
        return (ch + 12) << 10

    def _bs_latency(self, first, b_cur, f_cur, f_t):
        """Edges from bs_start to bs_done as seq sees it: band_set's path through its divider."""
        bs = self.bset
        ad_cur = abs(f_t - f_cur)
        if first or not bs.pv:
            return BS_LAT_NONE if ad_cur <= ftl.SETTLE1_Q else BS_LAT_ONE
        df, db = f_cur - bs.f_prev, b_cur - bs.b_prev
        if db == 0 or df == 0 or ((db < 0) != (df < 0)):
            return BS_LAT_NONE
        q = (2 * ad_cur * abs(db) + abs(df)) // (2 * abs(df))
        b_est = min(31, max(0, b_cur - q if f_t - f_cur < 0 else b_cur + q))
        if b_est == b_cur or b_est == bs.b_prev or bs.it == ftl.MAX_IT:
            return BS_LAT_ONE
        return BS_LAT_TWO if abs(b_est - b_cur) == 1 else BS_LAT_ONE

    # ------------------------------------------------------------------ fll.sv
    def _fll_edge(self, tick, c375, c425, ch):
        self.f_done = self.f_err = 0
        st = self.f_st
        if st == F_IDLE:
            if self.fll_start:
                self.f_delta = self.fll_delta0
                self.f_m, self.f_iter = 4, 0
                self._fll_div_start()
                self.f_st = F_DIV
        elif st == F_DIV:
            if self.f_div_at == self.n:
                quo = self.f_quo
                self.f_pulse = min(quo, P_FLL["MAX_PULSE"]) & 1023
                if quo != 0:
                    self.f_up, self.f_dn = int(self.f_delta >= 0), int(self.f_delta < 0)
                    self.f_st = F_PULSE
                else:
                    self.f_st = F_ALIGN
        elif st == F_PULSE:
            if self.f_pulse <= 1:
                self.f_up = self.f_dn = 0
                self.f_st = F_ALIGN
            self.f_pulse = (self.f_pulse - 1) & 1023
        elif st == F_ALIGN:
            if tick:
                self.f_s375, self.f_s425 = c375, c425
                self.f_mcnt = 0
                self.f_st = F_MEAS
        elif st == F_MEAS:
            if tick:
                self.f_mcnt += 1
                if self.f_mcnt == self.f_m:
                    self.f_st = F_EVAL
        elif st == F_EVAL:
            d375 = (c375 - self.f_s375) & M10
            d425 = (c425 - self.f_s425) & M10
            nst, delta, m, done, err = ftl.fll_eval(self.f_m, d375, d425, ch, self.f_iter, self.f_delta)
            self.f_iter = (self.f_iter + 1) & 15
            self.f_done, self.f_err = done, err
            self.f_delta, self.f_m = delta, m
            if nst == 1:
                self._fll_div_start()
                self.f_st = F_DIV
            else:
                self.f_st = {0: F_IDLE, 3: F_ALIGN}[nst]

    def _fll_div_start(self):
        """dv_start at this edge: div_u's quotient is seen DIV_FLL edges later."""
        dstep = self.dstep
        self.f_quo = ftl.fll_pulse(self.f_delta, dstep, self.assist_cyc)
        self.f_div_at = self.n + DIV_FLL

    # ------------------------------------------------------------------ seq.sv
    @staticmethod
    def band0(ch):
        """seq.sv's band0(): the band of each acquisition's first decode, by channel (BAND0_N12..N14)."""
        return P_SEQ[("BAND0_N12", "BAND0_N13", "BAND0_N14")[min(ch, 2)]]

    def _acquire(self, cold, meas, ch):
        """seq.sv's acquire(cold, meas); ch: the channel before the edge (the first decode's BAND0)."""
        self.st = ST_BIAS if cold else ST_MULT
        self.timer = P_SEQ["T_BIAS"] if cold else 0
        self.tmult = 0
        self.cph = C_DN
        self.tup = 0
        self.ccnt = 0
        self.first = 1
        self.harm_conf = 0
        self.dec_msh_r = 0
        self.trk_load_mid = 1
        self.trk_mid_loads += 1
        if not meas:
            self.b = self.band0(ch)

    def _to_fail(self, cause):
        self.st = ST_FAIL
        self.fail = 1
        self.fail_cause = cause
        self.acq_timing = 0

    def _seq_edge(self, x, tick, lock375, lock425, vc_lo, vc_hi, c375, c400, c425, quiet_ok,
                  harm_ok, lol_evt, dec_done, dec_ok, dec_f, dec_dstep, bs_done, bs_settled,
                  bs_unreach, bs_b_next, bs_f_sel, fll_done, fll_err, bias_en):
        P = P_SEQ
        st = self.st
        # registers read before this edge
        timer, back, fwd = self.timer, self.back, self.fwd
        self.dec_start = self.bs_start = self.fll_start = self.trk_load_mid = 0
        if timer:
            self.timer = timer - 1
        if back:
            self.back = back - 1
        if fwd:
            self.fwd = fwd - 1

        if not x.run and not (st in (ST_OFF, ST_MDONE) or (self.meas_mode and st != ST_FAIL)):
            self.st = ST_OFF
            self.acq_timing = 0
            return
        if x.start_req:
            self.fail, self.fail_cause, self.lol, self.retry, self.meas_mode = 0, FC_NONE, 0, 0, 0
            self.acq_timing = 1
            self._acquire(not bias_en, 0, x.ch)
            return
        if x.meas_req and st in (ST_OFF, ST_MDONE, ST_FAIL):
            self.fail, self.fail_cause, self.meas_mode = 0, FC_NONE, 1
            self._acquire(not bias_en, 1, x.ch)
            return
        if x.chan_bad:
            self.fail, self.fail_cause = 1, FC_RANGE

        if st == ST_BIAS:
            if timer == 0:
                self.st = ST_MULT
        elif st == ST_MULT:
            self.tmult = (self.tmult + 1) & 8191
            cph = self.cph
            if cph == C_DN:
                if self.ccnt != 511:
                    self.ccnt += 1
                if vc_lo:
                    self.cph = C_PRE if self.ccnt_pre < P["D_MIN"] else C_UP
                    if self.cph == C_UP:
                        self.tup = 0
                    self.timer = P["T_CENT_MAX"]
                    self.ccnt = 0
                elif timer == 1:
                    self._to_fail(FC_CENTRE)
                elif timer == 0:
                    self.timer = P["T_CENT_MAX"]
            elif cph == C_PRE:
                if vc_lo:
                    self.ccnt = 0
                    if timer == 1:
                        self._to_fail(FC_CENTRE)
                elif self.ccnt == P["PRE_EXTRA"]:
                    self.cph = C_DN
                    self.ccnt = 0
                    self.timer = P["T_CENT_MAX"]
                else:
                    self.ccnt += 1
            elif cph == C_UP:
                tup = self.tup
                if not vc_lo:
                    self.tup = (tup + 1) & 8191
                if vc_hi:
                    self.cph = C_BACK
                    self.timer = (tup >> 1) + P["BACK_EXTRA"]
                    self.t_up = tup
                    self.assist_cyc = ftl.assist_len(tup, self.assist_k)
                elif tup == P["T_CENT_MAX"] or timer == 1:
                    self._to_fail(FC_CENTRE)
            elif cph == C_BACK:
                if timer <= 1:
                    self.cph = C_DONE
            # the state's own exit (seq.sv: after the sub-phase case, with cph before the edge)
            if cph == C_DONE and lock375 and lock425:
                self.st, self.dph, self.wcnt = ST_DEC, D_ALIGN, 0
            elif self.tmult_pre == P["T_MULT_MAX"]:
                self._to_fail(FC_CENTRE if (lock375 and lock425) else FC_MULT)
        elif st == ST_DEC:
            self._dec_edge(tick, timer, back, fwd, c375, c400, c425, dec_done, dec_ok, dec_f,
                           dec_dstep)
        elif st == ST_BAND:
            if bs_done:
                if bs_settled and bs_unreach:
                    self._to_fail(FC_REACH)
                else:
                    self.b = bs_b_next
                    self.timer = P["BAND_SETTLE"]
                    self.band_wait, self.band_final = 1, bs_settled
                    self.fll_delta0 = self._f_t(x.ch) - bs_f_sel
            elif self.band_wait and timer == 0 and back == 0:
                self.band_wait = 0
                if self.band_final:
                    self.st = ST_FLL
                    self.fll_start = 1
                else:
                    self.st, self.dph, self.dec_msh_r = ST_DEC, D_ALIGN, 0
        elif st == ST_FLL:
            if fll_done:
                self.st, self.tdet = ST_DET, 0
            elif fll_err:
                self._retry_or_fail(FC_FLL, x.ch)
        elif st == ST_DET:
            self.tdet = (self.tdet + 1) & 16383
            if quiet_ok and harm_ok:
                self.st, self.harm_conf, self.lol, self.retry, self.acq_timing = ST_LOCKED, 1, 0, 0, 0
            elif lol_evt or self.tdet_pre == P["DET_MAX"]:
                self.lol = 1
                self._retry_or_fail(FC_ACQ, x.ch)
        elif st == ST_LOCKED:
            if lol_evt:
                self.lol, self.acq_timing = 1, 1
                self._acquire(0, 0, x.ch)
            elif x.stby_req:
                self.st = ST_STBY
        elif st == ST_STBY:
            if not x.stby_req:
                self.st, self.tdet = ST_WAKE, 0
        elif st == ST_WAKE:
            if self.tdet != 16383:
                self.tdet += 1
            if quiet_ok and self.harm_conf:
                self.st, self.lol = ST_LOCKED, 0
            elif lol_evt:
                self.lol, self.acq_timing = 1, 1
                self._acquire(0, 0, x.ch)

    def _retry_or_fail(self, cause, ch):
        if self.retry == P_SEQ["MAX_RETRY"]:
            self._to_fail(cause)
        else:
            self.retry += 1
            self._acquire(0, 0, ch)

    def _dec_edge(self, tick, timer, back, fwd, c375, c400, c425, dec_done, dec_ok, dec_f, dec_dstep):
        dph = self.dph
        win_len = 8 << self.dec_msh_r
        if dph == D_ALIGN:
            if tick and back == 0 and fwd == 0:
                self.s375, self.s400, self.s425 = c375, c400, c425
                self.wcnt, self.dec_tsel_r, self.dph = 0, 0, D_W1
        elif dph == D_W1:
            if tick:
                self.wcnt += 1
                if self.wcnt == win_len:
                    self.n1 = self._counts(c375, c400, c425)
                    self.timer = self.assist_cyc
                    self.dph = D_STEP
        elif dph == D_STEP:
            if timer <= 1:
                self.dph = D_SETTLE
        elif dph == D_SETTLE:
            if tick:
                self.dph = D_ALIGN2
        elif dph == D_ALIGN2:
            if tick:
                self.s375, self.s400, self.s425 = c375, c400, c425
                self.wcnt, self.dph = 0, D_W2
        elif dph == D_W2:
            if tick:
                self.wcnt += 1
                if self.wcnt == win_len:
                    self.n2 = self._counts(c375, c400, c425)
                    self.back = self.assist_cyc & 511
                    self.dec_start = 1
                    self.dph = D_SCAN
        elif dph == D_WAITB:
            if back == 0:
                self.timer = (self.assist_cyc * P_SEQ["STEP3_MUL"]) & 8191
                self.dph = D_STEP3
        elif dph == D_STEP3:
            if timer <= 1:
                self.dph = D_SETTLE3
        elif dph == D_SETTLE3:
            if tick:
                self.dph = D_ALIGN3
        elif dph == D_ALIGN3:
            if tick:
                self.s375, self.s400, self.s425 = c375, c400, c425
                self.wcnt, self.dph = 0, D_W3
        elif dph == D_W3:
            if tick:
                self.wcnt += 1
                if self.wcnt == win_len:
                    self.n2 = list(self.n1)
                    self.n1 = self._counts(c375, c400, c425)
                    self.fwd = (self.assist_cyc * P_SEQ["STEP3_MUL"]) & 2047
                    self.dec_tsel_r = 1
                    self.dec_start = 1
                    self.dph = D_SCAN
        elif dph == D_SCAN:
            if (dec_done or self.scan_hold) and fwd == 0:
                self.scan_hold = 0
                # the read: window 1's frequency (the third window's scan reads 4 steps below it)
                dec_read = (dec_f + dec_dstep) & 0xFFFF if self.dec_tsel_r else dec_f
                if self.dec_tsel_r:
                    dqs = (dec_dstep ^ 0x8000) - 0x8000
                    self.dstep = (dqs >> int(math.log2(P_SEQ["STEP3_MUL"]))) & 0xFFFF
                else:
                    self.dstep = dec_dstep
                self.fread = dec_read
                # a read the ring cannot make (outside F_LO_Q..F_HI_Q) is refused as any refusal is,
                # except for the measure command
                plaus = P_SEQ.get("F_LO_Q", 0) <= dec_read <= P_SEQ.get("F_HI_Q", 0xFFFF)
                if not dec_ok or not (plaus or self.meas_mode):
                    if not self.dec_tsel_r:
                        self.dph = D_WAITB
                    elif self.dec_msh_r != 2:
                        self.dec_msh_r += 1
                        self.dph = D_ALIGN
                    elif self.meas_mode:
                        self.st = ST_MDONE
                    else:
                        self._to_fail(FC_DECODE)
                elif self.meas_mode:
                    self.st = ST_MDONE
                else:
                    self.st, self.bs_start, self.bs_first = ST_BAND, 1, self.first
                    self.first, self.band_wait, self.band_final = 0, 0, 0
            elif dec_done:
                self.scan_hold = 1
        else:
            self.dph = D_ALIGN

    def _counts(self, c375, c400, c425):
        return [(c375 - self.s375) & 511, (c400 - self.s400) & 511, (c425 - self.s425) & 511]

    def out(self):
        """Pins after the last edge: (state, cph, dph, fll_up, fll_dn, b, lock, fail, fail_cause,
        pump_en, boost, trk_fast)."""
        up, dn = self.assist()
        return (self.st, self.cph, self.dph, up, dn, self.b, self.lock(), self.fail,
                self.fail_cause, self.pump_en(), self.boost(), self.enables()[7])


# ------------------------------------------------------------------------------ trace check
OUT_NAMES = ("state", "cph", "dph", "fll_up", "fll_dn", "b", "lock", "fail", "fail_cause",
             "pump_en", "boost", "trk_fast")


def check_trace(path, limit=20):
    """Replays one trace's IN lines (the inputs before each clk_ref edge, written when one changes)
    through Ctrl and compares the pins after each edge with the OUT lines (written when one
    changes). Returns (edges, transitions, differences as text)."""
    ins, outs = {}, {}
    for line in open(path):
        tok = line.split()
        if tok and tok[0] == "IN":
            ins[int(tok[1])] = [int(v) for v in tok[2:]]
        elif tok and tok[0] == "OUT":
            outs[int(tok[1])] = tuple(int(v) for v in tok[2:])
    name = os.path.basename(path)
    if not ins or not outs:
        return 0, 0, [f"{name}: no IN/OUT lines (a trace of the bench without the seq lines)"]
    first, last = min(ins), max(max(ins), max(outs))
    x = Inputs()
    ctrl = None
    cur = want = None
    diffs = []
    edges = transitions = 0
    for n in range(first, last + 1):
        if n in ins:
            cur = ins[n]
        (x.lock375, x.lock425, x.vc_lo, x.vc_hi, x.q400, x.c375, x.c400, x.c425, x.run,
         x.start_req, x.stby_req, x.meas_req, x.chan_bad, x.ch, rstref, assist_k, quiet_wake) = cur
        if not rstref:
            ctrl = None                   # in reset: the mirror starts at its reset values
        else:
            if ctrl is None:
                ctrl = Ctrl(assist_k=assist_k, quiet_wake=quiet_wake)
            ctrl.assist_k, ctrl.quiet_wake = assist_k, quiet_wake
            ctrl.edge(x)
            edges += 1
        if n in outs:
            if want is not None and outs[n][0] != want[0]:
                transitions += 1
            want = outs[n]
        if want is None or ctrl is None:
            continue
        got = ctrl.out()
        if got != want:
            bad = [f"{OUT_NAMES[i]} model {got[i]} RTL {want[i]}" for i in range(len(want)) if got[i] != want[i]]
            diffs.append(f"{name}: edge {n} (state {STATE_NAMES[want[0]]}): " + ", ".join(bad))
            if len(diffs) >= limit:
                diffs.append(f"{name}: stopped after {limit} differences")
                break
            # follow the RTL from here on, so that one difference is reported once
            ctrl.st, ctrl.cph, ctrl.dph, ctrl.b = want[0], want[1], want[2], want[5]
    return edges, transitions, diffs


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(description="flaxlock seq mirror: replay logic-bench traces")
    ap.add_argument("--check", nargs="+", metavar="TRACE", required=True)
    args = ap.parse_args(argv)
    tot_e = tot_t = 0
    tot_d = []
    for path in args.check:
        e, t, d = check_trace(path)
        tot_e += e
        tot_t += t
        tot_d += d
    for d in tot_d:
        print("difference " + d)
    print(f"seq_edges = {tot_e}")
    print(f"seq_transitions = {tot_t}")
    print(f"seq_differences = {len(tot_d)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
