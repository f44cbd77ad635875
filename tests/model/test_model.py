#!/usr/bin/env python3
"""Checks of model/main_loop.py on the test fixture (tests/model/fixture.py, docs/loop.md's tt values).

Run: python3 tests/model/test_model.py   (plain asserts; prints each check's figures; about 10 s)
  1. the continuous loop of main_loop (open_loop_s) is model/loop_gain.py's: crossover, margin and
     -3 dB within 0.1 % of loop_gain.figures(); the exact sampled loop (open_loop_z, the rows' form)
     matches the continuous one with a delay of tau_p/2 in place of T_ref/2 (the pulsed pump delivers
     its charge within tau_p of the sample, not over the whole cycle): -3 dB within 1 %, margin
     within 0.5 deg;
  2. the edge loop's response to a 20 ps reference step agrees with the linear sampled loop's within
     1 % of the step, and with loop_gain.step_response (forward Euler at 5 ps) within 2 %;
  3. 5 mV of ripple on vdd at 4 MHz: the edge loop's output time error p-p agrees with the linear
     phasor sum within 2 %; the row's bound is not below it;
  4. the ring's white-FM jitter in the edge loop (seed 1, 40000 cycles): the rms time error agrees
     with the linear loop's |1/((z - 1)(1 + L))|^2 integral within 10 %;
  5. a pump of the wrong sign (Gm negative, the planted fault's case): unstable, margin < 0, 0 MHz;
  6. rows() gives finite figures over the whole gain set, and the worst bandwidth is the one nearer
     its limit;
  7. lock-in: the edge loop started 0.9 x the lock-in figure off frequency either way, at 9 phases
     between the characteristic's peaks (|e| <= T/4, where the detector already pulls towards lock),
     locks without a cycle slip; at 2 x the figure it slips from every phase. (Started beyond a peak
     and moving away from lock it slips once at lower offsets: that is the start's phase, not the
     frequency error.)
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "model"))
sys.path.insert(0, str(HERE))
import fixture  # noqa: E402
import loop_gain  # noqa: E402
import main_loop  # noqa: E402

STEP_S = 20e-12


def check_linear(p):
    g = main_loop.gain(p, 14)
    args = [g[key] for key in ("gm", "r1", "c1", "c2", "s_slope", "tau_p", "kv_over_f0")]
    reference = loop_gain.figures(*args)
    continuous = main_loop.figures(g, main_loop.open_loop_s)
    sampled = main_loop.figures(g)
    pulse_delay = main_loop.figures(g, lambda f, g: main_loop.open_loop_s(f, g) * np.exp(
        2j * np.pi * f * (0.5 / g["f_ref"] - 0.5 * g["tau_p"])))
    print(f"1. loop_gain: f_c {reference[0] / 1e6:.3f} MHz, PM {reference[1]:.2f} deg, -3 dB {reference[2] / 1e6:.3f} MHz")
    print(f"   main_loop continuous: f_c {continuous[0] / 1e6:.3f}, PM {continuous[1]:.2f}, -3 dB {continuous[2] / 1e6:.3f}")
    print(f"   main_loop sampled (rows): f_c {sampled[0] / 1e6:.3f}, PM {sampled[1]:.2f}, -3 dB {sampled[2] / 1e6:.3f}")
    print(f"   continuous, tau_p/2 delay: f_c {pulse_delay[0] / 1e6:.3f}, PM {pulse_delay[1]:.2f}, -3 dB {pulse_delay[2] / 1e6:.3f}")
    assert abs(continuous[0] / reference[0] - 1) < 1e-3
    assert abs(continuous[2] / reference[2] - 1) < 1e-3
    assert abs(continuous[1] - reference[1]) < 0.1
    assert abs(sampled[2] / pulse_delay[2] - 1) < 0.01
    assert abs(sampled[1] - pulse_delay[1]) < 0.5


def check_step(p):
    g = main_loop.gain(p, 14)
    edge = main_loop.step_response(p, 14, STEP_S, 200)
    linear = main_loop.step_response_linear(p, 14, STEP_S, 200)
    euler = loop_gain.step_response(STEP_S, 200, *[g[key] for key in ("gm", "r1", "c1", "c2", "s_slope", "tau_p", "kv_over_f0")])
    gap_linear = np.max(np.abs(edge - linear)) / STEP_S * 100
    gap_euler = np.max(np.abs(edge - euler)) / STEP_S * 100
    print(f"2. step {STEP_S * 1e12:.0f} ps: edge vs linear {gap_linear:.3f} % of the step, edge vs loop_gain's Euler {gap_euler:.3f} %")
    assert edge[0] == -STEP_S or abs(edge[0] + STEP_S) < 1e-15
    assert gap_linear < 1.0
    assert gap_euler < 2.0


def check_ripple(p):
    f_hz = 4e6
    run = main_loop.edge_loop(p, 14, 3000, ripple=(main_loop.RIPPLE_V, f_hz))
    edge_pp = np.ptp(run["out_s"][1000:])
    bound, phasor, _ = main_loop.ripple_pp(p, 14, main_loop.gain(p, 14), np.array([f_hz]))
    print(f"3. ripple 5 mV at 4 MHz: edge {edge_pp * 1e12:.4f} ps p-p, linear phasor {phasor[0] * 1e12:.4f}, bound {bound[0] * 1e12:.4f}")
    assert abs(edge_pp / phasor[0] - 1) < 0.02
    assert bound[0] >= phasor[0]


def check_jitter(p):
    g = main_loop.gain(p, 14)
    theta = np.linspace(-np.pi, np.pi, 100001)[:-1] + np.pi / 100000
    loop = main_loop.open_loop_z(np.abs(theta) / (2 * np.pi) * g["f_ref"], g)
    variance = main_loop.ring_white_c(p) / g["f_ref"] * np.mean(np.abs(1 / ((np.exp(1j * theta) - 1) * (1 + loop))) ** 2)
    run = main_loop.edge_loop(p, 14, 40000, jitter_seed=1)
    edge_rms = np.std(run["e_s"][2000:])
    print(f"4. ring white-FM jitter: edge {edge_rms * 1e12:.3f} ps rms (seed 1), linear {np.sqrt(variance) * 1e12:.3f} ps")
    assert abs(edge_rms / np.sqrt(variance) - 1) < 0.10


def check_wrong_sign(p):
    wrong = fixture.params()
    for ch in wrong["channels"].values():
        ch["gm_s"] = -ch["gm_s"]
    g = main_loop.gain(wrong, 14)
    f_c, margin, bw, _ = main_loop.figures(g)
    print(f"5. Gm negative: stable {main_loop.stable(g)}, PM {margin:.1f} deg, -3 dB {bw / 1e6:.1f} MHz")
    assert not main_loop.stable(g) and margin < 0 and bw == 0
    figs = main_loop.rows(wrong)
    assert figs["pm_deg"] < 0 and figs["bw_mhz"] == 0


def check_rows(p):
    figs, where = main_loop.rows(p, detail=True)
    print("6. rows: " + ", ".join(f"{name} {value:.4g}" for name, value in figs.items()))
    for key in ("bw_min", "bw_max", "pm", "jitter", "ripple"):
        print(f"   {key} at {where[key]}")
    assert all(np.isfinite(value) for value in figs.values())
    low, high = main_loop.BW_LIMITS_MHZ
    nearer = figs["bw_min_mhz"] if figs["bw_min_mhz"] - low <= high - figs["bw_max_mhz"] else figs["bw_max_mhz"]
    assert figs["bw_mhz"] == nearer
    assert figs["unstable_points"] == 0


def slips(p, df_hz, e0_s):
    e = main_loop.edge_loop(p, 14, 2000, e0_s=e0_s, df0_hz=df_hz)["e_s"]
    return int(np.sum(np.abs(np.diff(e)) > 0.5 / (14 * p["f_ref_hz"])))


def check_lock_in(p):
    lock_in = main_loop.lock_in_hz(p, 14, main_loop.gain(p, 14))
    phases = np.linspace(-0.25, 0.25, 9) / (14 * p["f_ref_hz"])
    inside = [slips(p, sign * 0.9 * lock_in, e0) for sign in (-1, 1) for e0 in phases]
    outside = [slips(p, sign * 2.0 * lock_in, e0) for sign in (-1, 1) for e0 in phases]
    print(f"7. lock-in {lock_in / 1e6:.2f} MHz: slips at 0.9x {inside}, at 2x {outside}")
    assert max(inside) == 0 and min(outside) > 0


def main():
    p = fixture.params()
    check_linear(p)
    check_step(p)
    check_ripple(p)
    check_jitter(p)
    check_wrong_sign(p)
    check_rows(p)
    check_lock_in(p)
    print("model tests: all passed")


if __name__ == "__main__":
    main()
