#!/usr/bin/env python3
"""tuning: the ring's tuning range, band overlap, Kv/f0 and sampler slope on its real supply and load.

Rows: range_low (f_low_ghz), range_high (f_high_ghz), band_overlap (overlap_min_pct); the design
review's R2 (loop-gain spread: Kv/f0 and S over bands and control voltage) and R10 (each bench
prints its simulated time and steps).

Holds the ring on the real ldo, fed by the real cgm_bias, on the corner's {vdd}; the ring drives the
real out_buffer, whose ckp and ckn carry 20 fF each and smp, smn, latp, latn 3 fF each. The unused
bias outputs end in 30 kohm (as the loop bench). Conditions: the corner's process, vdd, temperature,
rfac and cfac; trk at 0; vctrl from an ideal source.

Two transients, each from the operating point (the ldo settles once, at its start):
  1. range: the band code steps through 0..31 and, inside each band, vctrl between 0.150 and
     0.500 V (up in even bands, down in odd ones, so that a band change happens at a fixed vctrl),
     DWELL1 a point. The ring's frequency settles within a period of a step (scratch runs), so
     each point's frequency is the mean rate of the rising zero crossings of outp - outn over its
     last WINDOW.
  2. gain: the three bands that centre the channels 4.8, 5.2 and 5.6 GHz (from transient 1: the
     band whose control voltage for the channel, linear between 0.150 and 0.500 V, lies nearest
     0.325 V), each at vctrl 0.150, 0.325 and 0.500 V, DWELL2 a point: out_buffer's tap amplitude
     loop needs about 2 ns to follow a 5 % frequency step, so S (the mean slope of smp - smn at its
     rising zero crossings over the last WINDOW) is read after it has settled.

Prints, at the corner:
  f_low_ghz          band 0 at vctrl 0.15 V
  f_high_ghz         band 31 at vctrl 0.50 V
  overlap_min_pct    least overlap of adjacent bands over 0.15-0.50 V: (f(b, 0.50) - f(b+1, 0.15)) /
                     (f(b, 0.50) - f(b, 0.15)), in % of band b's span; overlap_min_band is that b
  f_min_all_ghz, f_max_all_ghz
                     the whole range met (it must stay inside the decoder's 1.5-12 GHz)
  band_4g8, band_5g2, band_5g6
                     the band that centres each channel
  kvf0_min_per_v, kvf0_max_per_v, kvf0_spread_pct
                     Kv/f0 over each half of the usable range (0.150-0.325 and 0.325-0.500 V, f0 the
                     mean of the two ends) in those three bands; the spread is (max - min) /
                     (max + min) in %, the +- figure of the flaxlock architecture (Main loop: Kv/f0
                     +-9 %)
  s_min_v_per_ns, s_max_v_per_ns, s_spread_pct
                     the sampler slope S in the same three bands at the three control voltages,
                     with the same spread
  kv_5g6_ghz_per_v, kvf0_5g6_per_v, s_5g6_v_per_ns
                     band_5g6 at 0.325 V (Kv over 0.150-0.500 V)
  sim_time_ns, sim_steps
Any failed simulation, a point with fewer than two crossings, or a channel no band reaches ends the
bench with a message on stderr and exit status 1; no figure is printed then.
"""

import numpy as np

import pll

T_START1 = 5e-9         # ldo and ring settle from the operating point (vreg within 0.5 mV by 1 ns)
T_START2 = 8e-9         # the same, and out_buffer's tap loop from cold (it rings for about 8 ns)
DWELL1 = 0.85e-9        # one point of transient 1
DWELL2 = 2.5e-9         # one point of transient 2
WINDOW = 0.6e-9         # measured part of a point: two periods at the slowest band (3.4 GHz)
STEP = 3e-12            # largest time step: 60 points a cycle at 5.6 GHz, 37 at the fastest band (9 GHz)
EDGE = 20e-12           # band-bit and vctrl transitions
V_RANGE = (0.150, 0.500)
V_POINTS = (0.150, 0.325, 0.500)
CHANNELS = {"4g8": 4.8e9, "5g2": 5.2e9, "5g6": 5.6e9}
BLOCKS = ["cgm_bias", "ldo", "ring", "out_buffer"]


def serpentine(bands, volts):
    """(band, vctrl) points in time order: vctrl up in even positions, down in odd ones."""
    points = []
    for index, band in enumerate(bands):
        points += [(band, one) for one in (volts if index % 2 == 0 else volts[::-1])]
    return points


def pwl(levels, start, dwell):
    """A PWL source text: levels[k] held over point k, EDGE transitions, levels[0] before start."""
    pairs = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        begin = start + index * dwell
        if index and level != levels[index - 1]:
            pairs.append((begin, levels[index - 1]))
            pairs.append((begin + EDGE, level))
    pairs.append((start + len(levels) * dwell, levels[-1]))
    return "PWL(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in pairs) + ")"


def deck_body(setup, points, start, dwell):
    """Bias, ldo, ring and buffer with their loads; band code and vctrl stepped through points."""
    lines = [setup.cells(BLOCKS)]
    lines += [
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "xbias en ib_pump ib_sspd ib_ldo ib_buf ib_mult ib_lat vref vth_lo vth_hi vdd 0 cgm_bias",
        "Rpump ib_pump 0 30k",
        "Rsspd ib_sspd 0 30k",
        "Rbuf ib_buf 0 30k",
        "Rmult ib_mult 0 30k",
        "Rlat ib_lat 0 30k",
        "Rvlo vth_lo 0 10meg",
        "Rvhi vth_hi 0 10meg",
        "xldo en vref ib_ldo vreg vdd 0 ldo",
        "Vtrk trk 0 0",
        "xring en vctrl b4 b3 b2 b1 b0 trk trk trk outp outn vreg 0 ring",
        "xbuf en outp outn ckp ckn smp smn latp latn vdd 0 out_buffer",
        "Cckp ckp 0 20f",
        "Cckn ckn 0 20f",
        "Csmp smp 0 3f",
        "Csmn smn 0 3f",
        "Clatp latp 0 3f",
        "Clatn latn 0 3f",
        "Cw_vref vref 0 {cw}",
        "Cw_vreg vreg 0 {cw}",
        "Cw_outp outp 0 {cw}",
        "Cw_outn outn 0 {cw}",
        "Cw_vctrl vctrl 0 {cw}",
        f"Vc vctrl 0 {pwl([volts for _, volts in points], start, dwell)}",
    ]
    for bit in (4, 3, 2, 1, 0):
        levels = [setup.vdd * ((band >> bit) & 1) for band, _ in points]
        lines.append(f"Vb{bit} b{bit} 0 {pwl(levels, start, dwell)}")
    lines.append(".ic v(outp)=0 v(outn)=0.5")
    return "\n".join(lines) + "\n"


def rising(t, v):
    """Rising zero crossings of v and the slope of v there (per second), by linear interpolation."""
    index = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    dt = t[index + 1] - t[index]
    dv = v[index + 1] - v[index]
    return t[index] - v[index] * dt / dv, dv / dt


def sweep(setup, name, points, start, dwell, stats, with_tap):
    """Run one transient over points; return {point: f (Hz)} and, with_tap, {point: S (V/s)}."""
    stop = start + len(points) * dwell
    vectors = ["v(outp)", "v(outn)"] + (["v(smp)", "v(smn)"] if with_tap else [])
    data, run = pll.run_ngspice(setup, name, deck_body(setup, points, start, dwell), vectors, STEP, stop)
    stats.append(run)
    t = data["time"]
    edges, _ = rising(t, data["v(outp)"] - data["v(outn)"])
    if with_tap:
        taps, slopes = rising(t, data["v(smp)"] - data["v(smn)"])
    freq, tap = {}, {}
    for index, point in enumerate(points):
        end = start + (index + 1) * dwell
        begin = end - WINDOW
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 2:
            raise pll.BenchError(f"{name}: band {point[0]} at {point[1]} V: {len(inside)} ring crossing(s) in its window; the ring is not running")
        freq[point] = (len(inside) - 1) / (inside[-1] - inside[0])
        if with_tap:
            keep = (taps >= begin) & (taps <= end)
            if not np.any(keep):
                raise pll.BenchError(f"{name}: band {point[0]} at {point[1]} V: no rising crossing of smp - smn in its window")
            tap[point] = float(np.mean(slopes[keep]))
    return freq, tap


def centring_band(table, f_target):
    """The band whose control voltage for f_target (linear between the range's ends) lies nearest
    the middle of the usable range."""
    best = None
    middle = (V_RANGE[0] + V_RANGE[1]) / 2
    for band in range(32):
        low, high = table[(band, V_RANGE[0])], table[(band, V_RANGE[1])]
        if not low <= f_target <= high:
            continue
        volts = V_RANGE[0] + (f_target - low) / (high - low) * (V_RANGE[1] - V_RANGE[0])
        if best is None or abs(volts - middle) < abs(best[1] - middle):
            best = (band, volts)
    if best is None:
        raise pll.BenchError(f"no band reaches {f_target / 1e9:g} GHz inside {V_RANGE[0]}-{V_RANGE[1]} V")
    return best[0]


def spread(values):
    low, high = min(values), max(values)
    return low, high, (high - low) / (high + low) * 100


def main():
    setup = pll.Setup(__doc__.split("\n")[0])
    if setup.extra:
        raise pll.BenchError(f"unknown arguments {setup.extra}")
    stats = []
    table, _ = sweep(setup, "range", serpentine(range(32), V_RANGE), T_START1, DWELL1, stats, False)
    f_low = table[(0, V_RANGE[0])]
    f_high = table[(31, V_RANGE[1])]
    overlaps = []
    for band in range(31):
        top = table[(band, V_RANGE[1])]
        overlaps.append((top - table[(band + 1, V_RANGE[0])]) / (top - table[(band, V_RANGE[0])]) * 100)
    worst = int(np.argmin(overlaps))
    bands = {name: centring_band(table, f_target) for name, f_target in CHANNELS.items()}

    freq, tap = sweep(setup, "gain", serpentine(list(bands.values()), V_POINTS), T_START2, DWELL2, stats, True)
    kvf0, s_all = [], []
    for band in bands.values():
        f = [freq[(band, volts)] for volts in V_POINTS]
        for k in range(2):
            kv = (f[k + 1] - f[k]) / (V_POINTS[k + 1] - V_POINTS[k])
            kvf0.append(kv / ((f[k + 1] + f[k]) / 2))
        s_all += [tap[(band, volts)] for volts in V_POINTS]
    k_low, k_high, k_spread = spread(kvf0)
    s_low, s_high, s_spread = spread(s_all)
    b56 = bands["5g6"]
    f56 = [freq[(b56, volts)] for volts in V_POINTS]
    kv56 = (f56[2] - f56[0]) / (V_POINTS[2] - V_POINTS[0])

    (setup.dir / "tuning_table.txt").write_text(
        "band vctrl_v f_ghz\n" + "\n".join(f"{band} {volts:.3f} {value / 1e9:.5f}" for (band, volts), value in table.items())
        + "\nband vctrl_v f_ghz s_v_per_ns\n"
        + "\n".join(f"{band} {volts:.3f} {freq[(band, volts)] / 1e9:.5f} {tap[(band, volts)] * 1e-9:.4f}" for band, volts in freq) + "\n")
    pll.figure("f_low_ghz", f_low / 1e9)
    pll.figure("f_high_ghz", f_high / 1e9)
    pll.figure("overlap_min_pct", overlaps[worst])
    pll.figure("overlap_min_band", worst)
    pll.figure("f_min_all_ghz", min(table.values()) / 1e9)
    pll.figure("f_max_all_ghz", max(table.values()) / 1e9)
    for name, band in bands.items():
        pll.figure(f"band_{name}", band)
    pll.figure("kvf0_min_per_v", k_low)
    pll.figure("kvf0_max_per_v", k_high)
    pll.figure("kvf0_spread_pct", k_spread)
    pll.figure("s_min_v_per_ns", s_low * 1e-9)
    pll.figure("s_max_v_per_ns", s_high * 1e-9)
    pll.figure("s_spread_pct", s_spread)
    pll.figure("kv_5g6_ghz_per_v", kv56 / 1e9)
    pll.figure("kvf0_5g6_per_v", kv56 / f56[1])
    pll.figure("s_5g6_v_per_ns", tap[(b56, V_POINTS[1])] * 1e-9)
    pll.simulation_figures(stats)


if __name__ == "__main__":
    pll.bench_main(main, "tuning")
