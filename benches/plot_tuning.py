#!/usr/bin/env python3
"""Tuning curves from tuning bench runs: frequency against vctrl for every band, one panel a corner.

Reads tuning_table.txt, which benches/tuning.py writes into each corner's run folder (band 0..31 at
vctrl 0.15 and 0.50 V, then the channel bands at 0.15, 0.325 and 0.50 V), and writes
docs/plots/tuning.png. Usage: plot_tuning.py TUNING_RUN_FOLDER OUT_FOLDER [CORNER ...]
(default corners: tt and the two frequency extremes, ss_hot and ff_cold).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    sections, current = [], None
    for line in path.read_text().split("\n"):
        if line.startswith("band"):
            current = []
            sections.append(current)
        elif line.strip():
            current.append([float(word) for word in line.split()])
    return sections


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    corners = sys.argv[3:] or ["ss_hot", "tt", "ff_cold"]
    fig, axes = plt.subplots(1, len(corners), figsize=(3.0 * len(corners), 3.6), sharey=True, dpi=100)
    for axis, corner in zip(axes, corners):
        ranges, channels = read(folder / corner / "tuning_table.txt")
        by_band = {}
        for band, volts, f_ghz in ranges:
            by_band.setdefault(int(band), []).append((volts, f_ghz))
        for band, points in sorted(by_band.items()):
            points.sort()
            axis.plot([v for v, _ in points], [f for _, f in points], lw=0.7, color="C0" if band % 2 else "C1")
        centred = {}
        for band, volts, f_ghz, _ in channels:
            centred.setdefault(int(band), []).append((volts, f_ghz))
        for band, points in centred.items():
            points.sort()
            axis.plot([v for v, _ in points], [f for _, f in points], "k.", ms=3)
        for f_channel in (4.8, 5.2, 5.6):
            axis.axhline(f_channel, color="0.6", lw=0.6, ls="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("ring frequency (GHz)")
    fig.suptitle("flaxlock ring, 32 bands over the usable vctrl (tuning bench)", fontsize=9)
    fig.tight_layout()
    out.mkdir(parents=True, exist_ok=True)
    fig.savefig(out / "tuning.png")


if __name__ == "__main__":
    main()
