#!/usr/bin/env python3
"""gen_sns_table: the candidate table of flaxlock_ctrl's SNS decoder (sns_decode), as an SV package.

The decoder (flaxlock architecture, Frequency plan; rule C3 of the logic page) reads the ring's
frequency f from the aliases a(f, fs) = |f - fs*round(f/fs)| at fs = 375, 400, 425 MHz, counted over
two windows across a known-sign assist step (f, then f + delta with delta > 0). Each alias is
piecewise linear in f with slope +1 or -1 between the folds at multiples of fs/2. A candidate is
  - a segment of 1.5-12 GHz between two neighbouring folds of any of the three clocks (window 1):
    in it, for each clock i, f = k_i*fs_i + s_i*a_i with the harmonic k_i and the slope s_i fixed;
  - with one of the segments that f + delta can reach for delta in [DELTA_LO, DELTA_HI] (window 2),
    given by a crossing bit x_i per clock: x_i = 1 when f + delta lies past clock i's next fold
    upwards, so that window 2 reads f + delta = k2_i*fs_i + s2_i*a2_i with
    (k2, s2) = (k, s) if x = 0; (k + 1, -1) if x = 1 and s = +1; (k, +1) if x = 1 and s = -1.
An entry packs, per clock i (375, 400, 425 from bit 0 up), 8 bits: k_i (6 bits), s_i (1 = +1), x_i.
Each table is a function of the entry's index (a case a line; a ROM in synthesis), so that Icarus
13, which takes no unpacked array parameter, elaborates it as Verilator does.
The entries are sorted by the window-1 segment's frequency, so that entries far apart in the table
are far apart in frequency (the decoder's near-neighbour test is a distance in entries, NEAR).
A second table, sns_table_b, is built the same way for the third window's decode (seq: a window
4 assist steps below window 1, taken when the two-window read is refused; failure note 150): its
window 1 is the third window and its window 2 the decode's window 1, reached by a step of
DELTA_LO_B-DELTA_HI_B MHz, its window-1 segments starting DELTA_HI_B below 1.5 GHz.

Run: python3 rtl/gen_sns_table.py > rtl/sns_table_pkg.sv   (or --check to compare with the file)
The package's first lines say that it is generated and how to regenerate it.
"""

import argparse
import sys

FS_MHZ = (375.0, 400.0, 425.0)   # latch clocks: 15, 16, 17 x 25 MHz
F_LO_MHZ = 1500.0                # decoder range (flaxlock architecture, Frequency plan)
F_HI_MHZ = 12000.0
DELTA_LO_MHZ = 5.0               # assist step's reach, widened past the decoder's 9.4-40.6 MHz
DELTA_HI_MHZ = 45.0              # so that no segment it can reach is missing
DELTA_LO_B_MHZ = 40.0            # table B: the third window's step (4 x the assist step, down), its
DELTA_HI_B_MHZ = 130.0           # reach widened past the decoder's 43.75-125 MHz the same way


def folds(f_lo=F_LO_MHZ):
    """All fold points (multiples of fs/2) of the three clocks inside the range, sorted."""
    pts = set()
    for fs in FS_MHZ:
        k = 0
        while k * fs / 2 <= F_HI_MHZ + fs:
            p = k * fs / 2
            if f_lo < p < F_HI_MHZ:
                pts.add(p)
            k += 1
    return sorted(pts)


def segments(f_lo=F_LO_MHZ):
    """Window-1 segments [lo, hi] between neighbouring folds, covering f_lo (1.5 GHz) to 12 GHz."""
    edges = [f_lo] + folds(f_lo) + [F_HI_MHZ]
    return [(edges[i], edges[i + 1]) for i in range(len(edges) - 1) if edges[i + 1] > edges[i]]


def harmonic_and_slope(f_mid, fs):
    """Inside a segment (f_mid its middle), k = round(f/fs) and s = sign(f - k fs)."""
    k = int(round(f_mid / fs))
    s = 1 if f_mid - k * fs > 0 else 0
    return k, s


def candidates(dlo=None, dhi=None):
    """(k, s, x) triples per clock for every reachable (window-1, window-2) segment pair, window 2
    lying dlo-dhi MHz above window 1 (default: the assist step's reach)."""
    dlo = DELTA_LO_MHZ if dlo is None else dlo
    dhi = DELTA_HI_MHZ if dhi is None else dhi
    out = []
    # the read is window 2's frequency less the step when the step is taken down (table B): window 1
    # then starts dhi below the range, so that every frequency of 1.5-12 GHz has its segment
    f_lo = F_LO_MHZ if dhi <= DELTA_HI_MHZ else F_LO_MHZ - dhi
    for lo, hi in segments(f_lo):
        mid = (lo + hi) / 2
        ks = [harmonic_and_slope(mid, fs) for fs in FS_MHZ]
        # window-2 reach: [lo + DELTA_LO, hi + DELTA_HI]; which folds of each clock lie past hi
        reach_lo, reach_hi = lo + dlo, hi + dhi
        # next fold upwards of each clock from this segment
        nxt = []
        for fs, (k, s) in zip(FS_MHZ, ks):
            nxt.append(k * fs + fs / 2 if s == 1 else k * fs)
        # the window-2 segments are the pieces of [reach_lo, reach_hi] cut at those folds
        cuts = sorted(set(p for p in nxt if reach_lo < p < reach_hi))
        pieces = [reach_lo] + cuts + [reach_hi]
        seen = set()
        for i in range(len(pieces) - 1):
            m2 = (pieces[i] + pieces[i + 1]) / 2
            x = tuple(1 if m2 > p else 0 for p in nxt)
            if x in seen:
                continue
            seen.add(x)
            out.append(tuple((ks[c][0], ks[c][1], x[c]) for c in range(3)))
    return out


def pack(entry):
    word = 0
    for c, (k, s, x) in enumerate(entry):
        assert 0 <= k < 64
        word |= ((k & 63) | (s << 6) | (x << 7)) << (8 * c)
    return word


def render():
    cands = candidates()
    cands_b = candidates(DELTA_LO_B_MHZ, DELTA_HI_B_MHZ)
    lines = [
        "// GENERATED FILE: do not edit. Generated by rtl/gen_sns_table.py (flaxlock SNS decoder table).",
        "// Regenerate from the project's root: python3 rtl/gen_sns_table.py > rtl/sns_table_pkg.sv",
        "// Check it is current:                 python3 rtl/gen_sns_table.py --check rtl/sns_table_pkg.sv",
        f"// {len(segments())} window-1 segments between the folds of 375, 400 and 425 MHz over"
        f" {F_LO_MHZ:.0f}-{F_HI_MHZ:.0f} MHz;",
        f"// sns_table: {len(cands)} candidates with the window-2 segments reachable by an assist step of"
        f" {DELTA_LO_MHZ:.0f}-{DELTA_HI_MHZ:.0f} MHz;",
        f"// sns_table_b: {len(cands_b)} candidates with those reachable by a step of"
        f" {DELTA_LO_B_MHZ:.0f}-{DELTA_HI_B_MHZ:.0f} MHz (the third window's, taken down: its window 1",
        f"// is the third window, from {F_LO_MHZ - DELTA_HI_B_MHZ:.0f} MHz, and its window 2 the decode's window 1).",
        "// Entry, per clock c (0: 375, 1: 400, 2: 425 MHz) in bits [8c+7:8c]: x (window 2 past the",
        "// clock's next fold upwards), s (1: alias rises with f), k (harmonic, 6 bits).",
        "// Each table is a function of the entry's index, 0 past its last entry (a ROM in synthesis).",
        "package sns_table_pkg;",
    ]
    for name, nname, tab in (("sns_table", "NCAND", cands), ("sns_table_b", "NCAND_B", cands_b)):
        lines += [f"  localparam int {nname} = {len(tab)};",
                  f"  function automatic logic [23:0] {name}(input logic [31:0] i);",
                  "    case (i)"]
        for i, e in enumerate(tab):
            desc = "  ".join(f"k{c}={k:2d} s{c}={s} x{c}={x}" for c, (k, s, x) in enumerate(e))
            lines.append(f"      32'd{i:<3d}: return 24'h{pack(e):06x};  // {desc}")
        lines += ["      default: return 24'h000000;",
                  "    endcase",
                  "  endfunction"]
    lines += ["endpackage", ""]
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", metavar="FILE", help="exit 1 unless FILE equals the generated text")
    args = ap.parse_args()
    text = render()
    if args.check:
        with open(args.check) as fh:
            same = fh.read() == text
        print("sns table: current" if same else "sns table: STALE, regenerate it")
        sys.exit(0 if same else 1)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
