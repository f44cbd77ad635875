#!/usr/bin/env python3
"""Plot of a loop bench run: phase error at each sampling instant and vctrl, against time.

Reads loop_trace.npz, which benches/loop.py writes into its run folder, and writes a small PNG.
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
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=100)
    top.plot(trace["samples"] * 1e9, trace["errors"] * 1e12, ".", ms=2)
    top.axhspan(-10, 10, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"flaxlock loop bench, {folder.name}, 5.6 GHz" if folder.name else "flaxlock loop bench", fontsize=9)
    bottom.plot(trace["t"] * 1e9, trace["vctrl"], lw=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    if views:
        fig.text(0.01, 0.005, views, fontsize=6)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()
