#!/usr/bin/env python3
"""Plot of a standby bench run: vctrl, the ldo's vreg and the phase error against time, the standby
shaded and the wake marked, and the phase error over the first WAKE_ZOOM after wake on a scale of
its own.

Reads standby_trace.npz, which benches/standby.py writes into its run folder, and writes a small
PNG. The phase error is taken from the switch's actual opening (design review W1), at each sampling
instant on the reference's timing; the band is +-10 ps; the dotted line is boost's end (120
reference cycles after wake, rtl/seq.sv) when it falls inside the zoom.
Usage: plot_standby.py RUN_FOLDER OUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

WAKE_ZOOM = 150e-9     # the last panel: this long after wake (the relock and its settling)


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    trace = np.load(folder / "standby_trace.npz")
    t_sb_ns, t_wake_ns = float(trace["t_sb"]) * 1e9, float(trace["t_wake"]) * 1e9
    boost_end_ns = float(trace["t_boost_end"]) * 1e9
    samples_ns, errors_ps = trace["samples"] * 1e9, trace["errors"] * 1e12
    fig = plt.figure(figsize=(6.4, 7.6), dpi=100)
    top = fig.add_subplot(4, 1, 1)
    supply = fig.add_subplot(4, 1, 2, sharex=top)
    middle = fig.add_subplot(4, 1, 3, sharex=top)
    bottom = fig.add_subplot(4, 1, 4)
    top.plot(trace["t"] * 1e9, trace["vctrl"] * 1e3, lw=0.6)
    top.set_ylabel("vctrl (mV)")
    supply.plot(trace["t"] * 1e9, trace["vreg"] * 1e3, lw=0.8, color="tab:green")
    supply.set_ylabel("vreg (mV)")
    top.set_title(f"flaxlock standby bench, {trace['corner']}, 5.6 GHz ({folder.name})", fontsize=9)
    middle.plot(samples_ns, errors_ps, ".", ms=2)
    middle.axhspan(-10, 10, color="0.9", zorder=0)
    middle.set_ylabel("phase error (ps)")
    middle.set_xlabel("time (ns)")
    for axis in (top, supply, middle):
        axis.axvspan(t_sb_ns, t_wake_ns, color="tab:blue", alpha=0.12, lw=0)
        axis.axvline(t_wake_ns, color="tab:red", lw=0.8)
    top.text(0.5 * (t_sb_ns + t_wake_ns), top.get_ylim()[1], "standby", ha="center", va="top", fontsize=8)
    middle.text(t_wake_ns, middle.get_ylim()[1], " wake", color="tab:red", va="top", fontsize=8)
    after = (samples_ns > t_wake_ns) & (samples_ns < t_wake_ns + WAKE_ZOOM * 1e9)
    bottom.plot(samples_ns[after] - t_wake_ns, errors_ps[after], ".-", ms=3, lw=0.5)
    bottom.axhspan(-10, 10, color="0.9", zorder=0)
    if boost_end_ns - t_wake_ns < WAKE_ZOOM * 1e9:
        bottom.axvline(boost_end_ns - t_wake_ns, color="0.4", ls=":", lw=0.8)
        bottom.text(boost_end_ns - t_wake_ns, bottom.get_ylim()[1], " boost off", va="top", fontsize=8)
    bottom.set_xlim(0, WAKE_ZOOM * 1e9)
    bottom.set_xlabel("time after wake (ns)")
    bottom.set_ylabel("phase error (ps)")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()
