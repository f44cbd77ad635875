#!/usr/bin/env python3
"""Phase noise by source at 5.6 GHz for one corner, from the model's rows (model/main_loop.py).

Reads the parameter dict of one corner (params.json, which benches/model.py writes into its run
folder) and draws the output phase noise L(f) of each source through its transfer, at the gain of
the jitter row's worst point (the gain set's point with the most jitter): the ring and the ldo
high-passed (|1 - H|^2), the detector and the reference path low-passed (|H|^2), the buffer direct,
and their sum; the free-running ring as a thin line; the 1-200 MHz band of the jitter row shaded.
The title names the corner, the figures and the file the dict came from.
Run: build/venv/bin/python model/plot_phase_noise.py RUN/params.json [--out docs/plots/phase_noise_CORNER.png]
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import main_loop  # noqa: E402

COLOURS = {"ring": "tab:red", "ldo": "tab:orange", "detector": "tab:blue", "ref_path": "tab:cyan",
           "buffer": "tab:green", "total": "black"}
LABELS = {"ring": "ring x |1-H|^2", "ldo": "ldo via Kvdd x |1-H|^2", "detector": "detector x |H|^2",
          "ref_path": "reference path x |H|^2", "buffer": "out_buffer (direct)", "total": "total"}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params", help="params.json of a model bench run")
    parser.add_argument("--out", help="PNG to write (default docs/plots/phase_noise_<corner>.png)")
    args = parser.parse_args()
    p = json.loads(Path(args.params).read_text())
    figs, detail = main_loop.rows(p, detail=True)
    f_hz, pn = detail["phase_noise"]
    out = Path(args.out or f"docs/plots/phase_noise_{p['corner']}.png")

    fig, ax = plt.subplots(figsize=(7.0, 4.4), dpi=110)
    for name in ("ring", "ldo", "detector", "ref_path", "buffer", "total"):
        rms = figs["jitter_ps"] if name == "total" else figs[f"jitter_{name}_ps"]
        ax.semilogx(f_hz, pn[name], color=COLOURS[name], lw=2.0 if name == "total" else 1.3,
                    label=f"{LABELS[name]}: {rms:.2f} ps")
    f0 = main_loop.JITTER_N * p["f_ref_hz"]
    nz = p["noise"]
    free = np.interp(np.log(f_hz), np.log(nz["f_hz"]), np.log(nz["ring_phase_rad2_per_hz"]))
    ax.semilogx(f_hz, 10 * np.log10(np.exp(free) / 2), color="tab:red", lw=0.7, ls="--", label="ring, free-running")
    ax.axvspan(*main_loop.JITTER_BAND_HZ, color="0.93", zorder=0)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel(f"L(f) at {f0 / 1e9:.1f} GHz (dBc/Hz)")
    ax.set_title(f"flaxlock phase noise by source, {p['corner']}: {figs['jitter_ps']:.2f} ps rms 1-200 MHz "
                 f"(limit 4.5)\n{detail['jitter']}; from {args.params}", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
