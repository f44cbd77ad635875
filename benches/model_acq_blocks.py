#!/usr/bin/env python3
"""model_acq_blocks: the acquisition plant's block runs, which fill the acquisition and standby model's parameters at one corner.

The model bench calls measure(setup, stats, p) at its corner after benches/model_blocks.py's measure()
returned p (the main loop's parameters at the same corner: this module reads p's vc_lo_v, vc_hi_v,
vreg_v and each channel's band and vc_lock_v), and measure() adds the keys below to p.
`python3 benches/model_acq_blocks.py --corner tt [--out DIR]` runs model_blocks.measure and then
these runs, and writes acq_params.json (only the keys added here) to the run folder, with
model_blocks's own params.json beside it, for the log and for work on the model by hand.
`--base PARAMS.json` takes p from a params.json that an earlier model bench run wrote at the same
corner instead of running model_blocks first: for work by hand only (a bench never reads another's
output; under signoff measure() always gets the p of its own run).
Every figure comes from the runs below, made here at the corner on the blocks as the netlist holds
them.

Runs (decks ma_*.sp in the run folder; two ngspice processes side by side, model_blocks.JOBS):
  1. band table: the oscillator as model_blocks holds it (cgm_bias, ldo, ring with trk at mid-travel:
     trk0..trk5 high, trk_fast low; out_buffer with the loop's loads) at every band code and at
     five vctrl levels: 0.15 V, vc_lo, the drift window's middle, vc_hi, 0.50 V. One transient for
     each value of the upper bits b4 b3 (bands 8g .. 8g + 7), from its operating point (first window
     T0 after it), so that no
     b3 or b4 step (whose varactor segments leave a tail of several ns: docs/failures/200) falls
     inside a run. Inside a run vctrl steps through the five levels and, at each level, the band
     code through the group's eight bands (up at one level, down at the next), BAND_SETTLE before
     each window and VC_SETTLE more after each vctrl step (a 140 mV step of vctrl at band 14 left
     -1.8 / -1.1 / -0.4 MHz 0.73 / 0.92 / 1.1 ns after it at tt: scratch run, build/acqb/scratch).
     Each point's frequency is the median of the full periods in its window (failure note 271).
  2. trk lines, the ring stopped (en low, on an ideal vreg at p's vreg_v; cell lines move the
     ring's state by less than 1 % of their 2.2 pF): cell 6 (the first above mid-travel, trk0..trk5
     high) at the N = 14 band and vc_lock. 2a, fast mode: trk_fast high, trk6 up, then down.
     2b, locked: trk_fast low, trk6 up, SLOW_UP later down. The line's waveform is mapped through
     f(line) from run 3 (N = 14): frac(t) = (f(line(t)) - f(start)) / (f(end) - f(start)).
     A ring run of tens of us is out of reach; the stopped ring's cell is the same netlist's.
  3. trk steps: the oscillator at each channel's band and vc_lock with the twelve cells' lines forced
     (1 ohm from ideal sources on xring.l0 .. xring.l11) to 0 V (cell in) or to the line's own level
     with its pin high (run 2's operating point), cells turned on one by one, 0 to 12 cells,
     the first window T0 after the operating point, LINE_SETTLE before each later one.
     Run N = 14 also forces cell 6's line (cells 0..5 on) through LINE_LEVELS: f(line) for run 2.
  4. temperature: the oscillator at 0, 25, 50, 75, 100 C (the header's .temp replaced, as the tuning
     bench's drift transient does), the corner's process, vdd, rfac and cfac, each channel's band
     and vc_lock, trk at mid-travel; one transient a channel and temperature, from its operating
     point, all alike but for .temp, read T0 after it (a residue of vreg's settling that grows with
     temperature would tilt the curve: failure note 274).
  5. standby leakage, DC, vctrl from an ideal source (the current into it, sign turned: positive
     discharges vctrl), 0.15-0.50 V in LEAK_STEP steps, the hold points read between them. Two
     decks, added: they meet only at that source and vdd (one deck of all seven blocks found no
     operating point along its sweeps: failure note 273). 5a: cgm_bias, ldo, ring (en low: STBY,
     rtl/seq.sv; the channel's band, trk at mid-travel) and out_buffer (en low, the loop's loads),
     one sweep a channel; vreg is the ldo's at the stopped ring's draw (it rises towards vdd: failure
     note 272). 5b: cgm_bias, ss_pulser (en low, ref low) driving gm_pump's pump_pulse, gm_pump (en
     low, fll_up = fll_dn = 0, vsp = vsn = 0.30 V, the tap's common mode, from ideal sources: with
     en low the pump's output node rests on its source-mirror diode whatever they are; nsel = 2,
     one sweep for the three channels, see leak_pump) and vc_monitor (vth_lo, vth_hi from
     cgm_bias), clk held low and then high and the two averaged: in standby ref25 clocks it at 25
     MHz, but the clock reaches only the latches, behind the 600 V/V of the two stages, and its
     charge onto vctrl (<= 0.003 aC an edge, blk_vc_monitor) is under 0.2 fA at 25 MHz;
     leak_clk_pa prints the difference between the two levels. Again at 100 C when the corner is
     colder (design review W11 asks the droop at 100 C).
  6. assist, DC: the real cgm_bias and gm_pump in the state rtl/seq.sv sets in MULT, DEC and FLL
     (pump_en low, pump_pulse low), fll_up or fll_dn high, vsp = vsn = 0.30 V, nsel = 0 (the
     assist does not pass the nsel switches), vctrl 0-0.70 V in ASSIST_STEP steps.
  7. vc_monitor's trip points, DC: cgm_bias and vc_monitor, clk low; vctrl swept +-VCMON_SPAN about
     each threshold in VCMON_STEP steps; the trip is where the comparator's second stage (s2l, s2h)
     crosses the latches' reference vr (the latch's own offset counts divided by the stages' 600
     V/V and is left out), the offset that trip less the threshold read in the same sweep. Nominal
     devices: the systematic offset only (the mismatch is blk_vc_monitor's, 16.5 / 19.6 mV 3 sigma).
Runs 2, 5, 6 and 7 go first, then the oscillator runs 1, 3 and 4, longest first.

Prints (pll.figure), at the corner:
  acq_f_band0_015_ghz, acq_f_band31_050_ghz: run 1's band 0 at 0.15 V and band 31 at 0.50 V
  acq_f_min_ghz, acq_f_max_ghz: run 1's whole table
  acq_match_mhz: the largest |f| difference between run 1 and p's channel curves (model_blocks run 2)
      at vc_lo, the window's middle and vc_hi, over the bands both hold
  acq_vcmon_offset_lo_mv, acq_vcmon_offset_hi_mv: run 7
  trk_df_nNN_mhz (mean step of the twelve cells at channel NN), trk_df_min_mhz, trk_df_max_mhz
      (over all cells and channels), trk_vhi_v (a line with its pin high)
  trk_fast_settle_ns: the slower of fast mode's up and down steps to within 1 % of the step
  trk_slow_ramp_us, trk_slow_ramp_dn_us: 10-90 % of the locked up and down steps
  temp_ppm_per_c_nNN: (f(100) - f(0)) / (100 N f_ref); temp_5c_mhz: the largest |f(T + 25) - f(T)| / 5
      over the grid and channels (a 5 C change at the grid's steepest 25 C); temp_f_err_ppm: run 4's
      frequency at the corner's temperature against N f_ref, the largest over the channels (the
      runs' settling residue against model_blocks's 13 ns runs, with which it placed vc_lock)
  leak_hold_pa: the standby leakage at each channel's vc_lock (its band), the one of the
      three with the largest magnitude, signed; leak_hold_hot_pa, the same at 100 C (colder corners);
      leak_max_pa: the largest |i| over 0.15-0.50 V and the channels; leak_clk_pa: the largest
      |i(clk high) - i(clk low)|; leak_vreg_v, vreg in standby (deck 5a, mean over its points)
  assist_up_min_ua (over 0 V to vc_hi: the centring's ramps up), assist_dn_min_ua (over vc_lo to
      min(vdd, 0.70 V): the ramps down from the rail), assist_up_mid_ua, assist_dn_mid_ua (at the
      window's middle), assist_match_pct: (i_dn - i_up) / ((i_up + i_dn) / 2) at the window's middle
  acq_cpu_s: CPU seconds of the ngspice processes of these runs; acq_cpu_dc_s (runs 2, 5, 6, 7) and
      acq_cpu_osc_s (runs 1, 3, 4) its two stages. By hand on the working tree of 2026-12-21
      (build/acqb/ss_cold, build/acqb/ff_cold) 729 and 564 CPU-seconds, 679 and 531 of them the
      oscillator's 290 ns (1.8-2.3 CPU-s a simulated ns), against a budget of 120: failure note 270
Each run records its simulated time and points in stats. A failed run, a point without a full ring
period, a trip or crossing not found, or a line that does not settle raises pll.BenchError.

The interface: keys added to p (SI units; model/acquire.py and model/standby.py read them)
  "bands_acq": {"vc_v": [5 levels], "f_hz": {"0": [5], ..., "31": [5]}}
      ring frequency at each band code and vctrl level (run 1)
  "trk": {"cells": 12, "mid": 6,
          "df_hz": {"12": .., "13": .., "14": ..}        mean step of one cell at band, vc_lock
          "df_min_hz": {...}, "df_max_hz": {...}          the smallest and largest of the twelve steps
          "f_hz": {"12": [13 values], ...}                 frequency with 0..12 cells on (beyond the shared schema)
          "fast_settle_s": float,                          fast mode, slower of up and down, to 1 %
          "slow": {"t_s": [...], "frac": [...]},           locked up step (pin rising), 0 -> 1
          "slow_dn": {"t_s": [...], "frac": [...]},        locked down step (pin falling), 0 -> 1
                                                           (beyond the shared schema)
          "vhi_v": float,                                  a line with its pin high
          "line": {"v": [...], "f_hz": [...]}}             f(line) of cell 6 at N = 14 (run 3)
      t_s from the pin's edge; frac = 0 before it, 1 at the end of the step (f(0 V) to f(vhi); a line
      off rests 0.6 mV above 0 V, so the down ramp ends at 0.997-0.998); the same fraction for every
      channel (f(line) measured at N = 14; the cells are alike, the step differs by the ring's 1/C only).
  "temp": {"t_c": [0, 25, 50, 75, 100], "f_hz": {"12": [5], "13": [5], "14": [5]}}
      at each channel's band and vc_lock, trk at mid-travel (run 4)
  "leak": {"vc_v": [...], "i_a": [...], "temp_c": corner's, "vreg_v": vreg in standby,
           "i_hot_a": [...], "hot_temp_c": 100.0           (only when the corner is below 100 C)
           "channels": {"12": {"i_a": [...], "vc_lock_v": .., "i_lock_a": .., ("i_hot_a", "i_lock_hot_a")}, ...}}
      current drawn out of vctrl in standby (positive discharges it); i_a is, at each vc_v, the
      channel's value of largest magnitude (signed); each channel's own curve under "channels"
  "assist": {"vc_v": [...], "i_up_a": [...], "i_dn_a": [...]}   magnitudes (run 6)
  "vcmon": {"vth_lo_v", "vth_hi_v", "offset_lo_v", "offset_hi_v"}   (run 7; offset = trip - threshold)
"""

import argparse
import json
import resource

import numpy as np

import model_blocks as mb
import pll
from tuning import at_temperature

F_REF = mb.F_REF
CHANNELS = mb.CHANNELS
CELLS = 12                # trk cells (ring.sp: K = 12)
MID = 6                   # cells high at mid-travel (trk0..trk5)
LEVEL_ENDS = (0.15, 0.50)  # the usable range's ends, run 1
T0 = 6e-9                 # runs 1, 3, 4: settling from the operating point before the first window: vreg settles
                          # with about 2 ns (ss_hot: +1030 to +1660 ppm 1 ns in, +170 at 5 ns; failure note 274)
BAND_SETTLE = 0.2e-9      # run 1: after a b0-b2 step (the period 0.1 ns after it 2-8 MHz off at tt; failure note 271)
VC_SETTLE = 0.9e-9        # run 1: added after a vctrl step (the varactor gates' bias relaxes in about 0.37 ns: -1.1 MHz
                          # 0.92 ns after a 140 mV step at band 14, tt)
WINDOW = 0.44e-9          # runs 1, 3, 4: measured part of a point: 1.5 periods at 3.4 GHz, so at least one
                          # rising-to-rising or falling-to-falling period of outp - outn lies inside it
LINE_SETTLE = 0.2e-9      # run 3: after a forced line step (within 0.5 MHz of its end 0.15 ns after it at tt)
LINE_LEVELS = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.375, 0.40, 0.425, 0.45, 0.475, 0.50)
                          # run 3: cell 6's line at N = 14 (0 V is the six-cell state); linear to about 0.35 V,
                          # flat above 0.40 V (ring.sp, trk)
TEMPS = (0.0, 25.0, 50.0, 75.0, 100.0)
HOT_C = 100.0
FAST_ON = 0.2e-6          # run 2a: trk6 rises (trk_fast high from 0.1 us)
FAST_OFF = 1.0e-6         # run 2a: trk6 falls
FAST_STOP = 1.6e-6
FAST_STEP = 2e-9          # run 2a's largest step (the line falls within ns in fast mode)
SLOW_ON = 1e-6            # run 2b: trk6 rises (trk_fast low)
SLOW_UP = 70e-6           # run 2b: up step held this long: 3.8 tau at ss (18.4 us), past the knee by 1-2 tau
SLOW_DN = 170e-6          # run 2b: down step: 9 tau at ss; its last tenth is an exponential towards 0 V
SLOW_STEP = 50e-9         # run 2b's largest step: tau / 160 at ff (8.2 us)
TABLE_STEP = 0.5e-6       # "slow" tables: one point each 0.5 us
SETTLE_FRAC = 0.01        # trk fast settling: within 1 % of the step
LEAK_STEP = 0.0125        # run 5: vctrl points (the hold points are read between them, linearly)
LEAK_RANGE = (0.15, 0.50)
ASSIST_STEP = 0.025       # run 6: vctrl points
ASSIST_RANGE = (0.0, 0.70)
V_TAP_CM = 0.30           # runs 5, 6: vsp = vsn (the smp tap's common mode, 268-339 mV: blk_out_buffer)
VCMON_SPAN = 0.025        # run 7: sweep about each threshold
VCMON_STEP = 0.0001
DC_OPTIONS = ".options rshunt=1e14 gmin=1e-13\n"   # as model_blocks's gm run: pA currents at vctrl


# ---------------------------------------------------------------- helpers

def cpu_s():
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def zero_crossings(t, v):
    """Rising and falling zero crossings of v (linear between samples)."""
    return pll.crossings(t, v, 0.0, True), pll.crossings(t, v, 0.0, False)


def window_frequency(edges, begin, end, what):
    """1 / the median of the full periods inside [begin, end], rising to rising and falling to falling:
    the median, as a band or line step kicks the ring's phase and its first periods read several MHz
    off for about 0.3 ns (failure note 271)."""
    periods = []
    for one in edges:
        inside = one[(one >= begin) & (one <= end)]
        periods += list(np.diff(inside))
    if not periods:
        raise pll.BenchError(f"{what}: no full ring period in its window; the ring is not running")
    return 1.0 / float(np.median(periods))


def nsel_of(n):
    code = n - 12
    return (code >> 1) & 1, code & 1


def line_forcing(levels, ends):
    """1 ohm from an ideal source onto each cell's line; levels[k] = twelve line voltages until ends[k]."""
    text = ""
    for cell in range(CELLS):
        text += f"Vlf{cell} lf{cell} 0 {mb.stepped([level[cell] for level in levels], ends)}\n"
        text += f"Rlf{cell} lf{cell} xring.l{cell} 1\n"
    return text


def ramp_table(t, frac, t_edge, length):
    """frac against time from t_edge, on a TABLE_STEP grid over length."""
    grid = np.arange(0.0, length + TABLE_STEP / 2, TABLE_STEP)
    values = np.interp(t_edge + grid, t, frac)
    values[0] = 0.0
    return grid, values


def first_within(t, frac, t_edge, band):
    """Time after t_edge from which frac stays within band of 1."""
    keep = t >= t_edge
    tk, fk = t[keep], frac[keep]
    outside = np.nonzero(np.abs(fk - 1.0) > band)[0]
    if not len(outside) or outside[-1] == len(tk) - 1:
        raise pll.BenchError(f"trk line: the step is not within {band * 100:g} % at the run's end")
    k = outside[-1]
    a, b = abs(fk[k] - 1.0) - band, abs(fk[k + 1] - 1.0) - band
    return float(tk[k] + (tk[k + 1] - tk[k]) * a / (a - b) - t_edge)


def level_time(t, frac, t_edge, level):
    """First time after t_edge at which frac reaches level."""
    keep = t >= t_edge
    times = pll.crossings(t[keep], frac[keep], level, True)
    if not len(times):
        raise pll.BenchError(f"trk line: the ramp does not reach {level * 100:g} % of its step")
    return float(times[0] - t_edge)


# ---------------------------------------------------------------- run 1: band table

def band_group(setup, group, levels, stats):
    """Bands 8 group .. 8 group + 7 at every level: {code: [f at each level]}."""
    codes = list(range(8 * group, 8 * group + 8))
    points, ends, t = [], [], T0
    for index, volts in enumerate(levels):
        order = codes if index % 2 == 0 else codes[::-1]
        for k, code in enumerate(order):
            t += BAND_SETTLE + WINDOW + (VC_SETTLE if k == 0 and index > 0 else 0.0)
            points.append((code, index))
            ends.append(t)
    data = mb.run_tran(setup, f"ma_bands_g{group}", mb.oscillator(setup, [c for c, _ in points], [levels[k] for _, k in points], ends),
                       ["v(outp)", "v(outn)"], mb.STEP, ends[-1], stats)
    edges = zero_crossings(data["time"], data["v(outp)"] - data["v(outn)"])
    table = {code: [0.0] * len(levels) for code in codes}
    for (code, k), end in zip(points, ends):
        table[code][k] = window_frequency(edges, end - WINDOW, end, f"band table, band {code} at {levels[k]:.3f} V")
    return table


# ---------------------------------------------------------------- run 2: trk lines, ring stopped

def stopped_ring(setup, p, trk6, trk_fast):
    """The ring alone, en low, on an ideal vreg: N = 14's band and vc_lock, trk0..trk5 high, trk6 and
    trk_fast as PWL texts, trk7..trk11 low."""
    ch = p["channels"]["14"]
    b4, b3, b2, b1, b0 = mb.bits(ch["band"])
    return setup.cells(["ring"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 0
Vreg vreg 0 {p["vreg_v"]:.6f}
Vc vctrl 0 {ch["vc_lock_v"]:.6f}
Vb4 b4 0 {{{b4}*vdd}}
Vb3 b3 0 {{{b3}*vdd}}
Vb2 b2 0 {{{b2}*vdd}}
Vb1 b1 0 {{{b1}*vdd}}
Vb0 b0 0 {{{b0}*vdd}}
Vtrkh trkh 0 {{vdd}}
Vtrkl trkl 0 0
Vt6 trk6 0 {trk6}
Vtf trk_fast 0 {trk_fast}
xring en vctrl b4 b3 b2 b1 b0 trkl trkl trkl trkl trkl trk6 trkh trkh trkh trkh trkh trkh trk_fast outp outn vreg 0 ring
Cw_outp outp 0 {{cw}}
Cw_outn outn 0 {{cw}}
"""


def trk_line_run(setup, p, mode, stats):
    """Run 2a (mode "fast") or 2b ("slow"): cell 6's line against time, and cell 0's (pin high)."""
    vdd = setup.vdd
    if mode == "fast":
        body = stopped_ring(setup, p, mb.pwl([(0, 0), (FAST_ON, 0), (FAST_ON + mb.EDGE, vdd), (FAST_OFF, vdd), (FAST_OFF + mb.EDGE, 0)]),
                            mb.pwl([(0, 0), (0.1e-6, 0), (0.1e-6 + mb.EDGE, vdd)]))
        return mb.run_tran(setup, "ma_trk_fast", body, ["v(xring.l6)", "v(xring.l0)"], FAST_STEP, FAST_STOP, stats)
    body = stopped_ring(setup, p, mb.pwl([(0, 0), (SLOW_ON, 0), (SLOW_ON + mb.EDGE, vdd), (SLOW_ON + SLOW_UP, vdd),
                                          (SLOW_ON + SLOW_UP + mb.EDGE, 0)]), "0")
    return mb.run_tran(setup, "ma_trk_slow", body, ["v(xring.l6)", "v(xring.l0)"], SLOW_STEP, SLOW_ON + SLOW_UP + SLOW_DN, stats)


# ---------------------------------------------------------------- run 3: trk steps (and f(line) at N = 14)

def trk_steps(setup, p, n, vhi, stats):
    """f with 0..12 cells on at channel n's band and vc_lock; for N = 14 also f(line of cell 6)."""
    ch = p["channels"][str(n)]
    states = [[vhi if cell < k else 0.0 for cell in range(CELLS)] for k in range(CELLS + 1)]
    sweep = []
    if n == max(CHANNELS):
        sweep = [[vhi if cell < MID else (level if cell == MID else 0.0) for cell in range(CELLS)] for level in LINE_LEVELS]
        states = states[:MID + 1] + sweep + states[MID + 1:]
    ends = list(T0 + (LINE_SETTLE + WINDOW) * np.arange(1, len(states) + 1))
    body = mb.oscillator(setup, [ch["band"]] * len(states), [ch["vc_lock_v"]] * len(states), ends) + line_forcing(states, ends)
    data = mb.run_tran(setup, f"ma_trk_n{n}", body, ["v(outp)", "v(outn)"], mb.STEP, ends[-1], stats)
    edges = zero_crossings(data["time"], data["v(outp)"] - data["v(outn)"])
    freq = [window_frequency(edges, end - WINDOW, end, f"trk N={n}, state {k}") for k, end in enumerate(ends)]
    if sweep:
        line_f = [freq[MID]] + freq[MID + 1:MID + 1 + len(sweep)]
        freq = freq[:MID + 1] + freq[MID + 1 + len(sweep):]
        return freq, {"v": [0.0] + list(LINE_LEVELS), "f_hz": line_f}
    return freq, None


# ---------------------------------------------------------------- run 4: temperature

def temp_point(setup, p, n, temp, stats):
    ch = p["channels"][str(n)]
    hot = at_temperature(setup, temp)
    end = T0 + WINDOW
    data = mb.run_tran(hot, f"ma_temp_n{n}_{temp:g}c", mb.oscillator(hot, [ch["band"]], [ch["vc_lock_v"]], [end]),
                       ["v(outp)", "v(outn)"], mb.STEP, end, stats)
    edges = zero_crossings(data["time"], data["v(outp)"] - data["v(outn)"])
    return window_frequency(edges, end - WINDOW, end, f"temperature N={n} at {temp:g} C")


# ---------------------------------------------------------------- run 5: standby leakage

def leak_ring(setup, p, stats, tag=""):
    """Run 5's first deck: cgm_bias, ldo, ring (en low) and out_buffer (en low, the loop's loads);
    vctrl swept at each channel's band. {n: (grid, current out of vctrl, vreg)}."""
    body = setup.cells(["cgm_bias", "ldo", "ring", "out_buffer"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Voff off 0 0
{mb.BIAS}Rpump ib_pump 0 30k
Rsspd ib_sspd 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
xldo en vref ib_ldo vreg vdd 0 ldo
Vtrkh trkh 0 {{vdd}}
Vb4 b4 0 dc 0
Vb3 b3 0 dc 0
Vb2 b2 0 dc 0
Vb1 b1 0 dc 0
Vb0 b0 0 dc 0
xring off vctrl b4 b3 b2 b1 b0 off off off off off off trkh trkh trkh trkh trkh trkh off outp outn vreg 0 ring
xbuf off outp outn ckp ckn smp smn latp latn vdd 0 out_buffer
Cckp ckp 0 20f
Cckn ckn 0 20f
Csmp smp 0 3f
Csmn smn 0 3f
Clatp latp 0 3f
Clatn latn 0 3f
Vc vctrl 0 dc {LEAK_RANGE[0]}
Cw_vref vref 0 {{cw}}
Cw_vreg vreg 0 {{cw}}
Cw_vctrl vctrl 0 {{cw}}
""" + DC_OPTIONS
    control, outputs = [], []
    for n in CHANNELS:
        band = p["channels"][str(n)]["band"]
        control += [f"alter vb{bit} dc = {setup.vdd * value:.6g}" for bit, value in zip((4, 3, 2, 1, 0), mb.bits(band))]
        control += [f"dc vc {LEAK_RANGE[0]} {LEAK_RANGE[1] + LEAK_STEP / 10:.6g} {LEAK_STEP}", f"wrdata ma_leak_ring{tag}_n{n}.dat i(vc) v(vreg)"]
        outputs.append(f"ma_leak_ring{tag}_n{n}.dat")
    found = mb.run_analyses(setup, f"ma_leak_ring{tag}", body, control, outputs, stats)
    return {n: (table["v-sweep"], -table["i(vc)"], table["v(vreg)"]) for n, table in zip(CHANNELS, found)}


def leak_pump(setup, stats, tag=""):
    """Run 5's second deck: cgm_bias, ss_pulser (en low) into gm_pump's pump_pulse, gm_pump (en low,
    no assist, nsel = 2) and vc_monitor; vctrl swept (inner) with clk low and high (outer). nsel moves
    this current by 0.2 pA or less (tt, the three nsel: build/acqb/scratch/nsel_tt, working tree of
    2026-12-21), so one sweep stands for the three channels. Returns (grid, current out of vctrl with
    clk low, with clk high)."""
    body = setup.cells(["cgm_bias", "ss_pulser", "gm_pump", "vc_monitor"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Voff off 0 0
{mb.BIAS}Rldo ib_ldo 0 30k
Rbuf ib_buf 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
xpul off off off ib_sspd smp_pulse pump_pulse lat400 vdd 0 ss_pulser
Clat lat400 0 3f
Csmpp smp_pulse 0 1f
Vs1 nsel1 0 {{vdd}}
Vs0 nsel0 0 0
Vcm vsp 0 {V_TAP_CM}
Rcm vsp vsn 1
xpump off nsel1 nsel0 ib_pump vsp vsn pump_pulse off off vctrl vdd 0 gm_pump
Vclk clk 0 dc 0
xmon clk vctrl vth_lo vth_hi vc_lo vc_hi vdd 0 vc_monitor
Vc vctrl 0 dc {LEAK_RANGE[0]}
Cw_vctrl vctrl 0 {{cw}}
Cw_vlo vth_lo 0 {{cw}}
Cw_vhi vth_hi 0 {{cw}}
""" + DC_OPTIONS
    name = f"ma_leak_pump{tag}"
    control = [f"dc vc {LEAK_RANGE[0]} {LEAK_RANGE[1] + LEAK_STEP / 10:.6g} {LEAK_STEP} vclk 0 {setup.vdd:.6g} {setup.vdd:.6g}",
               f"wrdata {name}.dat i(vc)"]
    table = mb.run_analyses(setup, name, body, control, [f"{name}.dat"], stats)[0]
    count = int(round((LEAK_RANGE[1] - LEAK_RANGE[0]) / LEAK_STEP)) + 1
    if len(table["i(vc)"]) != 2 * count:
        raise pll.BenchError(f"leak run (pump, monitor): {len(table['i(vc)'])} points, {2 * count} expected")
    return table["v-sweep"][:count], -table["i(vc)"][:count], -table["i(vc)"][count:]


def leak_sum(p, ring, pump):
    """Run 5's two decks added (they meet only at the ideal vctrl source and vdd):
    {n: {"vc_v", "i_a" (clk low and high averaged), "i_lock_a", "clk_a", "vreg_v"}}."""
    result = {}
    for n in CHANNELS:
        grid, i_ring, vreg = ring[n]
        grid_pump, i_low, i_high = pump
        if len(grid) != len(grid_pump) or np.max(np.abs(grid - grid_pump)) > 1e-9:
            raise pll.BenchError(f"leak run N={n}: the two decks' vctrl grids differ")
        total = i_ring + (i_low + i_high) / 2
        result[n] = {"vc_v": grid, "i_a": total, "i_lock_a": float(np.interp(p["channels"][str(n)]["vc_lock_v"], grid, total)),
                     "clk_a": float(np.max(np.abs(i_high - i_low))), "vreg_v": float(np.mean(vreg))}
    return result


# ---------------------------------------------------------------- run 6: assist

def assist_run(setup, stats):
    body = setup.cells(["cgm_bias", "gm_pump"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{mb.BIAS}Rsspd ib_sspd 0 30k
Rldo ib_ldo 0 30k
Rbuf ib_buf 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
Vpen pen 0 0
Vpp pp 0 0
Vcm vsp 0 {V_TAP_CM}
Rcm vsp vsn 1
Vs1 nsel1 0 0
Vs0 nsel0 0 0
Vfu fu 0 dc 0
Vfd fd 0 dc 0
Vc vctrl 0 dc 0.325
xpump pen nsel1 nsel0 ib_pump vsp vsn pp fu fd vctrl vdd 0 gm_pump
Cw_vctrl vctrl 0 {{cw}}
""" + DC_OPTIONS
    sweep = f"dc vc {ASSIST_RANGE[0]} {ASSIST_RANGE[1] + ASSIST_STEP / 10:.6g} {ASSIST_STEP}"
    control = [f"alter vfu dc = {setup.vdd:.6g}", sweep, "wrdata ma_assist_up.dat i(vc)",
               "alter vfu dc = 0", f"alter vfd dc = {setup.vdd:.6g}", sweep, "wrdata ma_assist_dn.dat i(vc)"]
    up, down = mb.run_analyses(setup, "ma_assist", body, control, ["ma_assist_up.dat", "ma_assist_dn.dat"], stats)
    return up["v-sweep"], up["i(vc)"], -down["i(vc)"]


# ---------------------------------------------------------------- run 7: vc_monitor's trip points

def vcmon_run(setup, p, stats):
    body = setup.cells(["cgm_bias", "vc_monitor"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{mb.BIAS}Rpump ib_pump 0 30k
Rsspd ib_sspd 0 30k
Rldo ib_ldo 0 30k
Rbuf ib_buf 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
Vclk clk 0 0
Vc vctrl 0 dc 0.325
xmon clk vctrl vth_lo vth_hi vc_lo vc_hi vdd 0 vc_monitor
Cw_vctrl vctrl 0 {{cw}}
Cw_vlo vth_lo 0 {{cw}}
Cw_vhi vth_hi 0 {{cw}}
""" + DC_OPTIONS
    control, outputs = [], []
    for name, centre in (("lo", p["vc_lo_v"]), ("hi", p["vc_hi_v"])):
        control += [f"dc vc {centre - VCMON_SPAN:.6f} {centre + VCMON_SPAN:.6f} {VCMON_STEP}",
                    f"wrdata ma_vcmon_{name}.dat v(xmon.s2l) v(xmon.s2h) v(xmon.vr) v(vth_lo) v(vth_hi)"]
        outputs.append(f"ma_vcmon_{name}.dat")
    low, high = mb.run_analyses(setup, "ma_vcmon", body, control, outputs, stats)
    result = {}
    for name, table, node, threshold in (("lo", low, "v(xmon.s2l)", "v(vth_lo)"), ("hi", high, "v(xmon.s2h)", "v(vth_hi)")):
        grid = table["v-sweep"]
        diff = table[node] - table["v(xmon.vr)"]
        trips = pll.crossings(grid, diff, 0.0, rising=False) if diff[0] > 0 else pll.crossings(grid, diff, 0.0, rising=True)
        if len(trips) != 1:
            raise pll.BenchError(f"vc_monitor run: {len(trips)} trips of the {name} comparator within +-{VCMON_SPAN * 1e3:g} mV")
        vth = float(np.interp(trips[0], grid, table[threshold]))
        result[f"vth_{name}_v"] = vth
        result[f"offset_{name}_v"] = float(trips[0] - vth)
    return result


# ---------------------------------------------------------------- measure()

def measure(setup, stats, p):
    """The acquisition plant's runs at setup's corner; adds the module docstring's keys to p and returns it."""
    cpu = {}
    start = cpu_s()
    vc_lo, vc_hi = p["vc_lo_v"], p["vc_hi_v"]
    middle = (vc_lo + vc_hi) / 2
    levels = [LEVEL_ENDS[0], vc_lo, middle, vc_hi, LEVEL_ENDS[1]]
    hot = setup.temp < HOT_C

    # runs 2, 5, 6, 7
    jobs = {"slow": lambda: trk_line_run(setup, p, "slow", stats), "fast": lambda: trk_line_run(setup, p, "fast", stats),
            "leak_ring": lambda: leak_ring(setup, p, stats), "leak_pump": lambda: leak_pump(setup, stats),
            "assist": lambda: assist_run(setup, stats), "vcmon": lambda: vcmon_run(setup, p, stats)}
    if hot:
        jobs["leak_ring_hot"] = lambda: leak_ring(at_temperature(setup, HOT_C), p, stats, "_hot")
        jobs["leak_pump_hot"] = lambda: leak_pump(at_temperature(setup, HOT_C), stats, "_hot")
    first = mb.in_parallel(jobs)
    cpu["dc"] = cpu_s() - start
    vhi = float(first["slow"]["v(xring.l0)"][0])
    if not 0.3 < vhi < setup.vdd:
        raise pll.BenchError(f"trk line: a cell line with its pin high sits at {vhi:.3f} V")

    # runs 1, 3, 4 (longest first)
    mark = cpu_s()
    jobs = {("bands", g): (lambda g=g: band_group(setup, g, levels, stats)) for g in range(4)}
    jobs.update({("trk", n): (lambda n=n: trk_steps(setup, p, n, vhi, stats)) for n in sorted(CHANNELS, reverse=True)})
    jobs.update({("temp", n, temp): (lambda n=n, temp=temp: temp_point(setup, p, n, temp, stats)) for temp in TEMPS for n in CHANNELS})
    second = mb.in_parallel(jobs)
    cpu["osc"] = cpu_s() - mark

    # ---- run 1
    table = {}
    for g in range(4):
        table.update(second[("bands", g)])
    p["bands_acq"] = {"vc_v": [float(v) for v in levels], "f_hz": {str(code): [float(f) for f in table[code]] for code in sorted(table)}}
    match = 0.0
    for n in CHANNELS:
        ch = p["channels"][str(n)]
        for code, curve in ch["f_hz"].items():
            for k, index in ((1, 0), (2, len(ch["vc_v"]) // 2), (3, len(ch["vc_v"]) - 1)):
                if abs(ch["vc_v"][index] - levels[k]) > 1e-6:
                    raise pll.BenchError(f"p's channel {n} grid does not hold level {levels[k]:.4f} V at its point {index}")
                match = max(match, abs(table[int(code)][k] - curve[index]))

    # ---- run 2 and 3
    steps = {n: second[("trk", n)][0] for n in CHANNELS}
    line = second[("trk", max(CHANNELS))][1]
    line_v, line_f = np.array(line["v"]), np.array(line["f_hz"])
    if np.any(np.diff(line_v) <= 0):
        raise pll.BenchError("trk line levels out of order")

    # f(line) rises with the line and is flat past the knee (ring.sp, trk): read through its running
    # maximum, and a line above vhi (fast mode lifts it to 0.5-0.6 V) as vhi, so that the reads' scatter
    # on the flat part (about 0.3 MHz, 1 % of a step) is not taken for an unsettled cell (failure note 271)
    line_rise = np.maximum.accumulate(line_f)

    def fraction(v_line, rising):
        f = np.interp(np.minimum(v_line, vhi), line_v, line_rise)
        f0 = np.interp(0.0, line_v, line_rise)
        f1 = np.interp(vhi, line_v, line_rise)
        return (f - f0) / (f1 - f0) if rising else (f1 - f) / (f1 - f0)

    fast, slow = first["fast"], first["slow"]
    t_fast, t_slow = fast["time"], slow["time"]
    frac_fast_up = fraction(fast["v(xring.l6)"], True)
    frac_fast_dn = fraction(fast["v(xring.l6)"], False)
    off_edge = SLOW_ON + SLOW_UP
    settle_up = first_within(t_fast[t_fast < FAST_OFF], frac_fast_up[t_fast < FAST_OFF], FAST_ON, SETTLE_FRAC)
    settle_dn = first_within(t_fast, frac_fast_dn, FAST_OFF, SETTLE_FRAC)
    up_part = t_slow < off_edge
    frac_up = fraction(slow["v(xring.l6)"], True)
    frac_dn = fraction(slow["v(xring.l6)"], False)
    if frac_up[up_part][-1] < 1 - SETTLE_FRAC or frac_dn[-1] < 1 - SETTLE_FRAC:
        raise pll.BenchError(f"trk line: the locked steps reach {frac_up[up_part][-1]:.3f} (up) and {frac_dn[-1]:.3f} (down) of their steps")
    ramp_up = level_time(t_slow[up_part], frac_up[up_part], SLOW_ON, 0.9) - level_time(t_slow[up_part], frac_up[up_part], SLOW_ON, 0.1)
    ramp_dn = level_time(t_slow, frac_dn, off_edge, 0.9) - level_time(t_slow, frac_dn, off_edge, 0.1)
    grid_up, table_up = ramp_table(t_slow[up_part], frac_up[up_part], SLOW_ON, SLOW_UP - TABLE_STEP)
    grid_dn, table_dn = ramp_table(t_slow, frac_dn, off_edge, SLOW_DN - TABLE_STEP)
    dfs = {n: np.diff(steps[n]) for n in CHANNELS}
    p["trk"] = {"cells": CELLS, "mid": MID,
                "df_hz": {str(n): float(np.mean(dfs[n])) for n in CHANNELS},
                "df_min_hz": {str(n): float(np.min(dfs[n])) for n in CHANNELS},
                "df_max_hz": {str(n): float(np.max(dfs[n])) for n in CHANNELS},
                "f_hz": {str(n): [float(f) for f in steps[n]] for n in CHANNELS},
                "fast_settle_s": max(settle_up, settle_dn),
                "slow": {"t_s": [float(x) for x in grid_up], "frac": [float(x) for x in table_up]},
                "slow_dn": {"t_s": [float(x) for x in grid_dn], "frac": [float(x) for x in table_dn]},
                "vhi_v": vhi, "line": {"v": [float(v) for v in line_v], "f_hz": [float(f) for f in line_f]}}

    # ---- run 4
    f_temp = {n: [second[("temp", n, temp)] for temp in TEMPS] for n in CHANNELS}
    p["temp"] = {"t_c": list(TEMPS), "f_hz": {str(n): [float(f) for f in f_temp[n]] for n in CHANNELS}}

    # ---- run 5
    leak = leak_sum(p, first["leak_ring"], first["leak_pump"])
    grid = leak[CHANNELS[0]]["vc_v"]
    stack = np.array([leak[n]["i_a"] for n in CHANNELS])
    worst = stack[np.argmax(np.abs(stack), axis=0), np.arange(stack.shape[1])]
    p["leak"] = {"vc_v": [float(v) for v in grid], "i_a": [float(i) for i in worst], "temp_c": float(setup.temp),
                 "vreg_v": float(np.mean([leak[n]["vreg_v"] for n in CHANNELS])), "channels": {}}
    for n in CHANNELS:
        p["leak"]["channels"][str(n)] = {"i_a": [float(i) for i in leak[n]["i_a"]], "vc_lock_v": float(p["channels"][str(n)]["vc_lock_v"]),
                                         "i_lock_a": leak[n]["i_lock_a"]}
    if hot:
        leak_hot = leak_sum(p, first["leak_ring_hot"], first["leak_pump_hot"])
        stack_hot = np.array([leak_hot[n]["i_a"] for n in CHANNELS])
        worst_hot = stack_hot[np.argmax(np.abs(stack_hot), axis=0), np.arange(stack_hot.shape[1])]
        p["leak"]["i_hot_a"] = [float(i) for i in worst_hot]
        p["leak"]["hot_temp_c"] = HOT_C
        for n in CHANNELS:
            p["leak"]["channels"][str(n)]["i_hot_a"] = [float(i) for i in leak_hot[n]["i_a"]]
            p["leak"]["channels"][str(n)]["i_lock_hot_a"] = leak_hot[n]["i_lock_a"]

    # ---- run 6
    vc_assist, i_up, i_dn = first["assist"]
    p["assist"] = {"vc_v": [float(v) for v in vc_assist], "i_up_a": [float(i) for i in i_up], "i_dn_a": [float(i) for i in i_dn]}
    up_range = vc_assist <= vc_hi + 1e-9
    dn_range = (vc_assist >= vc_lo - 1e-9) & (vc_assist <= min(setup.vdd, ASSIST_RANGE[1]) + 1e-9)
    # the ranges' ends are rarely grid points: the currents there, by interpolation, count too
    up_min = min(float(np.min(i_up[up_range])), float(np.interp(vc_hi, vc_assist, i_up)))
    dn_min = min(float(np.min(i_dn[dn_range])), float(np.interp(vc_lo, vc_assist, i_dn)),
                 float(np.interp(min(setup.vdd, ASSIST_RANGE[1]), vc_assist, i_dn)))
    up_mid, dn_mid = float(np.interp(middle, vc_assist, i_up)), float(np.interp(middle, vc_assist, i_dn))

    # ---- run 7
    p["vcmon"] = first["vcmon"]
    cpu["all"] = cpu_s() - start

    # ---- figures
    pll.figure("acq_f_band0_015_ghz", table[0][0] / 1e9)
    pll.figure("acq_f_band31_050_ghz", table[31][-1] / 1e9)
    pll.figure("acq_f_min_ghz", min(min(f) for f in table.values()) / 1e9)
    pll.figure("acq_f_max_ghz", max(max(f) for f in table.values()) / 1e9)
    pll.figure("acq_match_mhz", match / 1e6)
    pll.figure("acq_vcmon_offset_lo_mv", p["vcmon"]["offset_lo_v"] * 1e3)
    pll.figure("acq_vcmon_offset_hi_mv", p["vcmon"]["offset_hi_v"] * 1e3)
    for n in CHANNELS:
        pll.figure(f"trk_df_n{n}_mhz", p["trk"]["df_hz"][str(n)] / 1e6)
    pll.figure("trk_df_min_mhz", min(p["trk"]["df_min_hz"].values()) / 1e6)
    pll.figure("trk_df_max_mhz", max(p["trk"]["df_max_hz"].values()) / 1e6)
    pll.figure("trk_vhi_v", vhi)
    pll.figure("trk_fast_settle_ns", p["trk"]["fast_settle_s"] * 1e9)
    pll.figure("trk_slow_ramp_us", ramp_up * 1e6)
    pll.figure("trk_slow_ramp_dn_us", ramp_dn * 1e6)
    corner_index = TEMPS.index(min(TEMPS, key=lambda temp: abs(temp - setup.temp)))
    changes, errors = [], []
    for n in CHANNELS:
        f = np.array(f_temp[n])
        pll.figure(f"temp_ppm_per_c_n{n}", (f[-1] - f[0]) / (TEMPS[-1] - TEMPS[0]) / (n * F_REF) * 1e6)
        changes += list(np.abs(np.diff(f)) / np.diff(TEMPS) * 5.0)
        errors.append((f[corner_index] / (n * F_REF) - 1) * 1e6)
    pll.figure("temp_5c_mhz", max(changes) / 1e6)
    pll.figure("temp_f_err_ppm", max(errors, key=abs))
    hold = [leak[n]["i_lock_a"] for n in CHANNELS]
    pll.figure("leak_hold_pa", max(hold, key=abs) * 1e12)
    if hot:
        hold_hot = [leak_hot[n]["i_lock_a"] for n in CHANNELS]
        pll.figure("leak_hold_hot_pa", max(hold_hot, key=abs) * 1e12)
    pll.figure("leak_max_pa", float(np.max(np.abs(stack))) * 1e12)
    pll.figure("leak_clk_pa", max(leak[n]["clk_a"] for n in CHANNELS) * 1e12)
    pll.figure("leak_vreg_v", p["leak"]["vreg_v"])
    pll.figure("assist_up_min_ua", up_min * 1e6)
    pll.figure("assist_dn_min_ua", dn_min * 1e6)
    pll.figure("assist_up_mid_ua", up_mid * 1e6)
    pll.figure("assist_dn_mid_ua", dn_mid * 1e6)
    pll.figure("assist_match_pct", (dn_mid - up_mid) / ((up_mid + dn_mid) / 2) * 100)
    pll.figure("acq_cpu_dc_s", cpu["dc"])
    pll.figure("acq_cpu_osc_s", cpu["osc"])
    pll.figure("acq_cpu_s", cpu["all"])
    return p


ADDED = ("bands_acq", "trk", "temp", "leak", "assist", "vcmon")


def main():
    setup = pll.Setup(__doc__.split("\n")[0])
    parser = argparse.ArgumentParser()
    parser.add_argument("--base", default="", help="params.json of an earlier model bench run at this corner (by hand only)")
    args, rest = parser.parse_known_args(setup.extra)
    if rest:
        raise pll.BenchError(f"unknown arguments {rest}")
    stats = []
    if args.base:
        if setup.signoff:
            raise pll.BenchError("--base is for work by hand; signoff runs model_blocks at its corner")
        p = json.loads(open(args.base).read())
        if p.get("corner") != setup.corner:
            raise pll.BenchError(f"{args.base} holds corner {p.get('corner')}, not {setup.corner}")
    else:
        p = mb.measure(setup, stats)
        (setup.dir / "params.json").write_text(json.dumps(p, indent=1) + "\n")
    p = measure(setup, stats, p)
    (setup.dir / "acq_params.json").write_text(json.dumps({key: p[key] for key in ADDED}, indent=1) + "\n")
    pll.simulation_figures(stats)


if __name__ == "__main__":
    pll.bench_main(main, "model_acq_blocks")
