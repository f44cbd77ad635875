#!/usr/bin/env python3
"""Checks of model/seq.py (the sequencer's mirror) and model/acquire.py (the cold start).

Run: python3 tests/model/test_acquire.py [--all] [--quick]   (plain asserts; prints each check's
figures; --all replays every trace found, not six; --quick leaves the replay out)
  1. ftl.alias_count_at against ftl.alias_count on random streams and windows (uniform clocks):
     the vectorised running count gives every window's count exactly; acquire.LatchStream (the same
     count kept incrementally, fed in chunks, on a jittered clock) against alias_count_at;
  2. the mirror against the RTL: model/seq.py's replay of the logic bench's traces (IN and OUT
     lines of tests/rtl/tb_main.cpp --trace, in TRACE.seq) with 0 differences; the traces are
     looked for in build/rtl/traces and build/acq/tb/tr (made by the logic bench), and the check
     says so when there are none (the fixture's cold starts below still run the mirror);
  3. a branch of rows()'s (MULT run once, each case branched from a snapshot before DEC) takes the
     same path to DEC as a whole run, and locks on the same harmonic;
     a cold start locks on N at each channel (band code 0, vctrl 0 V; band 31, vdd; band 16,
     0.325 V), with |phase error| <= 10 ps when lock rises, and lock's rise within 12 us;
  4. the harmonic proof can fail: the ring moved by +400 MHz at the FLL's handover (the detector
     captures N + 1, as the logic bench's capture_n_plus_1); with lock_det's proof as built no lock
     on N + 1 (wrong_harmonic_locks 0), with the proof tied off in a copy (ftl.harm_step patched in
     memory to report the harmonic proven) the lock rises on N + 1 and wrong_harmonic_locks is 1.

The fixture: tests/model/fixture.py's p (docs/loop.md's tt values), the acquisition keys as
tests/model/test_standby.py builds them by hand (trk, leak, assist, bands_acq, latch; docs/blocks.md's
tt figures), and here by hand: vc_monitor's trip points at the logic bench's tt thresholds 0.2204 /
0.4307 V (blk_cgm_bias) with no offset; the multipliers as a stand-in of model/mult.py: lock port
2.50 / 2.42 us after en (blk_cp_mult at tt, x15 / x17) and clocks on an ideal grid (ref25-aligned)
with 1 ps rms jitter. None of these is a block run.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(HERE))
import acquire  # noqa: E402
import ftl  # noqa: E402
import locked  # noqa: E402
import seq  # noqa: E402
import test_standby  # noqa: E402


class MultStandIn:
    """model/mult.py's interface on blk_cp_mult's tt lock times and an ideal clock grid."""
    LOCK_S = {"375": 2.50e-6, "425": 2.42e-6}
    F_HZ = {"375": 375e6, "425": 425e6}

    @classmethod
    def cold_lock(cls, p, key, seed):
        return {"lock_s": cls.LOCK_S[key], "settle_s": cls.LOCK_S[key] - 1.2e-6, "f_hz": cls.F_HZ[key]}

    @classmethod
    def clock_edges(cls, p, key, t0_s, t1_s, rng):
        f = cls.F_HZ[key]
        i = np.arange(np.ceil(t0_s * f), np.ceil(t1_s * f))
        return i / f + 1e-12 * rng.standard_normal(i.size)


def params():
    p = test_standby.params()
    p["vcmon"] = {"vth_lo_v": 0.2204, "vth_hi_v": 0.4307, "offset_lo_v": 0.0, "offset_hi_v": 0.0}
    return p


def check_alias_count():
    rng = np.random.default_rng(3)
    bad = 0
    for trial in range(300):
        per = ftl.PERIOD_U[trial % 3]
        bits = "".join(rng.choice(["0", "1"], 200))
        t0 = int(rng.integers(0, 1000))
        ts = int(rng.integers(t0, t0 + 50 * per))
        te = ts + int(rng.integers(0, 100 * per))
        t_clk = t0 + per * np.arange(len(bits))
        b = [int(c) for c in bits]
        got = ftl.alias_count_at(t_clk, b, te, ftl.T_REF_U) - ftl.alias_count_at(t_clk, b, ts, ftl.T_REF_U)
        bad += int(got != ftl.alias_count(bits, t0, per, ts, te))
    # acquire.LatchStream: the same running count kept incrementally, fed in random chunks, on a
    # jittered clock, against alias_count_at on the whole stream
    bad_stream = 0
    for trial in range(50):
        t_clk = np.cumsum(2.6e-9 + 0.1e-9 * rng.standard_normal(400))
        bits = rng.integers(0, 2, 400)
        s = acquire.LatchStream(64)
        i = 0
        while i < 400:
            m = int(rng.integers(1, 40))
            s.add(t_clk[i:i + m], bits[i:i + m])
            i += m
        for t in rng.uniform(t_clk[0], t_clk[-1] + 5e-9, 20):
            want = int(ftl.alias_count_at(t_clk, bits, t, 2.5e-9)) & 1023
            bad_stream += int(s.count_at(t, 2.5e-9) != want)
    print(f"1. alias_count_at against alias_count: {bad} differences in 300 windows; "
          f"acquire.LatchStream against alias_count_at: {bad_stream} differences in 1000 snapshots")
    assert bad == 0 and bad_stream == 0


MIRROR_CASES = ("cold_n14_early", "cold_n12_late375", "centre_from_0v", "capture_n_plus_1",
                "harm_proof_two_stray_edges", "assist_ss_cold")   # all traces with --all


def check_mirror():
    traces = sorted(str(t) for d in ("build/rtl/traces", "build/acq/tb/tr") for t in (ROOT / d).glob("*.seq")
                    if "--all" in sys.argv or t.name.split(".")[0] in MIRROR_CASES)
    if not traces:
        print("2. mirror against the RTL: no traces with IN/OUT lines found (run the logic bench); not checked")
        return
    edges = trans = 0
    diffs = []
    for t in traces:
        e, n, d = seq.check_trace(t)
        edges, trans, diffs = edges + e, trans + n, diffs + d
    print(f"2. mirror against the RTL: {len(traces)} traces, {edges} edges, {trans} state changes, "
          f"{len(diffs)} differences")
    for d in diffs[:10]:
        print("   " + d)
    assert edges > 0 and not diffs


def run_one(p, n, band, v, ctrl=None, whole=False):
    die = acquire.die_offsets(p)
    locks = acquire.mult_locks(p, MultStandIn)
    return acquire.cold_start(p, n, band, v, 0, die, MultStandIn, locks, ctrl=ctrl, whole=whole)


def check_branch(p):
    """rows() runs MULT once per start vctrl and ref25 phase and branches each case from a snapshot:
    the logic's path to DEC must be a whole run's."""
    whole = run_one(p, 13, 5, 0.0, whole=True)
    branch = run_one(p, 13, 5, 0.0)
    head = lambda r: [e for e in r["states"] if e[1] in (seq.ST_BIAS, seq.ST_MULT, seq.ST_DEC)][:3]
    print(f"3. branch against a whole run (N = 13, band 5, 0 V): MULT to DEC {head(branch)} and {head(whole)}, "
          f"centring {branch['centring_s'] * 1e6:.3f} and {whole['centring_s'] * 1e6:.3f} us; lock on "
          f"{branch['harmonic']} and {whole['harmonic']}")
    assert head(branch) == head(whole) and branch["centring_s"] == whole["centring_s"]
    assert branch["harmonic"] == whole["harmonic"] == 13


def check_channels(p):
    for n, band, v in ((12, 0, 0.0), (13, 31, 0.70), (14, 16, 0.325)):
        r = run_one(p, n, band, v)
        print(f"3. N = {n} from band {band}, vctrl {v} V: lock at {r['lock_s'] and r['lock_s'] * 1e6:.3f} us on "
              f"harmonic {r['harmonic']}, phase error {r['phase_err_s'] and r['phase_err_s'] * 1e12:+.2f} ps, "
              f"centring {r['centring_s'] * 1e6:.2f} us, handover {r['handover_hz'] / 1e6:.2f} MHz, "
              f"decodes {r['decodes']} ({r['refused']} refused, {r['wrong']} wrong)")
        assert r["lock_s"] is not None and r["harmonic"] == n
        assert abs(r["phase_err_s"]) <= acquire.PHASE_LIMIT_S
        assert r["lock_s"] <= 12e-6


def kicked_cold_start(p, n, harm_step):
    """A cold start whose ring moves by +400 MHz at the first entry into DET (removed at the next
    MULT), the proof as given; the Loop's ring (Loop._f) patched in memory for this run only."""
    kick = {"hz": 0.0, "done": False}
    f_orig = locked.Loop._f
    edge_orig = seq.Ctrl.edge

    def f_ring(self, vctrl_v, df_trk_hz):
        return f_orig(self, vctrl_v, df_trk_hz) + kick["hz"]

    def edge(self, x):
        st0 = self.st
        edge_orig(self, x)
        if self.st == seq.ST_DET and st0 == seq.ST_FLL and not kick["done"]:
            kick["hz"], kick["done"] = 400e6, True
        if self.st == seq.ST_MULT and st0 != seq.ST_MULT and kick["done"]:
            kick["hz"] = 0.0

    locked.Loop._f, seq.Ctrl.edge = f_ring, edge
    try:
        ctrl = seq.Ctrl(harm_step=harm_step)
        return run_one(p, n, 16, 0.325, ctrl=ctrl)
    finally:
        locked.Loop._f, seq.Ctrl.edge = f_orig, edge_orig


def check_harmonic_fault(p):
    tied = lambda hrun, w, d375, d425, ch, hok: (1, 0, 1)      # the proof tied off: always proven
    good = kicked_cold_start(p, 13, ftl.harm_step)
    bad = kicked_cold_start(p, 13, tied)
    figs_good = acquire.summarise([good], {"375": 0, "425": 0}, 0, 0)
    figs_bad = acquire.summarise([bad], {"375": 0, "425": 0}, 0, 0)
    print(f"4. capture on N + 1 (N = 13): proof as built: lock at {good['lock_s'] and good['lock_s'] * 1e6:.2f} us on "
          f"harmonic {good['harmonic']}, wrong_harmonic_locks {figs_good['wrong_harmonic_locks']}; proof tied off: "
          f"lock at {bad['lock_s'] and bad['lock_s'] * 1e6:.2f} us on harmonic {bad['harmonic']}, "
          f"wrong_harmonic_locks {figs_bad['wrong_harmonic_locks']}")
    assert figs_good["wrong_harmonic_locks"] == 0
    assert figs_bad["wrong_harmonic_locks"] == 1 and bad["harmonic"] == 14


def main():
    check_alias_count()
    if "--quick" not in sys.argv:
        check_mirror()
    p = params()
    check_branch(p)
    check_channels(p)
    check_harmonic_fault(p)
    print("acquire tests: all passed")


if __name__ == "__main__":
    main()
