#!/usr/bin/env python3
"""Phase-step response of the main loop against the linear loop of docs/loop.md.

Runs the loop bench's closed loop (behavioural views by default: --behav takes the list, as in
benches/loop.py), lets it lock, delays the reference by STEP_S, and fits the gain scale g of the
linear loop (model/loop_gain.py, same Gm, R1, C1, C2, S, tau_p, Kv/f0) whose step response best
matches the measured phase errors. Prints the fitted scale, the loop's -3 dB bandwidth and phase
margin at that scale, and the largest gap between the measured and the nominal model's response in
% of the step. A design aid for docs/loop.md; the model_match row is the model bench's, not this.
Run: python3 benches/behav/step.py --corner tt --behav ring,ldo,...   (all eight blocks by default)
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "model"))
import loop  # noqa: E402
import loop_gain  # noqa: E402
import pll  # noqa: E402

STEP_S = 10e-12         # small against the sine-like characteristic's 45 ps quarter period: 2 % from linear
T_STEP = 400e-9         # after enabling: settled by then (the zero at f_c/4 leaves a ~100 ns tail)
CYCLES_AFTER = 200      # 500 ns of response
LOOP = dict(gm=148.2e-6, r1=5e3, c1=20.87e-12, c2=1.305e-12, s_slope=7.04e9, tau_p=200e-12, kv_over_f0=0.099)


def main():
    argv = sys.argv[1:]
    if not any(word.startswith("--behav") for word in argv):
        argv += ["--behav", ",".join(loop.BLOCKS)]
    setup = pll.Setup(__doc__.split("\n")[0], argv)
    loop.STEP = 1e-12  # a finer step than the loop bench's: the fit needs edges to 0.1 ps
    stats = []
    code, vctrl, _ = loop.preset(setup, stats)
    ref_delay = loop.place_reference(setup, code, vctrl, stats)
    # switch between reference copies while both are low, a quarter period after an edge
    t_step = loop.T_EN + T_STEP
    t_step = ref_delay + np.ceil((t_step - ref_delay) / loop.T_REF) * loop.T_REF + 0.75 * loop.T_REF
    stop = t_step + CYCLES_AFTER * loop.T_REF
    data, samples, errors = loop.closed_loop(setup, code, vctrl, ref_delay, stop, stats, (t_step, STEP_S), "step")
    before = errors[(samples > t_step - 40e-9) & (samples < t_step)]
    after = errors[samples > t_step][:CYCLES_AFTER - 1]
    measured = after - np.mean(before)
    scales = np.linspace(0.5, 1.5, 101)
    misfit = [np.sqrt(np.mean((loop_gain.step_response(STEP_S, len(measured), **(LOOP | {"gm": LOOP["gm"] * g})) - measured) ** 2))
              for g in scales]
    best = scales[int(np.argmin(misfit))]
    nominal = loop_gain.step_response(STEP_S, len(measured), **LOOP)
    f_c, margin, bw, peak = loop_gain.figures(**(LOOP | {"gm": LOOP["gm"] * best}))
    pll.figure("band", code)
    pll.figure("gain_scale", best)
    pll.figure("bw_mhz", bw / 1e6)
    pll.figure("fc_mhz", f_c / 1e6)
    pll.figure("pm_deg", margin)
    pll.figure("step_gap_pct", float(np.max(np.abs(measured - nominal))) / STEP_S * 100)
    pll.simulation_figures(stats)
    np.savez_compressed(setup.dir / "step_trace.npz", measured=measured, nominal=nominal)


if __name__ == "__main__":
    pll.bench_main(main, "step")
