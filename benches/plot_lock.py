#!/usr/bin/env python3
"""Plot of a loop bench run: phase error at each sampling instant, vctrl and q400's margin, against time.

Reads loop_trace.npz, which benches/loop.py writes into its run folder, and writes a small PNG. The
phase error is taken from the switch's actual opening (design review W1); the dashed line marks the
+10 ps reference step, and the margin is q400's sampling point to the nearest latch-tap edge over
the latch run's cycles (W8).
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
    has_step = "step_time" in trace.files
    rows = 3 if has_step else 2
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, 5.6 if has_step else 4.4), sharex=True, dpi=100)
    top, middle = axes[0], axes[1]
    top.plot(trace["samples"] * 1e9, trace["errors"] * 1e12, ".", ms=2)
    top.axhspan(-10, 10, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"flaxlock loop bench, {folder.name}, 5.6 GHz" if folder.name else "flaxlock loop bench", fontsize=9)
    middle.plot(trace["t"] * 1e9, trace["vctrl"], lw=0.8)
    middle.set_ylabel("vctrl (V)")
    if has_step:
        for axis in axes:
            axis.axvline(float(trace["step_time"]) * 1e9, color="0.5", ls="--", lw=0.8)
        bottom = axes[2]
        bottom.plot(trace["lats"] * 1e9, trace["margins"] * 1e12, ".", ms=2)
        bottom.axhline(30, color="0.5", lw=0.8)
        bottom.set_ylabel("q400 margin (ps)")
    axes[-1].set_xlabel("time (ns)")
    if views:
        fig.text(0.01, 0.005, views, fontsize=6)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()
