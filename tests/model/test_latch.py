#!/usr/bin/env python3
"""Checks of model/latch.py, the sign sampler, on a hand-built p["latch"].

The dict LATCH_TT is built by hand for this test, not by a block run: docs/blocks.md's tt figures of
blk_sa_latch_mult (sampling point 19.7 ps, aperture 2.91 ps, offset 0.03 mV nominal and 3 sigma 22.0 mV
over seeds 1-8, tap 10-90 % 32.0 ps at vdd 0.7 V: d(inp - inn)/dt = 2 x 0.8 x 0.7 V / 32.0 ps), with
sigma_t_s the aperture's Gaussian sigma (10-90 % = 2.563 sigma) and a stray rate chosen for the test.
Run: python3 tests/model/test_latch.py   (plain asserts; prints each check's figures; about 2 s)
  1. without noise, offset or strays q is the tap's sign: 1 for frac(phase) in (0, 0.5);
  2. an offset of d_s moves the rising crossing later and the falling one earlier by d_s;
  3. the time noise: the share of q = 1 at a distance x after the rising crossing is Phi(x / sigma_t_s);
  4. offset_s draws: mean and sigma are offset_nom_v and offset_sigma_v over the tap slope;
  5. strays: a swept stream changes q 1 + 2 r times a crossing on average; none with r = 0;
  6. 3 x 10^6 samples are decided within 2 s;
  7. a tap duty of 0.48 (tap_duty) moves the falling crossing to phase 0.48.
"""

import math
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "model"))
import latch  # noqa: E402

SLOPE_V_PER_S = 2 * 0.8 * 0.7 / 32.0e-12
LATCH_TT = {
    "delay_s": 19.7e-12,
    "aperture_s": 2.91e-12,
    "sigma_t_s": 2.91e-12 / 2.563,
    "offset_nom_v": 0.03e-3,
    "offset_sigma_v": 22.0e-3 / 3,
    "tap_slope_v_per_s": SLOPE_V_PER_S,
    "stray_per_crossing": 0.0,
}
F_RING_HZ = 5.6e9


def p_with(**over):
    lat = dict(LATCH_TT)
    lat.update(over)
    return {"latch": lat}


def check_sign():
    p = p_with(sigma_t_s=0.0)
    phase = np.linspace(-3.0, 3.0, 60001) + 1e-7
    q = latch.decide(p, phase, F_RING_HZ, 0.0, np.random.default_rng(1))
    ideal = (np.mod(phase, 1.0) < 0.5).astype(np.int8)
    assert np.array_equal(q, ideal), "sign"
    print("1. q without noise and offset equals the tap's sign at", phase.size, "phases")


def check_offset_shift():
    p = p_with(sigma_t_s=0.0)
    d_s = 1.0e-12
    d_cyc = d_s * F_RING_HZ
    phase = np.array([d_cyc - 1e-6, d_cyc + 1e-6, 0.5 - d_cyc - 1e-6, 0.5 - d_cyc + 1e-6])
    q = latch.decide(p, phase, F_RING_HZ, d_s, np.random.default_rng(1))
    assert list(q) == [0, 1, 1, 0], q
    q = latch.decide(p, -phase, F_RING_HZ, -d_s, np.random.default_rng(1))
    assert list(q) == [1, 0, 0, 1], q
    print("2. an offset of 1 ps: rising crossing at +1 ps, falling at -1 ps (and mirrored)")


def check_noise():
    p = p_with()
    sig = LATCH_TT["sigma_t_s"]
    rng = np.random.default_rng(2)
    n = 200000
    for x_sig in (-1.0, 0.0, 0.5, 1.5):
        phase = np.full(n, x_sig * sig * F_RING_HZ)
        share = latch.decide(p, phase, F_RING_HZ, 0.0, rng).mean()
        want = 0.5 * (1 + math.erf(x_sig / math.sqrt(2)))
        print(f"3. x = {x_sig:+.1f} sigma: share of q = 1 {share:.4f}, Phi {want:.4f}")
        assert abs(share - want) < 0.005


def check_offset_draws():
    p = p_with()
    rng = np.random.default_rng(3)
    d = np.array([latch.offset_s(p, rng) for _ in range(20000)])
    mean_want = LATCH_TT["offset_nom_v"] / SLOPE_V_PER_S
    sig_want = LATCH_TT["offset_sigma_v"] / SLOPE_V_PER_S
    print(f"4. offset_s: mean {d.mean()*1e15:.2f} fs (want {mean_want*1e15:.2f}), "
          f"sigma {d.std()*1e15:.1f} fs (want {sig_want*1e15:.1f})")
    assert abs(d.mean() - mean_want) < 4 * sig_want / math.sqrt(d.size)
    assert abs(d.std() / sig_want - 1) < 0.03


def sweep_stream(n):
    """The L4 stream: N = 14, the 375 MHz latch steps 11.9 ps a sample (phase -1/15 cycle a sample)."""
    return np.arange(n) * (-1.0 / 15.0) + 0.3


def check_strays():
    n = 300000
    phase = sweep_stream(n)
    rng = np.random.default_rng(4)
    q0 = latch.decide(p_with(sigma_t_s=0.0), phase, F_RING_HZ, 0.0, rng)
    crossings = int(np.abs(np.diff(q0)).sum())
    q = latch.decide(p_with(), phase, F_RING_HZ, 0.0, rng)
    assert int(np.abs(np.diff(q)).sum()) == crossings, "noise alone adds no stray at 11.9 ps steps"
    for r in (0.01, 0.1):
        q = latch.decide(p_with(stray_per_crossing=r), phase, F_RING_HZ, 0.0, rng)
        extra = (np.abs(np.diff(q)).sum() - crossings) / crossings
        print(f"5. stray {r}: extra changes a crossing {extra:.4f} (want {2*r:.4f}) over {crossings} crossings")
        assert abs(extra - 2 * r) < 4 * 2 * math.sqrt(r / crossings) + 1e-3


def check_speed():
    phase = sweep_stream(3_000_000)
    t0 = time.process_time()
    latch.decide(p_with(stray_per_crossing=0.01), phase, F_RING_HZ, 1e-13, np.random.default_rng(5))
    cpu_s = time.process_time() - t0
    print(f"6. 3e6 samples: {cpu_s:.2f} CPU s")
    assert cpu_s < 2.0


def check_duty():
    p = p_with(sigma_t_s=0.0, tap_duty=0.48)
    q = latch.decide(p, np.array([0.01, 0.479, 0.481, 0.99]), F_RING_HZ, 0.0, np.random.default_rng(6))
    assert list(q) == [1, 1, 0, 0], q
    print("7. tap_duty 0.48: the falling crossing at phase 0.48")


if __name__ == "__main__":
    check_sign()
    check_offset_shift()
    check_noise()
    check_offset_draws()
    check_strays()
    check_speed()
    check_duty()
    print("test_latch: all checks passed")
