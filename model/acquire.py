#!/usr/bin/env python3
"""acquire: flaxlock's cold start, the plant around the sequencer's mirror, and the rows it judges.

The specification's row cold_start (a cold start from any band code, the multipliers' settling
included, locks on the requested harmonic within 12 us, model.coldstart_us) and wrong_harmonic
(model.wrong_harmonic_locks = 0); the flaxlock architecture (Logic: "Cold start"; Model); design
review R6, R8, C1, C3, C5, W9, W10, L3, L4. One cold start is the logic (model/seq.py's Ctrl, the
RTL's mirror, one clk_ref edge at a time) and the plant below, one reference cycle at a time:

  ring, filter, assist, detector   locked.Loop at the channel: f(band, trk, vctrl, T), R1 C1 || C2,
                    gm_pump's assist p["assist"] at vctrl (+1 up, -1 down), the pulsed detector
                    when pump_en (boost 2 tau_p), the ring's white-FM jitter from a seed; its
                    sampling instants are the clk_ref edges, t_k = k T_ref
  ring restart      at ring_en's rise the ring starts at a seeded phase (cycles, uniform)
  trk               0 cells at the start, loaded to mid-travel at seq's trk_load_mid (BIAS, trk_fast
                    low, the ring off: the load lands slew-limited, and the fast mode finishes it
                    from trk_fast's rise at MULT, taken as the whole step in fast mode from there,
                    Loop.set_trk through p["trk"]'s fast settling); slow from DET on (trk_fast low)
  band              Loop.set_band at each change of b (the bank switches within BAND_SETTLE: the
                    band table's own runs settle within 0.1 ns)
  multipliers       each cp_mult from its enable: lock port at t_en + lock_s of mult.cold_lock
                    (the modelled loop, one run a corner and ratio, seeded); its clock from then on
                    mult.clock_edges (steady lock with jitter, seeded)
  latches           latch.decide on the ring's phase at each clock edge + latch.delay_s(p), an
                    offset per latch from latch.offset_s (one die a corner, seeded); q375 and q425 on
                    the multipliers' edges, q400 on lat400 (locked.lat400_s) every reference cycle
  alias counters    ftl.alias_count_at: the count a clk_ref snapshot sees, two clk_ref cycles late
                    (alias_cnt and gray_sync), from the samples, only at the edges the logic reads
                    them (the window tick and the FLL's evaluation one edge later)
  vc_monitor        two comparators at p["vcmon"]'s trip points (threshold + offset) on vctrl,
                    sampled on ref25's rising edges (every 16 clk_ref edges, at a seeded one of the
                    16), each decision seen by the logic from the next clk_ref edge on

A cold start: vctrl and C1 at v_start (the filter at rest), b at the band code, OFF; a channel write
(start_req) at edge 1; the figure is the time from BIAS's first edge (bias en) to lock's rise.
The plant runs every reference cycle (the latches' samples are decided in batches, at the edges
that read them; with the detector on, q400 every edge). MULT, where nothing depends on N or the
band code, runs once for each start vctrl and ref25 phase, and each case continues from its
snapshot (ColdStart.branch).

rows(p) -> dict at the corner, over every band code 0..31 x N = 12, 13, 14 x vctrl at the start
0 V, 0.15 V, 0.50 V and vdd (design review C1: "0 V and both rails"; the rails taken as 0 V and vdd,
with the usable range's ends 0.15 and 0.50 V between them):
  coldstart_us            the worst time from bias en to lock's rise (the time-out value T_LIMIT_S
                          when a cold start fails: coldstart_fails says how many)
  coldstart_fails         cold starts that never locked within T_LIMIT_S or ended in FAIL
  wrong_harmonic_locks    cold starts whose lock rose with the ring on a harmonic other than N
  lock_phase_violations   cold starts whose |phase error| (e less the sampler's zero) exceeded
                          10 ps at the edge lock rose (rule C5); lock_phase_max_ps the largest
  coldstart_median_us, coldstart_worst_band, coldstart_worst_n, coldstart_worst_vstart_v
  centring_us_max         MULT's start to the centring's end (C_DONE), the largest
  handover_mhz_max        |f - N f_ref| at the FLL's handover into DET, the largest
  decode_refused          decodes the sequencer refused (the decoder's refusal, or a read outside
                          seq.sv's plausibility window, counted also as decode_implausible);
                          decode_wrong: accepted decodes off the ring's frequency over window 1 by
                          more than DECODE_TOL_MHZ + a count
  mult_lock375_us, mult_lock425_us   the multipliers' lock times used
  decode_band_us_max, fll_us_max     the longest time from DEC's first entry to FLL, and in FLL
  coldstart_over_12us     cold starts whose lock rose after the specification's 12 us
  coldstart_decodes, coldstart_cases, coldstart_cpu_s
  coldstart_seed          the base seed; every draw derives from it: the die's latch offsets from
                          (seed, 1), case i's ring phase, jitter, latch noise and multiplier edges
                          from (seed, i), its ref25 phase i mod 16

Use:
  python3 model/acquire.py PARAMS.json [...] [--lat400-ps X]   rows(p) of the merged files (the model
      bench's params.json, then acq_params.json, mult_params.json, latch_params.json; p needs
      lat400_s, which --lat400-ps gives where the files have none)
  python3 model/acquire.py PARAMS.json ... --one N BAND VSTART   one cold start: its states
"""

import copy
import json
import os
import statistics
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ftl  # noqa: E402
import latch  # noqa: E402
import locked  # noqa: E402
import seq  # noqa: E402

SEED = 20261221                   # base seed: latch offsets (the die), jitter, multiplier phases, ref25
N_CHANNELS = (12, 13, 14)
BAND_CODES = tuple(range(32))
T_LIMIT_S = 40e-6                 # a cold start not locked by then is a fail (DET alone may take 20 us)
COLDSTART_LIMIT_US = 12.0         # the specification's cold_start row
PHASE_LIMIT_S = 10e-12            # rule C5: |phase error| when lock rises
DECODE_TOL_MHZ = 5.0              # sns_decode's alias tolerance (C3); a count (3.125/m MHz) added
KEYS = ("375", "425")


def v_starts(p):
    """vctrl at the start (V): 0 V and vdd (the rails), 0.15 and 0.50 V (the usable range's ends)."""
    return (0.0, 0.15, 0.50, float(p["vdd_v"]))


# ------------------------------------------------------------------------------ blocks
def vcmon_trips(p):
    """vc_monitor's trip points (V): threshold + the comparator's systematic offset (p["vcmon"])."""
    vm = p["vcmon"]
    return vm["vth_lo_v"] + vm.get("offset_lo_v", 0.0), vm["vth_hi_v"] + vm.get("offset_hi_v", 0.0)


def ring_phase(rec, j0, t_loop0_s, t_ref_s, t_s):
    """The ring's phase (cycles) and frequency (Hz) at absolute times t_s, from the Loop's cycle
    records rec = records j0, j0 + 1, ... (Loop._last of each cycle, in the Loop's time from t_loop0_s:
    t0, phase0, f1 over tau_p, tau_p, f2 over the rest, the jitter step spread over the cycle)."""
    t_rel = np.asarray(t_s, float) - t_loop0_s
    j = np.clip((t_rel / t_ref_s).astype(int) - j0, 0, len(rec) - 1)
    r = rec[j]
    t0, ph0, f1, tau, f2, jump = r[:, 0], r[:, 1], r[:, 2], r[:, 3], r[:, 4], r[:, 5]
    dt = t_rel - t0
    phase = ph0 + f1 * np.minimum(dt, tau) + f2 * np.maximum(dt - tau, 0.0) + jump * dt / t_ref_s
    return phase, np.where(dt < tau, f1, f2)


class LatchStream:
    """One latch's samples in time order with their running alias count: cum[i] is the number of
    steps j -> j+1 from 0 to 1 with j + 1 <= i, so that the count a clk_ref snapshot at t sees is
    cum[idx - 1], idx the last sample at or before t - 2 T_ref: ftl.alias_count_at's rule, kept
    incrementally (the tests check it against alias_count_at on the whole stream)."""

    def __init__(self, n_max):
        self.t = np.zeros(n_max)
        self.cum = np.zeros(n_max, dtype=np.int64)
        self.n = 0
        self.last_bit = None

    def add(self, t_s, bits):
        m = len(bits)
        if m == 0:
            return
        if self.n + m > len(self.t):
            grow = max(m, len(self.t))
            self.t = np.concatenate((self.t, np.zeros(grow)))
            self.cum = np.concatenate((self.cum, np.zeros(grow, dtype=np.int64)))
        b = np.asarray(bits, dtype=np.int8)
        prev = np.empty(m, dtype=np.int8)
        prev[0] = 1 if self.last_bit is None else self.last_bit   # no step into the first sample
        prev[1:] = b[:-1]
        base = self.cum[self.n - 1] if self.n else 0
        self.cum[self.n:self.n + m] = base + np.cumsum((prev == 0) & (b == 1))
        self.t[self.n:self.n + m] = t_s
        self.n += m
        self.last_bit = int(b[-1])

    def add_one(self, t_s, bit):
        """add() for one sample, in plain floats (the detector's cycles call it every edge)."""
        if self.n == len(self.t):
            self.t = np.concatenate((self.t, np.zeros(self.n)))
            self.cum = np.concatenate((self.cum, np.zeros(self.n, dtype=np.int64)))
        base = int(self.cum[self.n - 1]) if self.n else 0
        self.cum[self.n] = base + (1 if self.last_bit == 0 and bit == 1 else 0)
        self.t[self.n] = t_s
        self.n += 1
        self.last_bit = bit

    def count_at(self, t_snap_s, t_ref_s):
        idx = int(np.searchsorted(self.t[:self.n], t_snap_s - 2 * t_ref_s, side="right")) - 1
        return int(self.cum[idx - 1]) & seq.M10 if idx >= 2 else 0


class MultLatch(LatchStream):
    """q375 or q425: a latch on a multiplier's clock, decided on the ring's phase at each edge +
    latch.delay_s, with this latch's offset. The clock: mult.clock_edges (steady lock, ref25's rises
    at multiples of 40 ns in its time), shifted to this plant's ref25 (its rise at the clk_ref edges
    r25 mod 16), drawn CHUNK_S at a time ahead of the ring; each edge decided once the ring's phase
    there is known."""
    CHUNK_S = 1e-6

    def __init__(self, p, key, t_start_s, offset_s, rng, n_max, t_shift_s):
        super().__init__(n_max)
        self.p, self.key, self.offset_s, self.rng = p, key, offset_s, rng
        self.t_shift = t_shift_s
        self.t_gen = t_start_s                   # edges drawn up to here
        self.pending = np.zeros(0)               # edges drawn, not yet decided

    def extend(self, mult, rec, t_loop0_s, t_until_s):
        """Decisions up to t_until_s (the ring's phase must be known there; rec: all the Loop's
        cycle records so far, an array)."""
        while self.t_gen <= t_until_s:
            t1 = self.t_gen + self.CHUNK_S
            edges = np.asarray(mult.clock_edges(self.p, self.key, self.t_gen - self.t_shift,
                                                t1 - self.t_shift, self.rng), float) + self.t_shift
            self.pending = np.concatenate((self.pending, edges))
            self.t_gen = t1
        m = int(np.searchsorted(self.pending, t_until_s, side="right"))
        if m == 0:
            return
        edges, self.pending = self.pending[:m], self.pending[m:]
        t_ref = 1.0 / self.p["f_ref_hz"]
        j0 = max(0, int((edges[0] - t_loop0_s) / t_ref) - 1)
        phase, f_hz = ring_phase(rec[j0:], j0, t_loop0_s, t_ref, edges + latch.delay_s(self.p))
        self.add(edges, latch.decide(self.p, phase, f_hz, self.offset_s, self.rng))


# ------------------------------------------------------------------------------ one cold start
class ColdStart:
    """One cold start at channel n from band code `band` and vctrl = C1 = v_start_v, one clk_ref
    edge a step (module docstring). r25: ref25's rise among the 16 clk_ref edges of a window; die:
    the latches' offsets (s) {"375", "400", "425"}; locks_s: {"375", "425"}, the lock ports' rise
    (s) after the multipliers' enable; ctrl: a seq.Ctrl to run (a fresh one by default).

    Up to MULT's end nothing in the plant depends on N or the band code (the pump is off, the ring's
    frequency is read by nothing, the assist and vc_monitor see vctrl alone), so rows() runs that
    part once for each start vctrl and ref25 phase (prefix) and branches each (N, band) case from a
    snapshot taken 17 to 32 edges before DEC's first edge, with the ring restarted there at the
    case's seeded phase (branch). The logic's path to DEC is then the one of a run from edge 1 (the
    tests check a branch against a whole run); the ring's phase there is the case's own draw, as a
    ring that ran free for microseconds has."""

    def __init__(self, p, n, band, v_start_v, r25, die, mult, locks_s, ctrl=None, t_limit_s=T_LIMIT_S,
                 seed=SEED, case_seed=0):
        self.p, self.n, self.die, self.mult, self.locks_s = p, n, die, mult, locks_s
        self.f_ref = float(p["f_ref_hz"])
        self.t_ref = 1.0 / self.f_ref
        self.r25 = r25
        self.trips = vcmon_trips(p)
        self.lat_q400_s = locked.lat400_s(p) + latch.delay_s(p)
        self.k_max = int(t_limit_s / self.t_ref) + 400
        self.ctrl = ctrl or seq.Ctrl(b=band)
        self.ctrl.b = band                         # the code the bank holds at the start
        self.x = seq.Inputs()
        self.x.run, self.x.ch = 1, n - 12
        self.rng = np.random.default_rng([seed, case_seed])
        self.loop = self._new_loop(band, v_start_v, v_start_v, trk=0, phase=0.0)
        self.loop.set_ring(False)
        self.ring_on = self.trk_load = False
        self.k = 0
        self.k_bias = self.k_mult = None
        self.t_loop0 = None
        self.vlo = self.vhi = 0
        self.st_prev = self.ctrl.st
        self.out = dict(n=n, band=band, v_start_v=v_start_v, lock_s=None, fail=0, fail_cause=0,
                        harmonic=None, phase_err_s=None, centring_s=None, handover_hz=None,
                        decodes=0, refused=0, wrong=0, t_mult_s=None, states=[], r25=r25)
        self._records()

    def _new_loop(self, band, v2, v1, trk, phase):
        p = self.p
        return locked.Loop(p, self.n, band=band, vctrl_v=v2, v1_v=v1, trk=trk, phase_cycles=phase,
                           seed=int(self.rng.integers(2 ** 31)) if "noise" in p else None)

    def _records(self):
        """The Loop's cycle records (for the latches' phases) and q400's stream, from now on."""
        self.rec = np.zeros((self.k_max, 6))
        self.n_rec = 0
        self.q400 = LatchStream(self.k_max)            # q400, one sample a cycle from the streams' start
        self.n_q = 0                                    # cycles of q400 decided
        self.streams = None
        self.w1 = self.f_w1 = None

    # -------------------------------------------------------------- snapshots and branches
    def snapshot(self):
        return dict(k=self.k, ctrl=copy.deepcopy(self.ctrl), lock375=self.x.lock375, lock425=self.x.lock425,
                    v2=self.loop.vctrl_v, v1=self.loop.v1_v, vlo=self.vlo, vhi=self.vhi,
                    ring_on=self.ring_on, trk_load=self.trk_load, k_bias=self.k_bias, k_mult=self.k_mult,
                    st_prev=self.st_prev, out=copy.deepcopy(self.out), trk_settled=not self.loop._ramps)

    @classmethod
    def branch(cls, p, n, band, snap, die, mult, locks_s, case_seed, seed=SEED, t_limit_s=T_LIMIT_S):
        """The cold start of channel n from band code `band`, continued from a prefix's snapshot:
        the logic as it stood (b as the acquisition's start loads it for N: seq.sv's BAND0, whatever
        code the bank held), the filter's state, the ring restarted at the case's seeded phase with
        trk at mid-travel (settled: the snapshot is after the fast load's settling)."""
        assert snap["trk_settled"] and not snap["trk_load"] and snap["ring_on"]
        self = cls.__new__(cls)
        self.p, self.n, self.die, self.mult, self.locks_s = p, n, die, mult, locks_s
        self.f_ref = float(p["f_ref_hz"])
        self.t_ref = 1.0 / self.f_ref
        self.r25 = snap["out"]["r25"]
        self.trips = vcmon_trips(p)
        self.lat_q400_s = locked.lat400_s(p) + latch.delay_s(p)
        self.k_max = int(t_limit_s / self.t_ref) + 400
        self.ctrl = copy.deepcopy(snap["ctrl"])
        self.ctrl.b = self.ctrl.band0(n - 12)     # seq.sv loads BAND0 at the start: b as it left it for N
        self.x = seq.Inputs()
        self.x.run, self.x.ch = 1, n - 12
        self.x.lock375, self.x.lock425 = snap["lock375"], snap["lock425"]
        self.rng = np.random.default_rng([seed, case_seed])
        self.loop = self._new_loop(band, snap["v2"], snap["v1"], trk=None, phase=float(self.rng.random()))
        self.ring_on, self.trk_load = True, False
        self.k, self.k_bias, self.k_mult = snap["k"], snap["k_bias"], snap["k_mult"]
        self.t_loop0 = (self.k + 1) * self.t_ref
        self.vlo, self.vhi = snap["vlo"], snap["vhi"]
        self.st_prev = snap["st_prev"]
        self.out = copy.deepcopy(snap["out"])
        self.out.update(n=n, band=band)
        self._records()
        return self

    # -------------------------------------------------------------- the run
    def run(self, prefix=False):
        """Edges until lock, fail or the time limit; with prefix, until DEC's first edge, keeping
        snapshots every 16 edges; returns the snapshot 17 to 32 edges before that edge."""
        snaps = []
        while self.k < self.k_max - 1:
            self.edge()
            st = self.ctrl.st
            if prefix:
                if st == seq.ST_DEC:
                    return [s for s in snaps if s["k"] <= self.k - 17][-1]
                if st == seq.ST_MULT and self.k % 16 == 0:
                    snaps = snaps[-2:] + [self.snapshot()]
            if st in (seq.ST_LOCKED, seq.ST_FAIL):
                break
        self.out["cycles"] = self.k
        return self.out

    def edge(self):
        """One clk_ref edge: the logic's inputs, Ctrl.edge, the plant following its pins, one
        reference cycle of the plant."""
        self.k += 1
        k, t_ref, x, ctrl, loop, out, p = self.k, self.t_ref, self.x, self.ctrl, self.loop, self.out, self.p
        t_k = k * t_ref
        x.start_req = 1 if k == 1 else 0
        x.vc_lo, x.vc_hi = self.vlo, self.vhi
        if self.k_mult is not None:
            x.lock375 = int(t_k >= out["t_mult_s"] + self.locks_s["375"])
            x.lock425 = int(t_k >= out["t_mult_s"] + self.locks_s["425"])
        streams = self.streams
        if streams is not None:
            # q400, decided for the cycles so far where the logic reads it (every edge with the
            # detector on; else at the counts' edges)
            need_counts = ctrl.ph16 in (15, 0)
            n_q, n_rec = self.n_q, self.n_rec
            if n_rec - n_q == 1 and (need_counts or ctrl.pump_en()):
                # one cycle (the detector on): ring_phase's arithmetic on the last cycle, in floats
                t0, ph0, f1, tau, f2, jump = loop._last
                dt = self.lat_q400_s
                phase = ph0 + f1 * min(dt, tau) + f2 * max(dt - tau, 0.0) + jump * dt / t_ref
                q = int(latch.decide(p, phase, f1 if dt < tau else f2, self.die["400"], self.rng))
                self.q400.add_one(self.t_loop0 + n_q * t_ref, q)
                self.n_q = n_rec
                x.q400 = q
            elif (need_counts or ctrl.pump_en()) and n_q < n_rec:
                j = np.arange(n_q, n_rec)
                t_q = self.t_loop0 + self.rec[j, 0] + self.lat_q400_s
                phase, f_hz = ring_phase(self.rec[n_q:n_rec], n_q, self.t_loop0, t_ref, t_q)
                q = latch.decide(p, phase, f_hz, self.die["400"], self.rng)
                self.q400.add(self.t_loop0 + j * t_ref, q)
                self.n_q = n_rec
                x.q400 = int(q[-1])
            # the alias counts, where the logic reads them: the tick and the edge after it
            if need_counts:
                for s in streams.values():
                    s.extend(self.mult, self.rec[:n_rec], self.t_loop0, t_k - t_ref)
                x.c375 = streams["375"].count_at(t_k, t_ref)
                x.c425 = streams["425"].count_at(t_k, t_ref)
                x.c400 = self.q400.count_at(t_k, t_ref)
        ctrl.edge(x)
        st = ctrl.st
        # ---- what the plant follows: state, band, trk, ring, multipliers
        if st != self.st_prev:
            out["states"].append((k, st))
            if st == seq.ST_BIAS and self.k_bias is None:
                self.k_bias, self.t_loop0 = k, t_k
            if st == seq.ST_MULT and self.k_mult is None:
                self.k_mult, out["t_mult_s"] = k, t_k
            if st == seq.ST_DET and self.st_prev == seq.ST_FLL and out["handover_hz"] is None:
                out["handover_hz"] = abs(loop.f_hz - self.n * self.f_ref)
            if st == seq.ST_LOCKED:
                out["lock_s"] = t_k - self.k_bias * t_ref
                out["harmonic"] = int(round(loop.f_hz / self.f_ref))
                out["phase_err_s"] = loop.e_s - loop.e_lock_s
                return
            if st == seq.ST_FAIL:
                out["fail"], out["fail_cause"] = 1, ctrl.fail_cause
                return
            self.st_prev = st
        if ctrl.trk_load_mid:
            self.trk_load = True                    # drift_trk loads mid-travel at the next edge
        if ctrl.b != loop.band:
            loop.set_band(ctrl.b)
        en = ctrl.enables()
        if en[2] and not self.ring_on:
            loop.set_ring(True, phase_cycles=float(self.rng.random()))
            self.ring_on = True
        elif not en[2] and self.ring_on:
            loop.set_ring(False)
            self.ring_on = False
        if self.trk_load and en[7]:
            # the load lands slew-limited while trk_fast is low (BIAS: the ring is off), and the fast
            # mode finishes it from trk_fast's rise: taken as the whole step in fast mode from there
            loop.set_trk(int(p["trk"]["mid"]), fast=True)
            self.trk_load = False
        if loop.trk_fast != bool(en[7]):
            loop.set_trk(loop.trk_cells, fast=bool(en[7]))
        if ctrl.cph == seq.C_DONE and out["centring_s"] is None and self.k_mult is not None:
            out["centring_s"] = t_k - out["t_mult_s"]
        if streams is None and self.k_mult is not None and t_k >= out["t_mult_s"] + max(self.locks_s.values()):
            self.streams = {key: MultLatch(p, key, t_k, self.die[key], self.rng, 8192, self.r25 * t_ref)
                            for key in KEYS}
            self.n_q = self.n_rec
        # the decode's truth: the ring's frequency over window 1
        if st == seq.ST_DEC:
            if ctrl.dph == seq.D_W1 and self.w1 is None:
                self.w1 = (t_k, loop.phase_cycles)
            elif ctrl.dph == seq.D_STEP and self.w1 is not None and self.f_w1 is None:
                self.f_w1 = (loop.phase_cycles - self.w1[1]) / (t_k - self.w1[0])
        if ctrl.dec_done:
            out["decodes"] += 1
            read_q = (ctrl.dec_f + (ctrl.dec_dstep if ctrl.dec_tsel_r else 0)) % 65536
            plausible = seq.P_SEQ.get("F_LO_Q", 0) <= read_q <= seq.P_SEQ.get("F_HI_Q", 0xFFFF)
            if not ctrl.dec_ok or not plausible:
                out["refused"] += 1                 # seq refuses a read the ring cannot make too
                out["implausible"] = out.get("implausible", 0) + int(ctrl.dec_ok and not plausible)
            elif self.f_w1 is not None:
                f_read = read_q * 0.390625e6
                if abs(f_read - self.f_w1) > (DECODE_TOL_MHZ + 3.125 / (1 << ctrl.dec_msh_r)) * 1e6:
                    out["wrong"] += 1
                    out.setdefault("wrong_reads", []).append((f_read, self.f_w1))
            if ctrl.dec_ok or ctrl.dec_tsel_r:
                self.w1 = self.f_w1 = None
        # ---- one reference cycle of the plant
        if self.k_bias is not None:
            # vc_monitor: a ref25 rise at this edge decides on vctrl now; seen from the next edge
            if k % 16 == self.r25:
                self.vlo, self.vhi = int(loop.vctrl_v < self.trips[0]), int(loop.vctrl_v > self.trips[1])
            up, dn = ctrl.assist()
            loop.cycle(pump_en=bool(ctrl.pump_en()), boost=bool(ctrl.boost()), assist=up - dn)
            self.rec[self.n_rec] = loop._last
            self.n_rec += 1


def cold_start(p, n, band, v_start_v, case_seed, die, mult, locks_s, ctrl=None, r25=None, whole=False):
    """One cold start (ColdStart), as rows() runs it: the prefix to MULT's end, then the branch of
    (n, band); whole=True runs it from edge 1 to the end in one piece instead."""
    r25 = case_seed % 16 if r25 is None else r25
    if whole:
        return ColdStart(p, n, band, v_start_v, r25, die, mult, locks_s, ctrl=ctrl, case_seed=case_seed).run()
    snap = ColdStart(p, n, band, v_start_v, r25, die, mult, locks_s, ctrl=ctrl, case_seed=case_seed).run(prefix=True)
    return ColdStart.branch(p, n, band, snap, die, mult, locks_s, case_seed).run()


# ------------------------------------------------------------------------------ the rows
def die_offsets(p, seed=SEED):
    """The latches' offsets (s) of one die: one draw a latch, fixed seed."""
    rng = np.random.default_rng([seed, 1])
    return {key: latch.offset_s(p, rng) for key in ("375", "400", "425")}


def mult_locks(p, mult, seed=SEED):
    """Each multiplier's lock time (s) after its enable, from the modelled cold lock."""
    out = {}
    for i, key in enumerate(KEYS):
        res = mult.cold_lock(p, key, seed + i)
        out[key] = float(res["lock_s"])
    return out


def all_cases(p):
    """(N, band code, vctrl at the start) of every cold start the rows judge."""
    return [(n, b, v) for v in v_starts(p) for n in N_CHANNELS for b in BAND_CODES]


def cold_starts(p, mult, cases, seed=SEED, progress=False):
    """Runs the cases; returns (results, the multipliers' lock times, CPU s). Case i's draws come
    from (seed, i); its ref25 phase is i mod 16; MULT runs once per start vctrl and ref25 phase and
    each case branches from its snapshot (ColdStart)."""
    die = die_offsets(p, seed)
    locks = mult_locks(p, mult, seed)
    res = [None] * len(cases)
    cpu0 = time.process_time()
    groups = {}
    for i, (n, b, v) in enumerate(cases):
        groups.setdefault((v, i % 16), []).append(i)
    done = 0
    for (v, r25), members in groups.items():
        n0, b0, _ = cases[members[0]]
        snap = ColdStart(p, n0, b0, v, r25, die, mult, locks, seed=seed, case_seed=members[0]).run(prefix=True)
        for i in members:
            n, b, _ = cases[i]
            res[i] = ColdStart.branch(p, n, b, snap, die, mult, locks, i, seed=seed).run()
            done += 1
            if progress and done % 32 == 0:
                print(f"# {done} cold starts, {time.process_time() - cpu0:.0f} s CPU", file=sys.stderr)
    return res, locks, time.process_time() - cpu0


def rows(p, mult=None, seed=SEED, progress=False):
    """The cold-start rows at p's corner (module docstring), a dict of numbers. mult: model/mult.py
    by default (a test passes a stand-in of the same interface)."""
    if mult is None:
        import mult as mult_model
        mult = mult_model
    res, locks, cpu_s = cold_starts(p, mult, all_cases(p), seed, progress)
    return summarise(res, locks, seed, cpu_s)


def phase_us(r, first, last):
    """Time (us) from the first entry into state `first` to the first entry into `last` after it."""
    k0 = next((k for k, st in r["states"] if st == first), None)
    k1 = next((k for k, st in r["states"] if st == last and k0 is not None and k > k0), None)
    return None if k0 is None or k1 is None else (k1 - k0) / 400.0


def summarise(res, locks, seed, cpu_s):
    ok = [r for r in res if r["lock_s"] is not None]
    fails = [r for r in res if r["lock_s"] is None]
    times = [r["lock_s"] for r in ok]
    worst = max(ok, key=lambda r: r["lock_s"]) if ok else None
    phases = [abs(r["phase_err_s"]) for r in ok]
    out = {
        "coldstart_us": (T_LIMIT_S if fails or not ok else max(times)) * 1e6,
        "coldstart_fails": len(fails),
        "wrong_harmonic_locks": sum(1 for r in ok if r["harmonic"] != r["n"]),
        "lock_phase_violations": sum(1 for x in phases if x > PHASE_LIMIT_S),
        "lock_phase_max_ps": max(phases) * 1e12 if phases else float("nan"),
        "coldstart_median_us": statistics.median(times) * 1e6 if times else float("nan"),
        "coldstart_worst_band": worst["band"] if worst else -1,
        "coldstart_worst_n": worst["n"] if worst else -1,
        "coldstart_worst_vstart_v": worst["v_start_v"] if worst else -1,
        "coldstart_over_12us": sum(1 for x in times if x * 1e6 > COLDSTART_LIMIT_US),
        "centring_us_max": max(r["centring_s"] for r in res if r["centring_s"] is not None) * 1e6,
        "handover_mhz_max": max((r["handover_hz"] for r in res if r["handover_hz"] is not None),
                                default=float("nan")) / 1e6,
        "decode_band_us_max": max((x for x in (phase_us(r, seq.ST_DEC, seq.ST_FLL) for r in res) if x), default=0.0),
        "fll_us_max": max((x for x in (phase_us(r, seq.ST_FLL, seq.ST_DET) for r in res) if x), default=0.0),
        "decode_refused": sum(r["refused"] for r in res),
        "decode_implausible": sum(r.get("implausible", 0) for r in res),
        "decode_wrong": sum(r["wrong"] for r in res),
        "coldstart_decodes": sum(r["decodes"] for r in res),
        "mult_lock375_us": locks["375"] * 1e6,
        "mult_lock425_us": locks["425"] * 1e6,
        "coldstart_cases": len(res),
        "coldstart_seed": seed,
        "coldstart_cpu_s": cpu_s,
    }
    return out


def load_params(paths):
    """Merge a corner's json files for work by hand: the model bench's params.json, then the block
    runs' own files on top (acq_params.json, mult_params.json; latch_params.json, which holds
    p["latch"]'s keys at its top level, goes under "latch")."""
    p = {}
    for path in paths:
        with open(path) as fh:
            d = json.load(fh)
        if "latch" not in d and "delay_s" in d:
            d = {"latch": {k: v for k, v in d.items() if k != "corner"}}
        if p:
            d.pop("corner", None)
        p.update(d)
    return p


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(description="flaxlock cold start: the acquisition model's rows")
    ap.add_argument("params", nargs="+", help="params.json, then acq_params.json, latch_params.json, ...")
    ap.add_argument("--one", nargs=3, type=float, metavar=("N", "BAND", "VSTART"))
    ap.add_argument("--lat400-ps", type=float, help="ss_pulser's lat400 (ps) where p has none")
    args = ap.parse_args(argv)
    p = load_params(args.params)
    if args.lat400_ps is not None:
        p["lat400_s"] = args.lat400_ps * 1e-12
    if args.one:
        import mult as mult_model
        n, b, v = int(args.one[0]), int(args.one[1]), args.one[2]
        r = cold_start(p, n, b, v, 0, die_offsets(p), mult_model, mult_locks(p, mult_model))
        for k, st in r["states"]:
            print(f"edge {k} ({k / 400:.3f} us): {seq.STATE_NAMES[st]}")
        print({k: v for k, v in r.items() if k != "states"})
        return 0
    figs = rows(p, progress=True)
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
