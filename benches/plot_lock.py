#!/usr/bin/env python3
"""Plot of a loop bench run: phase error at each sampling instant, vctrl and q400's margin, against
time; with the model's step response when the run folder holds one.

Reads loop_trace.npz, which benches/loop.py writes into its run folder, and step_trace.npz, which
benches/model.py --loop writes there, and writes a small PNG. The phase error is taken from the
switch's actual opening (design review W1); the dashed line marks the 20 ps reference step, and
the margin is q400's sampling point to the nearest latch-tap edge (W8). The last panel is the
response to the step at each sampling instant after it: the transistors' (phase error less its
value before the step) and the model's (model/main_loop.py, step_response), when step_trace.npz is there.
Usage: plot_lock.py RUN_FOLDER OUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    trace = np.load(folder / "loop_trace.npz")
    views = (folder / "views.txt").read_text().strip() if (folder / "views.txt").exists() else ""
    step = np.load(folder / "step_trace.npz") if (folder / "step_trace.npz").exists() else None
    rows = 3 + (step is not None)
    fig = plt.figure(figsize=(6.4, 2.0 + 1.6 * rows), dpi=100)
    axes = [fig.add_subplot(rows, 1, 1)]
    axes += [fig.add_subplot(rows, 1, k, sharex=axes[0]) for k in (2, 3)]
    top, middle, bottom = axes
    top.plot(trace["samples"] * 1e9, trace["errors"] * 1e12, ".", ms=2)
    top.axhspan(-10, 10, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"flaxlock loop bench, {folder.name}, 5.6 GHz" if folder.name else "flaxlock loop bench", fontsize=9)
    middle.plot(trace["t"] * 1e9, trace["vctrl"], lw=0.8)
    middle.set_ylabel("vctrl (V)")
    bottom.plot(trace["lats"] * 1e9, trace["margins"] * 1e12, ".", ms=2)
    bottom.axhline(30, color="0.5", lw=0.8)
    bottom.set_ylabel("q400 margin (ps)")
    bottom.set_xlabel("time (ns)")
    if "step_time" in trace.files:
        for axis in axes:
            axis.axvline(float(trace["step_time"]) * 1e9, color="0.5", ls="--", lw=0.8)
    if step is not None:
        last = fig.add_subplot(rows, 1, rows)
        t_ns = step["t_s"] * 1e9
        last.plot(t_ns, step["transistors"] * 1e12, ".", ms=3, label="transistors")
        last.plot(t_ns, step["model"] * 1e12, "-", lw=1, label="model")
        last.axhspan(-1, 1, color="0.9", zorder=0)
        last.set_xlabel("time after the step (ns)")
        last.set_ylabel("step response (ps)")
        last.legend(fontsize=7, loc="lower right")
    if views:
        fig.text(0.01, 0.005, views, fontsize=6)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()
