#!/usr/bin/env python3
"""tuning: the ring's tuning range, band overlap, Kv/f0 and sampler slope on its real supply and load.

Rows: range_low (f_low_ghz), range_high (f_high_ghz), band_overlap (overlap_min_pct); the design
review's R2 (loop-gain spread: Kv/f0 and S over bands and control voltage), W2 (ring + ldo +
cgm_bias drift <= 150 ppm/C on the channel bands: the drift for +-5 C) and R10 (each bench prints
its simulated time and steps).

Holds the ring on the real ldo, fed by the real cgm_bias, on the corner's {vdd}; the ring drives the
real out_buffer, whose ckp and ckn carry 20 fF each and smp, smn, latp, latn 3 fF each. The unused
bias outputs end in 30 kohm (as the loop bench). Conditions: the corner's process, vdd, temperature,
rfac and cfac; vctrl from an ideal source; trk at mid-travel (trk0..trk5 high, trk6..trk11 low, where
acquisition puts it) and trk_fast low: the range rows (f_low_ghz, f_high_ghz, overlap_min_pct) and
every other figure here are taken there.

Five transients, each from the operating point (the ldo settles once, at its start):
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
  3. drift (design review W2): the three channel bands, each at its channel's control voltage,
     DWELL3 a point, in three transients run at T - 5, T and T + 5 C (T the corner's temperature,
     set by the deck's own .temp line): the whole oscillator (ring, ldo, cgm_bias, out_buffer) at the
     new temperature, b, trk and vctrl unchanged. Each frequency is read as in transient 1 over the
     point's last WINDOW3; the three transients are alike but for .temp, so their settling residues
     cancel in the difference.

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
  vc_4g8_v, vc_5g2_v, vc_5g6_v
                     the control voltage that gives each channel in its band: the root of the
                     quadratic through the band's three points of transient 2
  drift_5c_mhz, drift_ppm_per_c
                     the largest |f(T +- 5 C) - f(T)| over the three channels and both signs, and
                     that change in ppm per degree (signed), from transient 3
  tc_4g8_ppm_per_c, tc_5g2_ppm_per_c, tc_5g6_ppm_per_c
                     (f(T + 5) - f(T - 5)) / (10 f(T)) of each channel, in ppm per degree
  vreg_v, vreg_slope_mv_per_c
                     vreg under the ring's load at T (mean over the channel points' windows) and its
                     change per degree from T - 5 to T + 5
  op_retries         transients run again because their initial solution held the trk lines of one
                     pin apart (see OP_OPTIONS); each such run is counted in sim_time_ns and sim_steps
  sim_time_ns, sim_steps
Any failed simulation, a transient whose initial solution holds the lines of one pin apart under
every option set, a point with fewer than two crossings, a channel no band reaches, or a
header without one .temp line ends the bench with a message on stderr and exit status 1; no figure
is printed then.
"""

import copy
import re

import numpy as np

import pll

T_START1 = 5e-9         # ldo and ring settle from the operating point (vreg within 0.5 mV by 1 ns)
T_START2 = 8e-9         # the same, and out_buffer's tap loop from cold (it rings for about 8 ns)
DWELL1 = 0.85e-9        # one point of transient 1
DWELL2 = 2.5e-9         # one point of transient 2
WINDOW = 0.6e-9         # measured part of a point: two periods at the slowest band (3.4 GHz)
# Transient 3's timing: only the difference between temperatures counts, and the three runs settle
# alike, so they are short. Scratch runs: at tt, 2.5/2.0/1.4 ns (start/dwell/window, 3 ps steps)
# gave the same drift as 8/5/4 ns with 1.5 ps steps within 0.09 MHz; at ss_cold and ff_hot these
# values (1.5/1.4/1.0 ns, 4 ps steps) gave the same as 2.0/1.6/1.2 ns with 3 ps within 0.17 MHz
# and 4 ppm/C. They keep the bench near its 3 core-minutes a corner.
T_START3 = 1.5e-9       # transient 3: the ring starts and vreg settles from the operating point
DWELL3 = 1.4e-9         # one point of transient 3: 0.4 ns for the varactor bias after a vctrl step
WINDOW3 = 1.0e-9        # measured part of a point: 4.8 periods at 4.8 GHz
STEP3 = 4e-12           # largest time step of transient 3: 45 points a cycle at 5.6 GHz
DELTA_T = 5.0           # the drift's temperature step (C), either side of the corner's
STEP = 3e-12            # largest time step: 60 points a cycle at 5.6 GHz, 37 at the fastest band (9 GHz)
EDGE = 20e-12           # band-bit and vctrl transitions
V_RANGE = (0.150, 0.500)
V_POINTS = (0.150, 0.325, 0.500)
CHANNELS = {"4g8": 4.8e9, "5g2": 5.2e9, "5g6": 5.6e9}
BLOCKS = ["cgm_bias", "ldo", "ring", "out_buffer"]


# Initial solutions. ngspice's operating point after dynamic gmin stepping once held one trk line
# at 0 V while the five on the same pin sat at 0.475 V (drift at ff_hot, 95 C: the ring ran 0.4 %
# slow and the drift read 1040 ppm/C; docs/failures/322): each transient saves the twelve lines and
# is run again with the next option set when the lines of one pin are apart at t = 0.
TRK_LINES = [f"v(xring.l{index})" for index in range(12)]   # lines 0-5 on trkl, 6-11 on trkh (deck_body)
TRK_SPREAD_V = 1e-3
OP_OPTIONS = ("", "klu", "pivtol=1e-15 pivrel=1e-4", "cshunt=1e-15")
RETRIES = []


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
        "xbias en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd 0 cgm_bias",
        "Rpump ib_pump 0 30k",
        "Rsspd ib_sspd 0 30k",
        "Rbuf ib_buf 0 30k",
        "Rm375 ib_m375 0 30k",
        "Rm425 ib_m425 0 30k",
        "Rvlo vth_lo 0 10meg",
        "Rvhi vth_hi 0 10meg",
        "xldo en vref ib_ldo vreg vdd 0 ldo",
        "Vtrkh trkh 0 {vdd}",
        "Vtrkl trkl 0 0",
        "Vtrkf trk_fast 0 0",
        "xring en vctrl b4 b3 b2 b1 b0 trkl trkl trkl trkl trkl trkl trkh trkh trkh trkh trkh trkh trk_fast outp outn vreg 0 ring",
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


def sweep(setup, name, points, start, dwell, stats, with_tap, window=WINDOW, vreg=None, step=STEP):
    """Run one transient over points; return {point: f (Hz)} and, with_tap, {point: S (V/s)}.
    With a list as vreg, the mean of v(vreg) over each point's window is appended to it."""
    stop = start + len(points) * dwell
    vectors = ["v(outp)", "v(outn)"] + (["v(smp)", "v(smn)"] if with_tap else []) + (["v(vreg)"] if vreg is not None else [])
    data = None
    for options in OP_OPTIONS:
        data, run = pll.run_ngspice(setup, name, deck_body(setup, points, start, dwell), vectors + TRK_LINES, step, stop,
                                    options=options)
        stats.append(run)
        # every line of a group follows one pin: a spread at t = 0 is an initial solution that
        # breaks the lines' own dividers, not the circuit's
        spread = max(np.ptp([data[line][0] for line in group]) for group in (TRK_LINES[:6], TRK_LINES[6:]))
        if spread <= TRK_SPREAD_V:
            break
        RETRIES.append(f"{name}: trk lines {spread * 1e3:.1f} mV apart at t = 0 with options '{options}'")
        print(f"# {RETRIES[-1]}: run again with the next option set")
    else:
        raise pll.BenchError(f"{name}: no option set gave an initial solution with the trk lines of one pin together; see {setup.dir}")
    t = data["time"]
    edges, _ = rising(t, data["v(outp)"] - data["v(outn)"])
    if with_tap:
        taps, slopes = rising(t, data["v(smp)"] - data["v(smn)"])
    freq, tap = {}, {}
    for index, point in enumerate(points):
        end = start + (index + 1) * dwell
        begin = end - window
        if vreg is not None:
            keep = (t >= begin) & (t <= end)
            tk, vk = t[keep], data["v(vreg)"][keep]
            vreg.append(float(np.sum((vk[1:] + vk[:-1]) / 2 * np.diff(tk)) / (tk[-1] - tk[0])))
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


def channel_vctrl(freq, band, f_target):
    """The control voltage at which band gives f_target: the root inside the usable range of the
    quadratic through the band's frequencies at V_POINTS."""
    coeff = np.polyfit(V_POINTS, [freq[(band, volts)] - f_target for volts in V_POINTS], 2)
    roots = [root.real for root in np.roots(coeff) if abs(root.imag) < 1e-9 and V_RANGE[0] <= root.real <= V_RANGE[1]]
    if len(roots) != 1:
        raise pll.BenchError(f"band {band}: {len(roots)} control voltages for {f_target / 1e9:g} GHz inside {V_RANGE[0]}-{V_RANGE[1]} V")
    return roots[0]


def at_temperature(setup, temp):
    """The same setup with the header's .temp line set to temp (C): the whole deck at temp."""
    header, count = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", setup.header)
    if count != 1:
        raise pll.BenchError(f"the corner's header holds {count} .temp lines, not one: the drift's temperature cannot be set")
    other = copy.copy(setup)
    other.header = header
    return other


def drift(setup, points, stats):
    """Transient 3: the channel points at T - DELTA_T, T and T + DELTA_T. Returns {temp: {point: f}}
    and {temp: [vreg at each point]}."""
    freq, vreg = {}, {}
    for temp in (setup.temp - DELTA_T, setup.temp, setup.temp + DELTA_T):
        vreg[temp] = []
        name = f"drift_{temp:g}c".replace("-", "m")
        freq[temp], _ = sweep(at_temperature(setup, temp), name, points, T_START3, DWELL3, stats, False, WINDOW3, vreg[temp], STEP3)
    return freq, vreg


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

    points = [(band, channel_vctrl(freq, band, CHANNELS[name])) for name, band in bands.items()]
    f_temp, v_temp = drift(setup, points, stats)
    t_low, t_mid, t_high = sorted(f_temp)
    changes, tcs = [], {}   # changes: (f change over DELTA_T in Hz, the same per degree relative to f(T))
    for name, point in zip(bands, points):
        f_mid = f_temp[t_mid][point]
        for delta in (f_temp[t_high][point] - f_mid, f_mid - f_temp[t_low][point]):
            changes.append((delta, delta / DELTA_T / f_mid))
        tcs[name] = (f_temp[t_high][point] - f_temp[t_low][point]) / (t_high - t_low) / f_mid
    drift_hz, worst_ppm = max(changes, key=lambda change: abs(change[0]))
    vreg_mid = float(np.mean(v_temp[t_mid]))
    vreg_slope = (np.mean(v_temp[t_high]) - np.mean(v_temp[t_low])) / (t_high - t_low)

    (setup.dir / "tuning_table.txt").write_text(
        "band vctrl_v f_ghz\n" + "\n".join(f"{band} {volts:.3f} {value / 1e9:.5f}" for (band, volts), value in table.items())
        + "\nband vctrl_v f_ghz s_v_per_ns\n"
        + "\n".join(f"{band} {volts:.3f} {freq[(band, volts)] / 1e9:.5f} {tap[(band, volts)] * 1e-9:.4f}" for band, volts in freq)
        + "\nband vctrl_v " + " ".join(f"f_{temp:g}c_ghz" for temp in (t_low, t_mid, t_high)) + "\n"
        + "\n".join(f"{band} {volts:.4f} " + " ".join(f"{f_temp[temp][(band, volts)] / 1e9:.6f}" for temp in (t_low, t_mid, t_high)) for band, volts in points) + "\n")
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
    for name, (band, volts) in zip(bands, points):
        pll.figure(f"vc_{name}_v", volts)
    pll.figure("drift_5c_mhz", abs(drift_hz) / 1e6)
    pll.figure("drift_ppm_per_c", worst_ppm * 1e6)
    for name in bands:
        pll.figure(f"tc_{name}_ppm_per_c", tcs[name] * 1e6)
    pll.figure("vreg_v", vreg_mid)
    pll.figure("vreg_slope_mv_per_c", vreg_slope * 1e3)
    pll.figure("op_retries", len(RETRIES))
    pll.simulation_figures(stats)


if __name__ == "__main__":
    pll.bench_main(main, "tuning")
