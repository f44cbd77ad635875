#!/usr/bin/env python3
"""Tuning curves and temperature drift from tuning bench runs.

Reads tuning_table.txt, which benches/tuning.py writes into each corner's run folder (band 0..31 at
vctrl 0.15 and 0.50 V; then the channel bands at 0.15, 0.325 and 0.50 V; then each channel's band and
control voltage with its frequency at T - 5, T and T + 5 C), and writes into OUT_FOLDER:
  tuning.png  frequency against vctrl for every band, one panel a corner (the corners named, default
              tt and the two frequency extremes, ss_hot and ff_cold);
  drift.png   each channel's drift (f(T + 5) - f(T - 5)) / (10 f(T)) in ppm/C at every corner whose
              run folder is there, against the 150 ppm/C budget and 100 ppm/C aim (flaxlock
              architecture, Main loop: Temperature).
Usage: plot_tuning.py TUNING_RUN_FOLDER OUT_FOLDER [CORNER ...]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ALL_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
CHANNELS_GHZ = (4.8, 5.2, 5.6)


def read(path):
    sections, current = [], None
    for line in path.read_text().split("\n"):
        if line.startswith("band"):
            current = []
            sections.append(current)
        elif line.strip():
            current.append([float(word) for word in line.split()])
    return sections


def tuning(folder, out, corners):
    fig, axes = plt.subplots(1, len(corners), figsize=(3.0 * len(corners), 3.6), sharey=True, dpi=100)
    for axis, corner in zip(axes, corners):
        ranges, channels = read(folder / corner / "tuning_table.txt")[:2]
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
        for f_channel in CHANNELS_GHZ:
            axis.axhline(f_channel, color="0.6", lw=0.6, ls="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("ring frequency (GHz)")
    fig.suptitle("flaxlock ring, 32 bands over the usable vctrl (tuning bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "tuning.png")


def drift(folder, out):
    fig, axis = plt.subplots(figsize=(5.4, 3.4), dpi=100)
    shown = []
    for index, corner in enumerate(ALL_CORNERS):
        table = folder / corner / "tuning_table.txt"
        if not table.exists():
            continue
        sections = read(table)
        if len(sections) < 3:
            continue
        tcs = [(f_high - f_low) / 10 / f_mid * 1e6 for _, _, f_low, f_mid, f_high in sections[2]]
        axis.plot(CHANNELS_GHZ[:len(tcs)], tcs, "o-", ms=4, lw=1, color=f"C{index}", label=corner)
        shown.append(corner)
    if not shown:
        raise SystemExit(f"no tuning_table.txt with a drift section under {folder}")
    axis.axhspan(-150, 150, color="0.92", zorder=0)
    for level in (-100, 100):
        axis.axhline(level, color="0.6", lw=0.6, ls="--")
    axis.axhline(0, color="0.3", lw=0.5)
    axis.set_xticks(CHANNELS_GHZ)
    axis.set_xlabel("channel (GHz), its band and vctrl held")
    axis.set_ylabel("ring + ldo + cgm_bias drift (ppm/C)")
    axis.set_title("drift over T +- 5 C (tuning bench); grey: +-150 budget", fontsize=8)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()
    fig.savefig(out / "drift.png")


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    corners = sys.argv[3:] or ["ss_hot", "tt", "ff_cold"]
    out.mkdir(parents=True, exist_ok=True)
    tuning(folder, out, corners)
    drift(folder, out)


if __name__ == "__main__":
    main()
