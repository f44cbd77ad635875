#!/usr/bin/env python3
"""Checks of model/locked.py and model/standby.py on a test fixture built by hand.

Run: python3 tests/model/test_standby.py [--quick]   (plain asserts; prints each check's figures;
about a minute, a few seconds with --quick, which leaves check 4 out)
  1. Loop locks from a small error: 2 MHz off and 20 ps late, the detector alone, it ends within
     1 ps of the sampler's zero with vctrl at the lock point, without a cycle slip;
  2. a 20 ps step of the reference: Loop's time error after it agrees with main_loop.step_response
     within 1 % of the step at every one of 200 cycles;
  3. relock from a 1 MHz error at 4.8 GHz (N = 12), the ring restarted at 16 phases, boost for
     120 cycles: within +-10 ps and staying there within 1 us from every phase;
  4. standby.rows on the fixture gives finite figures, a lock-in above the 5 MHz handover, and a
     wake quiet count of at least 200.

The fixture is tests/model/fixture.py's p (docs/loop.md's tt values; its own docstring lists its
simplifications) with the keys that the acquisition's block runs will measure, built here by hand
from docs/blocks.md's tt figures (not block runs; each a choice of the fixture):
  - temp: the tuning bench's drift of ring + ldo + cgm_bias at tt, -34 / +6 / +78 ppm/C at
    4.8 / 5.2 / 5.6 GHz, taken as straight lines over 0-100 C through 25 C;
  - trk: twelve cells, mid-travel 6; one step a cell of 20.4 / 23.4 / 26.4 MHz at 4.8 / 5.2 /
    5.6 GHz (blk_ring's mean 4.8 GHz step and the middle of its 24.3-28.4 MHz at 5.6 GHz, 5.2 GHz
    between); trk_fast settled in 0.2 us (W10); the slow ramp first-order with blk_ring's tt 10-90 %
    times, 9.8 us up and 31.7 us down (tau 4.46 and 14.43 us), tabulated to 6 tau (0.25 % left);
  - leak, out of vctrl in standby, at 0.15 / 0.325 / 0.50 V: the negative of the ring's hold
    leakage + gm_pump's standby leakage + vc_monitor's (tt: 261 + 1.7 + 4.8, 2 - 2.1 + 4.8,
    -9 - 11.5 + 4.8 pA); i_hot_a from the worst hot figures (ff_hot: ring 540 / 33 / 5, gm_pump
    129 / -3 / -80, vc_monitor 10.4 pA);
  - assist: gm_pump's tt 5.56 uA up and 5.74 uA down, flat over vctrl;
  - bands_acq: band codes 0..31 at three vctrl, straight through the fixture's channel bands at
    0.325 V (9: 4.8, 14: 5.2, 18: 5.6 GHz) and as exp(0.150 (vctrl - 0.325 V)) over vctrl;
  - latch: ss_pulser's lat400 28.6 ps (tt), sa_latch's sampling point 13.4 ps after its clock,
    aperture 2.77 ps 10-90 % (sigma 1.08 ps), offset 3 sigma 22.4 mV, nominal 0.03 mV, tap slope
    35 V/ns (the latch tap's 0-vdd edge in 32 ps 10-90 % at tt, both sides), no stray edges.
"""

import math
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "model"))
sys.path.insert(0, str(HERE))
import fixture  # noqa: E402
import locked  # noqa: E402
import main_loop  # noqa: E402
import standby  # noqa: E402

STEP_S = 20e-12


def params():
    """The fixture (module docstring): fixture.params() and the acquisition keys by hand."""
    p = fixture.params()
    t_c = np.linspace(0.0, 100.0, 11)
    ppm = {12: -34e-6, 13: 6e-6, 14: 78e-6}
    p["temp"] = {"t_c": t_c.tolist(),
                 "f_hz": {str(n): (n * fixture.F_REF * (1 + a * (t_c - 25.0))).tolist() for n, a in ppm.items()}}
    tau_up, tau_dn = 9.8e-6 / math.log(9), 31.7e-6 / math.log(9)
    shape = lambda tau: {"t_s": np.linspace(0, 6 * tau, 121).tolist(),
                         "frac": (1 - np.exp(-np.linspace(0, 6, 121))).tolist()}
    p["trk"] = {"cells": 12, "mid": 6, "df_hz": {"12": 20.4e6, "13": 23.4e6, "14": 26.4e6},
                "fast_settle_s": 0.2e-6, "slow": shape(tau_up), "slow_dn": shape(tau_dn)}
    p["leak"] = {"vc_v": [0.15, 0.325, 0.50],
                 "i_a": [-(261 + 1.7 + 4.8) * 1e-12, -(2 - 2.1 + 4.8) * 1e-12, -(-9 - 11.5 + 4.8) * 1e-12],
                 "i_hot_a": [-(540 + 129 + 10.4) * 1e-12, -(33 - 3 + 10.4) * 1e-12, -(5 - 80 + 10.4) * 1e-12]}
    p["assist"] = {"vc_v": [0.185, 0.325, 0.465], "i_up_a": [5.56e-6] * 3, "i_dn_a": [5.74e-6] * 3}
    anchors_band, anchors_f = [9, 14, 18], [4.8e9, 5.2e9, 5.6e9]
    vc = [0.15, 0.325, 0.50]
    codes = np.arange(32)
    slope = np.polyfit(anchors_band, anchors_f, 1)
    f_mid = np.interp(codes, anchors_band, anchors_f, left=np.nan, right=np.nan)
    f_mid = np.where(np.isnan(f_mid), np.polyval(slope, codes), f_mid)
    p["bands_acq"] = {"vc_v": vc, "f_hz": {str(b): (f_mid[b] * np.exp(fixture.KV_OVER_F0 * (np.array(vc) - 0.325))).tolist()
                                           for b in codes}}
    p["lat400_s"] = 28.6e-12
    p["latch"] = {"delay_s": 13.4e-12, "sigma_t_s": 2.77e-12 / 2.563, "offset_nom_v": 0.03e-3,
                  "offset_sigma_v": 22.4e-3 / 3, "tap_slope_v_per_s": 35e9, "stray_per_crossing": 0.0}
    return p


def check_lock(p):
    loop = locked.Loop(p, 14, vctrl_v=None)
    target_v = loop.lock_vctrl()
    start = locked.Loop(p, 14, vctrl_v=loop.lock_vctrl(14 * p["f_ref_hz"] + 2e6),
                        phase_cycles=(-loop.e_lock_s - 20e-12) * 14 * p["f_ref_hz"])
    theta0 = start.phase_cycles
    for _ in range(2000):
        start.cycle()
    moved = start.phase_cycles - 14 * start.k - theta0        # 20 ps late: +0.112 cycles to lock
    slip = round(moved - 20e-12 * 14 * p["f_ref_hz"])
    print(f"1. lock from 2 MHz and 20 ps: e {start.e_s * 1e12:+.3f} ps against the zero {start.e_lock_s * 1e12:+.3f} ps, "
          f"vctrl {start.vctrl_v:.5f} V against {target_v:.5f} V, phase moved {moved:+.3f} cycles")
    assert abs(start.e_s - start.e_lock_s) < 1e-12
    assert abs(start.vctrl_v - target_v) < 1e-4
    assert slip == 0


def check_step(p):
    edge = main_loop.step_response(p, 14, STEP_S, 200)

    def run(step):
        loop = locked.Loop(p, 14, vctrl_v=main_loop.vctrl_for(p, 14, main_loop.channel(p, 14)["band"], 14 * p["f_ref_hz"]))
        loop.delay_ref(step)
        out = np.zeros(200)
        for k in range(200):
            loop.cycle()
            out[k] = loop.e_s
        return out
    mine = run(STEP_S) - run(0.0)
    gap = np.max(np.abs(mine - edge)) / STEP_S * 100
    print(f"2. step {STEP_S * 1e12:.0f} ps: Loop against main_loop.step_response, largest gap {gap:.4f} % of the step")
    assert gap < 1.0


def check_relock(p):
    case = standby.wake_case(p, 12, df_hz=1e6, phases=16, seed=7, cycles=1200)
    print(f"3. relock from 1 MHz at 4.8 GHz, 16 phases: worst {case['relock_s'] * 1e6:.3f} us, "
          f"slips {case['slips']}")
    assert case["relock_s"] <= 1e-6


def check_rows(p):
    start = time.process_time()
    figs = standby.rows(p, seed=1)
    cpu = time.process_time() - start
    print("4. rows: " + ", ".join(f"{name} {value:.4g}" for name, value in figs.items()) + f" ({cpu:.1f} CPU s)")
    assert all(np.isfinite(value) for value in figs.values())
    assert figs["wake_quiet_min"] >= 200
    assert figs["lockin_min_mhz"] > 5.0


def main():
    p = params()
    check_lock(p)
    check_step(p)
    check_relock(p)
    if "--quick" not in sys.argv:
        check_rows(p)
    print("standby tests: all passed")


if __name__ == "__main__":
    main()
