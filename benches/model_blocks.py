#!/usr/bin/env python3
"""model_blocks: the model bench's block runs, which fill the main loop model's parameters at one corner.

benches/model.py calls measure(setup, stats) at its corner (under signoff through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, by hand through pll.Setup's --corner) and hands the dict it returns to model/.
`python3 benches/model_blocks.py --corner tt [--out DIR]` runs it alone and writes params.json to the
run folder, for the log only: no bench reads another's output, nothing is cached. Every figure comes
from the runs below, made here at the corner on the blocks as the netlist holds them; none is taken
from a block deck or another bench.

Runs (decks mb_*.sp in the run folder; two ngspice processes side by side, JOBS):
  1. band search: cgm_bias, ldo, ring (trk at mid-travel: trk0..trk5 high, trk_fast low) and
     out_buffer with its loop loads (ckp, ckn 20 fF; smp, smn, latp, latn 3 fF), vctrl from an
     ideal source at the drift window's middle (vc_monitor's thresholds, cgm_bias's vth_lo and
     vth_hi, read by the source and in the run), the band code stepped through 0..31, one
     transient. The channel's band is the one whose frequency there lies nearest N * f_ref.
  2. f(vctrl) over the drift window, VC_POINTS vctrl points from vth_lo to vth_hi (vctrl up), same
     circuit, one transient a band, each from its operating point: the channel's band, with the tap
     slope S at each point after BAND_T0 (out_buffer's tap reference settles in about 12 ns from the
     operating point, 15 at ss_cold), and its neighbours band - 1 and band + 1, frequency only. Each
     band is a run of its own because a band step inside a run leaves a tail of several ns (16 to
     15 at tt: +0.7 % 0.5-1 ns after the step, +0.09 % after 2 ns). The band whose frequency at the
     window's middle lies nearest N * f_ref is checked on these runs; if a neighbour is nearer, it
     becomes the band and the missing runs are made. vc_lock is where band's f(vctrl) crosses
     N * f_ref (linear between points).
  3. Kvdd, one transient a channel: the ring and out_buffer on an ideal vreg (the sweep's mean
     vreg, then -10 mV, then +10 mV) at band and vc_lock; Kvdd = df / dvreg over the 20 mV, and the
     ring's current from vreg at each level (its mean and slope make the ldo's load in run 5). In
     N = 14's run two more out_buffer copies, each on its own supply (vdd + 10 mV, vdd - 10 mV),
     take ideal copies of the ring's outputs: the ckp edge delay change per volt of vdd, settled.
  4. ss_pulser, one transient, 0.25 ps steps: copies at vdd, vdd + 10 mV, vdd - 10 mV and with boost
     high, each on its own supply, ib from the real cgm_bias, ref 0 to vdd with 20 ps edges;
     smp_pulse loaded by a real ss_sampler (0.65 fF on its hold nodes), pump_pulse 0.5 fF, lat400
     3 fF (the loop's loads). tau_p, tau_p in boost, and the supply sensitivity of the sampling
     instant (smp_pulse's vdd/2 fall) and of lat400's rise, in the first reference cycle.
  5. PSR, AC 1-200 MHz (40 points a decade): the ldo with the real cgm_bias on the same vdd (vref and
     ib from it), AC on vdd, loaded by the ring's measured current (N = 14's band at vc_lock) and
     its slope against vreg.
  6. the sampler's characteristic, one transient, 0.5 ps steps: the real ss_pulser at vdd drives an
     ideal copy of smp_pulse into SAMPLER_COPIES ss_sampler copies a channel (0.65 fF and the
     local wire on each hold node, as gm_pump's input), each fed by the tap that run 2 measured
     at band next to vc_lock (smp and smn over one period, as a Fourier series of HARMONICS terms,
     time-scaled to exactly N * f_ref, so that every reference cycle samples the same phase),
     each copy shifted by a fraction of the period. Held value = mean of vsp - vsn over the
     second cycle's pump_pulse; dt = the tap's rising zero crossing less smp_pulse's vdd/2 fall
     (the project's time error e, docs/loop.md). The characteristic is periodic in dt with the
     ring's period, and is written over +-90 ps.
  7. gm_pump, DC: the real cgm_bias on vdd, pump_pulse held high, fll_up = fll_dn = 0, vctrl held at
     the channel's vc_lock, vsp and vsn about the sampler's held common mode (run 6, dt nearest 0)
     at +-10 mV; Gm = d i(vctrl) / d(vsn - vsp) at the channel's nsel.
  8. loop_filter, AC at 1 Hz and 100 GHz: R1 = 1/Re Y at 100 GHz, C2 = Im Y/omega there, C1 =
     Im Y/omega at 1 Hz less C2 (the netlist's filter at the corner's rfac, cfac).
  9. runs 4 and 7 again with every resistor of R1's kind at rfac = 0.8 and 1.2 (or 1.0, whichever
     two the corner's own rfac leaves; R_APART), by a .param line after the header, the capacitors
     and transistors at the corner's: tau_p and Gm with R apart from C (docs/failures/221 asks for
     them in place of a scaling).
Runs 1, 4, 8 and 9's pulsers go side by side, then run 2's bands, then runs 3 and 6, then 5, 7 and
9's pumps. By hand at the
five corners (working tree of 2026-12-21, drift window 0.22-0.43 V at tt) the whole took 158-200
CPU-seconds a corner, 230-272 ns simulated (the model bench's budget is 10 CPU-minutes a corner,
this part's 5). The gain product's
table goes to mb_gain_table.txt in the run folder, for the log.

Prints (pll.figure), at the corner:
  rfac, cfac, r1_ohm, c1_pf, c2_pf; vc_lo_v, vc_hi_v, vreg_v
  band_nNN, vc_lock_nNN_v (N = 12, 13, 14), f_band_min_ghz and f_band_max_ghz
      (run 1's bands at the window's middle)
  kvf0_min_per_v, kvf0_max_per_v, kvf0_spread_pct: Kv/f0 of each vctrl step inside the drift window at
      the channel bands ((f(k+1) - f(k)) / dv over their mean); spread = (max - min) / (max + min)
  s_min_v_per_ns, s_max_v_per_ns, s_spread_pct: S at the channel bands' points
  kvdd_nNN_ghz_per_v and kvdd_ghz_per_v (the largest); f_ideal_nNN_ppm, the ideal-vreg run's
      frequency at the sweep's vreg against N * f_ref (the two runs agree to this much)
  ivreg_ma, givreg_ms: the ring's current from vreg at N = 14 and its slope against vreg
  tau_p_ps, tau_p_boost_ps, t_sample_ps (ref's vdd/2 rise to smp_pulse's vdd/2 fall), lat400_ps
      (smp_pulse's fall to lat400's rise), pulser_ps_per_mv, lat400_ps_per_mv (per mV of the
      pulser's supply), buffer_ps_per_mv (ckp edge, per mV of out_buffer's supply, settled),
      ck_delay_ps (outp's vreg/2 rise to ckp's vdd/2 rise)
  psr_db_at_1mhz ... psr_db_at_200mhz: 20 log10 |vreg / vdd| (negative: rejection); vreg_psr_v
  gm_nNN_us (signed, see the schema), gm_i0_nNN_na (the current into vctrl at vsp = vsn)
  sampler_s_nNN_v_per_ns (-dv/d(dt) at v = 0: the held slope), sampler_zero_nNN_ps (dt at which v = 0:
      the sampler's static offset against smp_pulse's fall), sampler_cm_nNN_v (held common mode),
      sampler_peak_nNN_mv (largest |v|), tap_fit_nNN_mv (the Fourier series' largest error)
  gain_nNN_kK: Gm R1 S tau_p Kv/f0 at the channel's band, vctrl step K (0 .. VC_POINTS - 2), S the
      mean of the step's two points; gain_product_min, gain_product_max, gain_product_spread_pct
      (the architecture's W7 print: one spread over channels and steps at this corner) and
      fc_min_mhz, fc_max_mhz (f_ref times the product over 2 pi: the approximate crossover)
  tau_p_rXX_ps, gm_nNN_rXX_us: tau_p and Gm at rfac = XX / 10 (run 9; the corner's own rfac is runs
      4 and 7)
  mblk_cpu_s: CPU seconds of the ngspice processes of these runs
Each run records its simulated time and time points in stats (pll.simulation_figures sums them;
AC and DC runs add their points and no time). A failed run, a missing crossing, a channel that no
band reaches inside the drift window, or a header without rfac and cfac raises pll.BenchError.

The interface: the parameter dict p (one plain dict a corner, SI units; model/ reads it)
  "corner": str, "vdd_v": float, "temp_c": float, "rfac": float, "cfac": float, "f_ref_hz": 400e6
  "r1_ohm", "c1_f", "c2_f"   loop_filter's R1, C1, C2 at the corner (nominal x rfac / cfac; run 8);
                             the model sweeps R and C +-20 % apart
  "vc_lo_v", "vc_hi_v"       the drift window's edges (vc_monitor's thresholds: cgm_bias's vth_lo, vth_hi)
  "tau_p_s", "tau_p_boost_s" pump_pulse width, normal and boost (ss_pulser)
  "lat400_s"                 lat400's rise after smp_pulse's vdd/2 fall (ss_pulser; the q400 latch's clock)
  "pulser_s_per_v"           the sampling instant's (smp_pulse fall) delay change per volt of vdd
  "buffer_s_per_v"           out_buffer's ckp edge delay change per volt of vdd
  "psr": {"f_hz": [...], "mag": [...], "phase_deg": [...]}
                             vreg / vdd from vdd, ldo with the real cgm_bias on the same supply, ring
                             load, 1-200 MHz (at least 20 points a decade 1-100 MHz)
  "vreg_v"                   vreg at the corner
  "channels": {"12": ch, "13": ch, "14": ch}   (string keys N; f0 = N * f_ref)
  ch = {
    "band": int              the band whose middle is nearest the channel (as tuning picks it)
    "vc_v": [...]            vctrl grid over the drift window, vc_lo .. vc_hi, >= 7 points
    "f_hz": {"<band-1>": [...], "<band>": [...], "<band+1>": [...]}   ring frequency at each vc_v
                             (neighbour bands only where they exist: 0..31)
    "vc_lock_v"              vctrl at which band gives N * f_ref exactly
    "s_v_per_s": [...]       sampler slope S (d(smp - smn)/dt at the rising crossing) at each vc_v, band
    "gm_s"                   gm_pump's Gm at this channel's nsel (signed: the current into vctrl per
                             volt of (vsn - vsp), as the loop uses it; a negative value means the pump
                             pushes the wrong way)
    "kvdd_hz_per_v"          ring frequency per volt of vreg at band, vc_lock_v
    "sampler": {"dt_s": [...], "v": [...]}   held differential value vs time error, +-90 ps (edge model)
  }
  added here, beyond the shared schema (run 9; model/ may read it in place of scaling Gm and tau_p):
  "r_apart": {"rfac": [0.8, 1.0, 1.2], "tau_p_s": [...], "tau_p_boost_s": [...],
              "gm_s": {"12": [...], "13": [...], "14": [...]}}   at each rfac, the rest at the corner's
  (benches/model_noise.py adds "noise" and "isf"; they are not this module's.)
In "sampler", dt is the project's time error e = t(rising zero crossing of smp - smn) - t(smp_pulse's
vdd/2 fall), and v the held vsp - vsn, so v is about -S * (dt - dt0) near its zero dt0 (docs/loop.md:
v_s = -S e); it is periodic in dt with the ring's period.
"""

import concurrent.futures
import json
import re
import resource
import subprocess

import numpy as np

import pll

F_REF = 400e6
T_REF = 1 / F_REF
CHANNELS = (12, 13, 14)
JOBS = 2                  # ngspice processes side by side (the runs of a stage are independent)
BANDS = 32
STEP = 3.5e-12            # oscillator runs' largest time step: 51 points a 5.6 GHz cycle
EDGE = 20e-12             # band-bit, vctrl and vreg transitions
VC_POINTS = 9             # vctrl points over the drift window (26 mV apart at tt on 0.22-0.43 V)
SEARCH_T0 = 1.5e-9        # run 1: ldo and ring settle from the operating point (vreg within 0.5 mV by 1 ns)
SEARCH_DWELL = 0.65e-9    # run 1: one band, when b0-b2 change (9 to 8, 10 to 8 at tt: settled within 0.1 ns)
SEARCH_SETTLE = 3.5e-9    # added where b3 or b4 change: their varactor segments leave a tail (at tt, 7 to 8:
                          # +0.37 % 0.5-1 ns after the step; 16 to 15: +0.7 % 0.5-1 ns, +0.09 % 2-2.5 ns, about
                          # 1 ns time constant). 0.7 ns without it picked band 8 for 4.8 GHz at tt, where 9 is nearer
SEARCH_WINDOW = 0.55e-9   # measured part: two periods at the slowest band (3.7 GHz, ss)
NEIGH_T0 = 1.5e-9         # run 2: settling before the first neighbour point
NEIGH_DWELL = 1.0e-9      # run 2: a neighbour point (frequency only; the varactor bias settles in 0.4 ns)
NEIGH_WINDOW = 0.55e-9    # measured part: two periods at the slowest band
BAND_T0 = 13e-9           # run 2: settling before band's first point (out_buffer's tap reference: 12 ns
                          # from the operating point, 15 at ss_cold)
BAND_DWELL = 2e-9         # run 2: band's points (the tap follows a 1-2 % frequency step within about 2 ns)
BAND_WINDOW = 1e-9        # measured part of band's points (S is the mean over its rising crossings)
DVREG = 0.010             # run 3: vreg steps
KVDD_T0 = 9e-9            # run 3: first level (vreg at the sweep's mean) ends here; out_buffer's self-bias
                          # (0.5 Mohm, 90 MHz) settles. 2.5 ns left the ring 170-260 ppm off at ss
KVDD_DWELL = 1.5e-9       # run 3: the -10 mV and +10 mV levels
KVDD_WINDOW = 1.0e-9
DVDD = 0.010              # runs 3 and 4: supply steps of the sensitivity copies
PULSER_STEP = 0.25e-12    # run 4's largest step (the block deck's)
REF_DELAY = 100e-12       # runs 4 and 6: first reference edge
PULSER_CYCLE = 0          # run 4 reads the first reference cycle, from the operating point (the pulser's state
                          # after a long low phase of ref): read in cycles 0, 1 and 2 at tt and ss_cold it gave
                          # tau_p, tau_p in boost and the sensitivities alike within 0.003 ps (build/mblk,
                          # working tree of 2026-12-21)
SAMPLER_CYCLE = 1         # run 6 reads the second: each hold node then starts from its own last sample, as in
                          # lock. The first cycle, from initial values, read the zero 0.02-0.06 ps and the held
                          # slope 0.3-0.4 % off it at tt (up to 1.8 mV near the peaks)
PULSER_STOP = REF_DELAY + 0.7e-9   # run 4: the boosted pump_pulse ends about 0.5 ns after ref's edge
SAMPLER_COPIES = 24       # run 6: copies a channel, a period apart / 24 (7.4-8.7 ps)
HARMONICS = 24            # run 6: Fourier terms of the replayed tap
TEMPLATE_POINTS = 64      # run 6: the tap's period resampled at this many points
SAMPLER_STEP = 0.5e-12    # run 6's largest step
SAMPLER_SPAN = 90e-12     # the characteristic is written over +-90 ps
SLOPE_SPAN = 15e-12       # run 6: the held slope is fitted over +-15 ps of the zero (linear to about +-40 ps;
                          # three points or more at 8.7 ps spacing)
HOLD_EARLY = -6e-12       # run 6: the switch opens about 6 ps before smp_pulse's vdd/2 fall (W1; 4-9 ps over the
                          # corners): the hold nodes start at the tap's value there
C_HOLD_LOAD = "0.65f"     # gm_pump's input capacitance on each hold node (blk_gm_pump, cin_ff)
DV_GM = 0.010             # run 7: vsn - vsp steps
R_APART = (0.8, 1.0, 1.2)  # runs 4 and 7 again with every resistor of R1's kind at these rfac (R apart from C)
PSR_POINTS = 40           # run 5: points a decade
PSR_F = (1e6, 200e6)
PSR_PRINT = (1e6, 2e6, 5e6, 10e6, 20e6, 30e6, 50e6, 100e6, 200e6)


# ---------------------------------------------------------------- running ngspice

def run_tran(setup, name, body, vectors, step, stop, stats):
    """One transient through pll.run_ngspice (its checks), recorded in stats."""
    data, run = pll.run_ngspice(setup, name, body, vectors, step, stop)
    stats.append(run)
    return data


def run_analyses(setup, name, body, control, outputs, stats):
    """A deck whose .control section (lines, with wrdata into the files named in outputs) runs
    AC, DC or operating-point analyses; returns one {column: array} per output file."""
    deck = setup.dir / f"{name}.sp"
    log = setup.dir / f"{name}.log"
    for out in outputs:
        (setup.dir / out).unlink(missing_ok=True)
    text = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"] + control + [".endc"])
    deck.write_text(f"* {name} at {setup.corner}\n{setup.header}{body}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.dir, env=setup.env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    failure = pll.ngspice_failure(done, done.stdout)
    if failure:
        raise pll.BenchError(f"ngspice failed in {deck}: {failure}")
    found = []
    for out in outputs:
        path = setup.dir / out
        if not path.exists():
            raise pll.BenchError(f"ngspice wrote no {out} for {deck}; see {log}")
        names = path.read_text().split("\n", 1)[0].split()
        table = np.atleast_2d(np.loadtxt(path, skiprows=1))
        if table.shape[1] != len(names):
            raise pll.BenchError(f"{path}: {table.shape[1]} columns under {len(names)} names")
        found.append({key: table[:, index] for index, key in enumerate(names)})
        stats.append({"points": int(table.shape[0]), "sim_ns": 0.0})
    return found


def in_parallel(jobs):
    """Run the zero-argument callables of jobs (a dict) on JOBS threads; return their results."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


# ---------------------------------------------------------------- circuit pieces

def corner_param(setup, name):
    """rfac or cfac: signoff's SIGNOFF_RFAC / SIGNOFF_CFAC, or by hand the header's .param line (the
    last one, as ngspice takes it)."""
    if setup.signoff:
        value = setup.env.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            raise pll.BenchError(f"signoff set no SIGNOFF_{name.upper()}")
        return float(value)
    found = re.findall(rf"(?im)^\s*\.param\b[^\n]*?\b{name}\s*=\s*\{{?\s*([-+0-9.eE]+)", setup.header)
    if not found:
        raise pll.BenchError(f"the corner's header holds no value of {name}")
    return float(found[-1])


def pwl(pairs):
    return "PWL(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in pairs) + ")"


def stepped(levels, ends):
    """PWL text: levels[k] held until ends[k], EDGE transitions after each end."""
    pairs = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            pairs += [(ends[index - 1], levels[index - 1]), (ends[index - 1] + EDGE, levels[index])]
    pairs.append((ends[-1], levels[-1]))
    return pwl(pairs)


BIAS = "xbias en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd 0 cgm_bias\n"
TRK = "trkl trkl trkl trkl trkl trkl trkh trkh trkh trkh trkh trkh trk_fast"   # trk11..trk0: mid-travel


def bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def band_sources(setup, codes, ends):
    """The band code's five pins, each a PWL over the points (codes[k] until ends[k])."""
    return "".join(f"Vb{bit} b{bit} 0 {stepped([setup.vdd * ((code >> bit) & 1) for code in codes], ends)}\n"
                   for bit in (4, 3, 2, 1, 0))


def oscillator(setup, codes, volts, ends):
    """cgm_bias, ldo, ring and out_buffer as tuning and loop hold them (trk at mid-travel, out_buffer
    loaded as in the loop); band code and vctrl stepped through the points. volts None: vctrl held at
    the drift window's middle, (vth_lo + vth_hi) / 2, by an ideal source that reads them."""
    control = (f"Vc vctrl 0 {stepped(list(volts), ends)}" if volts is not None
               else "Bc vctrl 0 v=(v(vth_lo)+v(vth_hi))/2")
    return (setup.cells(["cgm_bias", "ldo", "ring", "out_buffer"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{BIAS}Rpump ib_pump 0 30k
Rsspd ib_sspd 0 30k
Rbuf ib_buf 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
xldo en vref ib_ldo vreg vdd 0 ldo
Vtrkh trkh 0 {{vdd}}
Vtrkl trkl 0 0
Vtrkf trk_fast 0 0
xring en vctrl b4 b3 b2 b1 b0 {TRK} outp outn vreg 0 ring
xbuf en outp outn ckp ckn smp smn latp latn vdd 0 out_buffer
Cckp ckp 0 20f
Cckn ckn 0 20f
Csmp smp 0 3f
Csmn smn 0 3f
Clatp latp 0 3f
Clatn latn 0 3f
Cw_vref vref 0 {{cw}}
Cw_vreg vreg 0 {{cw}}
Cw_outp outp 0 {{cw}}
Cw_outn outn 0 {{cw}}
Cw_vctrl vctrl 0 {{cw}}
Cw_vlo vth_lo 0 {{cw}}
Cw_vhi vth_hi 0 {{cw}}
{control}
""" + band_sources(setup, codes, ends) + ".ic v(outp)=0 v(outn)=0.5\n")


def rising(t, v):
    """Rising zero crossings of v and its slope there (between the bracketing samples)."""
    index = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    dt = t[index + 1] - t[index]
    dv = v[index + 1] - v[index]
    return t[index] - v[index] * dt / dv, dv / dt


def window_frequency(edges, begin, end, what):
    inside = edges[(edges >= begin) & (edges <= end)]
    if len(inside) < 2:
        raise pll.BenchError(f"{what}: {len(inside)} ring crossing(s) in its window; the ring is not running")
    return (len(inside) - 1) / (inside[-1] - inside[0]), inside


def window_mean(t, v, begin, end):
    keep = (t >= begin) & (t <= end)
    tk, vk = t[keep], v[keep]
    return float(np.sum((vk[1:] + vk[:-1]) / 2 * np.diff(tk)) / (tk[-1] - tk[0]))


# ---------------------------------------------------------------- run 1: band search

def band_search(setup, stats):
    codes = list(range(BANDS))
    dwells = [SEARCH_DWELL + (SEARCH_SETTLE if code and (code ^ (code - 1)) & 0b11000 else 0.0) for code in codes]
    ends = list(SEARCH_T0 + np.cumsum(dwells))
    data = run_tran(setup, "mb_bands", oscillator(setup, codes, None, ends),
                    ["v(outp)", "v(outn)", "v(vth_lo)", "v(vth_hi)"], STEP, ends[-1], stats)
    t = data["time"]
    edges, _ = rising(t, data["v(outp)"] - data["v(outn)"])
    freq = [window_frequency(edges, end - SEARCH_WINDOW, end, f"band search, band {code}")[0] for code, end in zip(codes, ends)]
    return np.array(freq), float(np.mean(data["v(vth_lo)"])), float(np.mean(data["v(vth_hi)"]))


# ---------------------------------------------------------------- run 2: f(vctrl) and S

def band_sweep(setup, code, grid, with_tap, stats):
    """One band over grid, vctrl up, from the operating point: f at each point and, with_tap, S,
    vreg's mean and the tap's waveform (one period of smp and smn, for run 6)."""
    if with_tap:
        dwells = [BAND_T0 + BAND_DWELL] + [BAND_DWELL] * (len(grid) - 1)
        window = BAND_WINDOW
    else:
        dwells = [NEIGH_T0 + NEIGH_DWELL] + [NEIGH_DWELL] * (len(grid) - 1)
        window = NEIGH_WINDOW
    ends = list(np.cumsum(dwells))
    vectors = ["v(outp)", "v(outn)"] + (["v(smp)", "v(smn)", "v(vreg)"] if with_tap else [])
    name = f"mb_{'tap' if with_tap else 'f'}_b{code:02d}"
    data = run_tran(setup, name, oscillator(setup, [code] * len(grid), list(grid), ends), vectors, STEP, ends[-1], stats)
    t = data["time"]
    edges, _ = rising(t, data["v(outp)"] - data["v(outn)"])
    result = {"f": [], "s": [], "vreg": [], "waves": []}
    if with_tap:
        taps, slopes = rising(t, data["v(smp)"] - data["v(smn)"])
    for volts, end in zip(grid, ends):
        what = f"{name}: band {code} at {volts:.3f} V"
        result["f"].append(window_frequency(edges, end - window, end, what)[0])
        if not with_tap:
            continue
        keep = (taps >= end - window) & (taps <= end)
        if np.sum(keep) < 2:
            raise pll.BenchError(f"{what}: fewer than two rising crossings of smp - smn in its window")
        result["s"].append(float(np.mean(slopes[keep])))
        result["vreg"].append(window_mean(t, data["v(vreg)"], end - window, end))
        c1, c2 = taps[keep][-2], taps[keep][-1]
        times = c1 + np.arange(TEMPLATE_POINTS) / TEMPLATE_POINTS * (c2 - c1)
        result["waves"].append({"f_hz": 1 / (c2 - c1), "p": np.interp(times, t, data["v(smp)"]),
                                "n": np.interp(times, t, data["v(smn)"])})
    return result


def lock_point(grid, f, f0, what):
    """vctrl at which f(vctrl) crosses f0 (linear between the bracketing points)."""
    for k in range(len(grid) - 1):
        if (f[k] - f0) * (f[k + 1] - f0) <= 0 and f[k + 1] != f[k]:
            return grid[k] + (f0 - f[k]) * (grid[k + 1] - grid[k]) / (f[k + 1] - f[k])
    raise pll.BenchError(f"{what}: {f0 / 1e9:g} GHz is not reached inside the drift window "
                         f"({grid[0]:.3f}-{grid[-1]:.3f} V: {f[0] / 1e9:.4f}-{f[-1] / 1e9:.4f} GHz)")


# ---------------------------------------------------------------- run 3: Kvdd (and out_buffer's supply sensitivity)

def kvdd_run(setup, n, band, vc_lock, vreg0, stats):
    with_copies = n == max(CHANNELS)
    ends = [KVDD_T0, KVDD_T0 + KVDD_DWELL, KVDD_T0 + 2 * KVDD_DWELL]
    levels = [vreg0, vreg0 - DVREG, vreg0 + DVREG]
    b4, b3, b2, b1, b0 = bits(band)
    body = setup.cells(["ring", "out_buffer"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vreg vreg 0 {stepped(levels, ends)}
Vc vctrl 0 {vc_lock:.6f}
Vb4 b4 0 {{{b4}*vdd}}
Vb3 b3 0 {{{b3}*vdd}}
Vb2 b2 0 {{{b2}*vdd}}
Vb1 b1 0 {{{b1}*vdd}}
Vb0 b0 0 {{{b0}*vdd}}
Vtrkh trkh 0 {{vdd}}
Vtrkl trkl 0 0
Vtrkf trk_fast 0 0
xring en vctrl b4 b3 b2 b1 b0 {TRK} outp outn vreg 0 ring
xbuf en outp outn ckp ckn smp smn latp latn vdd 0 out_buffer
Cckp ckp 0 20f
Cckn ckn 0 20f
Csmp smp 0 3f
Csmn smn 0 3f
Clatp latp 0 3f
Clatn latn 0 3f
Cw_outp outp 0 {{cw}}
Cw_outn outn 0 {{cw}}
.ic v(outp)=0 v(outn)=0.5
"""
    vectors = ["v(outp)", "v(outn)", "i(vreg)", "v(ckp)"]
    if with_copies:
        for name, delta in (("hi", DVDD), ("lo", -DVDD)):
            body += f"""* out_buffer copy on vdd {delta * 1e3:+.0f} mV, fed an ideal copy of the ring's outputs
Vdd_{name} vdd_{name} 0 {{vdd+{delta}}}
Ep_{name} inp_{name} 0 outp 0 1
En_{name} inn_{name} 0 outn 0 1
xbuf_{name} vdd_{name} inp_{name} inn_{name} ckp_{name} ckn_{name} smp_{name} smn_{name} latp_{name} latn_{name} vdd_{name} 0 out_buffer
Cckp_{name} ckp_{name} 0 20f
Cckn_{name} ckn_{name} 0 20f
Csmp_{name} smp_{name} 0 3f
Csmn_{name} smn_{name} 0 3f
Clatp_{name} latp_{name} 0 3f
Clatn_{name} latn_{name} 0 3f
"""
            vectors.append(f"v(ckp_{name})")
    data = run_tran(setup, f"mb_kvdd_n{n}", body, vectors, STEP, ends[-1], stats)
    t = data["time"]
    edges, _ = rising(t, data["v(outp)"] - data["v(outn)"])
    freq, current = [], []
    for end, window in zip(ends, (KVDD_WINDOW, KVDD_WINDOW, KVDD_WINDOW)):
        f, inside = window_frequency(edges, end - window, end, f"Kvdd N={n}")
        if len(inside) < 3:
            raise pll.BenchError(f"Kvdd N={n}: too few ring periods in a window")
        freq.append(f)
        current.append(-window_mean(t, data["i(vreg)"], inside[0], inside[-1]))
    result = {"kvdd": (freq[2] - freq[1]) / (2 * DVREG), "f_v0": freq[0],
              "i0": current[0], "g": (current[2] - current[1]) / (2 * DVREG)}
    if with_copies:
        begin, end = ends[0] - 2e-9, ends[0]
        rise = {}
        for name, delta in (("", 0.0), ("_hi", DVDD), ("_lo", -DVDD)):
            level = (setup.vdd + delta) / 2
            times = pll.crossings(t, data[f"v(ckp{name})"], level)
            rise[name] = times[(times >= begin) & (times <= end)]
        count = min(len(one) for one in rise.values())
        if count < 3:
            raise pll.BenchError(f"Kvdd N={n}: fewer than three ckp edges of each out_buffer copy in the last 2 ns of the first level")
        hi, lo = rise["_hi"], rise["_lo"]
        pairs = [(h, lo[np.argmin(np.abs(lo - h))]) for h in hi]
        diffs = [h - l for h, l in pairs if abs(h - l) < 0.25 / freq[0]]
        if len(diffs) < 3:
            raise pll.BenchError(f"Kvdd N={n}: the out_buffer copies' ckp edges do not pair up")
        result["buffer_s_per_v"] = float(np.mean(diffs)) / (2 * DVDD)
        ins = pll.crossings(t, data["v(outp)"], vreg0 / 2)
        ins = ins[(ins >= begin - 0.3e-9) & (ins <= end)]
        delays = [ck - ins[ins < ck][-1] for ck in rise[""] if np.any(ins < ck)]
        result["ck_delay_s"] = float(np.mean(delays))
    return result


# ---------------------------------------------------------------- run 4: ss_pulser

def rfac_override(rfac):
    """A .param line after the header's: every resistor of R1's kind at rfac, the capacitors and the
    transistors at the corner's (ngspice takes the last .param; R apart from C, docs/failures/221)."""
    return "" if rfac is None else f".param rfac={rfac:g}\n"


def tag_of(rfac):
    return "" if rfac is None else f"_r{round(rfac * 10):02d}"


def pulser_run(setup, stats, rfac=None):
    copies = {"1": ("{vdd}", "0", "ib_sspd"), "2": (f"{{vdd+{DVDD}}}", "0", "ib_buf"),
              "3": (f"{{vdd-{DVDD}}}", "0", "ib_m375"), "5": ("{vdd}", "vd5", "ib_m425")}
    body = setup.cells(["cgm_bias", "ss_pulser", "ss_sampler"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{BIAS}Rpump ib_pump 0 30k
Rldo ib_ldo 0 30k
Vref ref 0 PULSE(0 {{vdd}} {REF_DELAY:.6g} 20p 20p {T_REF / 2 - 20e-12:.6g} {T_REF:.6g})
Vcm cm 0 0.3
"""
    for name, (supply, boost, ib) in copies.items():
        boost_node = f"vd{name}" if boost != "0" else "0"
        body += f"""Vd{name} vd{name} 0 {supply}
x{name} vd{name} {boost_node} ref {ib} smp{name} pmp{name} lat{name} vd{name} 0 ss_pulser
xs{name} smp{name} cm cm h{name}p h{name}n vd{name} 0 ss_sampler
Ch{name}p h{name}p 0 {C_HOLD_LOAD}
Ch{name}n h{name}n 0 {C_HOLD_LOAD}
Cp{name} pmp{name} 0 0.5f
Cl{name} lat{name} 0 3f
Cw_smp{name} smp{name} 0 {{cw}}
Cw_pmp{name} pmp{name} 0 {{cw}}
.ic v(h{name}p)=0.3 v(h{name}n)=0.3
"""
    # gmin as the pulser's block deck: the hold nodes and MOS capacitors' inner nodes (failure note 087)
    body += ".options gmin=1e-13\n"
    vectors = ["v(ref)"] + [f"v({node}{name})" for name in copies for node in ("smp", "pmp", "lat")]
    body += rfac_override(rfac)
    data = run_tran(setup, f"mb_pulser{tag_of(rfac)}", body, vectors, PULSER_STEP, PULSER_STOP + PULSER_CYCLE * T_REF, stats)
    t = data["time"]
    start = REF_DELAY + PULSER_CYCLE * T_REF - 0.05e-9

    def edge(vector, level, rising_edge):
        times = pll.crossings(t, data[vector], level, rising_edge)
        times = times[times >= start]
        if not len(times):
            raise pll.BenchError(f"pulser run: no {'rise' if rising_edge else 'fall'} of {vector} in the second cycle")
        return times[0]

    half = {name: (setup.vdd + {"2": DVDD, "3": -DVDD}.get(name, 0.0)) / 2 for name in copies}
    ref = edge("v(ref)", setup.vdd / 2, True)
    fall = {name: edge(f"v(smp{name})", half[name], False) for name in ("1", "2", "3")}
    lat = {name: edge(f"v(lat{name})", half[name], True) for name in ("1", "2", "3")}
    tau = edge("v(pmp1)", half["1"], False) - edge("v(pmp1)", half["1"], True)
    tau_boost = edge("v(pmp5)", half["5"], False) - edge("v(pmp5)", half["5"], True)
    if not 0 < tau < T_REF / 2 or not 0 < tau_boost < T_REF:
        raise pll.BenchError(f"pulser run: pump_pulse widths {tau * 1e12:.1f} / {tau_boost * 1e12:.1f} ps")
    return {"tau_p": tau, "tau_p_boost": tau_boost, "t_sample": fall["1"] - ref, "lat400": lat["1"] - fall["1"],
            "pulser_s_per_v": (fall["2"] - fall["3"]) / (2 * DVDD), "lat400_s_per_v": (lat["2"] - lat["3"]) / (2 * DVDD)}


# ---------------------------------------------------------------- run 5: PSR

def psr_run(setup, i0, g, v0, stats):
    body = setup.cells(["cgm_bias", "ldo"]) + f"""Vdd vdd 0 dc {{vdd}} ac 1
Ven en 0 {{vdd}}
{BIAS}Rpump ib_pump 0 30k
Rsspd ib_sspd 0 30k
Rbuf ib_buf 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
xldo en vref ib_ldo vreg vdd 0 ldo
* the ring as the ldo's load: its measured current {i0 * 1e3:.4f} mA at {v0:.4f} V and slope {g * 1e3:.4f} mS (run 3)
Bload vreg 0 i={g:.6g}*v(vreg)+{i0 - g * v0:.6g}*tanh(v(vreg)/0.05)
Cw_vref vref 0 {{cw}}
Cw_vreg vreg 0 {{cw}}
"""
    control = ["op", "let vreg_op = v(vreg)", "wrdata mb_psr_op.dat vreg_op",
               f"ac dec {PSR_POINTS} {PSR_F[0]:g} {PSR_F[1]:g}",
               "let vre = real(v(vreg))", "let vim = imag(v(vreg))", "wrdata mb_psr.dat vre vim"]
    op, ac = run_analyses(setup, "mb_psr", body, control, ["mb_psr_op.dat", "mb_psr.dat"], stats)
    ratio = ac["vre"] + 1j * ac["vim"]
    return {"f_hz": ac["frequency"], "ratio": ratio, "vreg_op": float(op["vreg_op"][0])}


# ---------------------------------------------------------------- run 6: the sampler's characteristic

def fourier(values):
    """(mean, amplitudes, phases) of a period sampled at equal steps, HARMONICS terms."""
    spectrum = np.fft.rfft(values) / len(values)
    k = np.arange(1, HARMONICS + 1)
    return spectrum[0].real, 2 * np.abs(spectrum[k]), np.angle(spectrum[k])


def series(mean, amp, phase, x):
    """The Fourier series at phase x (in periods)."""
    k = np.arange(1, len(amp) + 1)
    return mean + np.sum(amp[:, None] * np.cos(2 * np.pi * np.outer(k, x) + phase[:, None]), axis=0)


def series_text(mean, amp, phase, f0, delay):
    terms = [f"{mean:.6g}"] + [f"{a:.6g}*cos({2 * np.pi * k * f0:.9g}*(time-{delay:.6g})+{p:.6g})"
                               for k, (a, p) in enumerate(zip(amp, phase), start=1) if a > 1e-5]
    # each continuation line starts with ngspice's "+", which is not part of the expression
    return " +\n+ ".join(" + ".join(terms[i:i + 3]) for i in range(0, len(terms), 3))


def sampler_run(setup, waves, t_sample, stats):
    """waves: {n: tap waveform at band next to vc_lock}; t_sample: run 4's sampling instant after
    ref's edge, which places the hold nodes' initial values (the tap's value where the switch
    opens), near the state the second cycle reads; returns {n: characteristic and figures}."""
    body = setup.cells(["cgm_bias", "ss_pulser", "ss_sampler"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{BIAS}Rpump ib_pump 0 30k
Rldo ib_ldo 0 30k
Rbuf ib_buf 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
Vref ref 0 PULSE(0 {{vdd}} {REF_DELAY:.6g} 20p 20p {T_REF / 2 - 20e-12:.6g} {T_REF:.6g})
xpul en 0 ref ib_sspd smp_pulse pump_pulse lat400 vdd 0 ss_pulser
Clat lat400 0 3f
Cpmp pump_pulse 0 0.5f
Cw_smp smp_pulse 0 {{cw}}
* the loop's own sampler on smp_pulse (inputs at the tap's common mode), and an ideal copy for the sweep
Vcm cm 0 0.3
xsl smp_pulse cm cm hlp hln vdd 0 ss_sampler
Chlp hlp 0 {C_HOLD_LOAD}
Chln hln 0 {C_HOLD_LOAD}
Esmp smpc 0 smp_pulse 0 1
.ic v(hlp)=0.3 v(hln)=0.3
.options gmin=1e-13
"""
    fits, vectors = {}, ["v(smp_pulse)", "v(pump_pulse)"]
    for n, wave in waves.items():
        f0 = n * F_REF
        p_fit = fourier(wave["p"])
        n_fit = fourier(wave["n"])
        x = np.arange(TEMPLATE_POINTS) / TEMPLATE_POINTS
        error = max(np.max(np.abs(series(*p_fit, x) - wave["p"])), np.max(np.abs(series(*n_fit, x) - wave["n"])))
        # the series' own rising crossing near phase 0 (the template starts at the measured crossing)
        fine = np.linspace(-0.1, 0.1, 4001)
        diff = series(*p_fit, fine) - series(*n_fit, fine)
        zero = np.nonzero((diff[:-1] <= 0) & (diff[1:] > 0))[0]
        if len(zero) != 1:
            raise pll.BenchError(f"sampler run N={n}: the replayed tap has {len(zero)} rising crossings near its origin")
        x0 = fine[zero[0]] - diff[zero[0]] * (fine[1] - fine[0]) / (diff[zero[0] + 1] - diff[zero[0]])
        cm = float((p_fit[0] + n_fit[0]) / 2)
        delays = [k / SAMPLER_COPIES / f0 for k in range(SAMPLER_COPIES)]
        fits[n] = {"f0": f0, "x0": x0, "delays": delays, "error": float(error), "cm": cm}
        for k, delay in enumerate(delays):
            tag = f"{n}_{k}"
            phase = (REF_DELAY + 10e-12 + t_sample + HOLD_EARLY - delay) * f0
            body += (f"Bp{tag} ip{tag} 0 v={series_text(*p_fit, f0, delay)}\n"
                     f"Bn{tag} in{tag} 0 v={series_text(*n_fit, f0, delay)}\n"
                     f"xs{tag} smpc ip{tag} in{tag} hp{tag} hn{tag} vdd 0 ss_sampler\n"
                     f"Chp{tag} hp{tag} 0 {C_HOLD_LOAD}\nChn{tag} hn{tag} 0 {C_HOLD_LOAD}\n"
                     f"Cwp{tag} hp{tag} 0 {{cw}}\nCwn{tag} hn{tag} 0 {{cw}}\n"
                     f".ic v(hp{tag})={series(*p_fit, [phase])[0]:.5f} v(hn{tag})={series(*n_fit, [phase])[0]:.5f}\n")
            vectors += [f"v(hp{tag})", f"v(hn{tag})"]
    stop = REF_DELAY + SAMPLER_CYCLE * T_REF + 0.45e-9
    data = run_tran(setup, "mb_sampler", body, vectors, SAMPLER_STEP, stop, stats)
    t = data["time"]
    start = REF_DELAY + SAMPLER_CYCLE * T_REF - 0.05e-9
    falls = pll.crossings(t, data["v(smp_pulse)"], setup.vdd / 2, rising=False)
    falls = falls[falls >= start]
    rises = pll.crossings(t, data["v(pump_pulse)"], setup.vdd / 2)
    rises = rises[rises >= start]
    ends = pll.crossings(t, data["v(pump_pulse)"], setup.vdd / 2, rising=False)
    ends = ends[ends >= start]
    if not len(falls) or not len(rises) or not len(ends) or ends[0] <= rises[0]:
        raise pll.BenchError("sampler run: no smp_pulse fall and pump_pulse window in the second cycle")
    instant, (w0, w1) = falls[0], (rises[0], ends[0])
    result = {}
    for n, fit in fits.items():
        period = 1 / fit["f0"]
        dts, held, common = [], [], []
        for k, delay in enumerate(fit["delays"]):
            tag = f"{n}_{k}"
            crossing = delay + fit["x0"] * period
            dt = (crossing - instant + period / 2) % period - period / 2
            dts.append(dt)
            held.append(window_mean(t, data[f"v(hp{tag})"] - data[f"v(hn{tag})"], w0, w1))
            common.append(window_mean(t, (data[f"v(hp{tag})"] + data[f"v(hn{tag})"]) / 2, w0, w1))
        order = np.argsort(dts)
        dts, held, common = np.array(dts)[order], np.array(held)[order], np.array(common)[order]
        # periodic extension over +-SAMPLER_SPAN
        span_dt, span_v = [], []
        for shift in (-period, 0.0, period):
            for dt, value in zip(dts + shift, held):
                if abs(dt) <= SAMPLER_SPAN + period / SAMPLER_COPIES:
                    span_dt.append(dt)
                    span_v.append(value)
        order = np.argsort(span_dt)
        span_dt, span_v = np.array(span_dt)[order], np.array(span_v)[order]
        # zero and slope: the falling zero crossing of v(dt) nearest dt = 0
        cross = [k for k in range(len(span_dt) - 1) if span_v[k] > 0 >= span_v[k + 1]]
        if not cross:
            raise pll.BenchError(f"sampler run N={n}: the held characteristic has no falling zero")
        k = min(cross, key=lambda one: abs(span_dt[one]))
        zero = span_dt[k] + span_v[k] * (span_dt[k + 1] - span_dt[k]) / (span_v[k] - span_v[k + 1])
        near = np.abs(span_dt - zero) <= SLOPE_SPAN
        if np.sum(near) < 3:
            raise pll.BenchError(f"sampler run N={n}: fewer than three points within {SLOPE_SPAN * 1e12:g} ps of the zero")
        slope = -np.polyfit(span_dt[near], span_v[near], 1)[0]
        result[n] = {"dt_s": span_dt, "v": span_v, "zero_s": float(zero), "slope": float(slope),
                     "cm": float(common[np.argmin(np.abs(dts))]), "peak": float(np.max(np.abs(held))),
                     "fit_error": fit["error"]}
    return result


# ---------------------------------------------------------------- run 7: gm_pump

def gm_run(setup, locks, commons, stats, rfac=None):
    body = setup.cells(["cgm_bias", "gm_pump"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{BIAS}Rsspd ib_sspd 0 30k
Rldo ib_ldo 0 30k
Rbuf ib_buf 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
Vdv dv 0 dc 0
Vcm cm 0 dc 0.28
Bsp vsp 0 v=v(cm)-v(dv)/2
Bsn vsn 0 v=v(cm)+v(dv)/2
Vs1 nsel1 0 dc 0
Vs0 nsel0 0 dc 0
Vpp pp 0 {{vdd}}
Vfu fu 0 0
Vfd fd 0 0
Vc vctrl 0 dc 0.33
xpump en nsel1 nsel0 ib_pump vsp vsn pp fu fd vctrl vdd 0 gm_pump
Cw_vsp vsp 0 {{cw}}
Cw_vsn vsn 0 {{cw}}
.options rshunt=1e14 gmin=1e-13
"""
    control, outputs = [], []
    for n in CHANNELS:
        code = n - 12
        control += [f"alter vs1 dc = {setup.vdd * (code >> 1):.6g}", f"alter vs0 dc = {setup.vdd * (code & 1):.6g}",
                    f"alter vc dc = {locks[n]:.6f}", f"alter vcm dc = {commons[n]:.6f}",
                    f"dc vdv {-DV_GM} {DV_GM} {DV_GM}", f"wrdata mb_gm_n{n}{tag_of(rfac)}.dat i(vc)"]
        outputs.append(f"mb_gm_n{n}{tag_of(rfac)}.dat")
    found = run_analyses(setup, f"mb_gm{tag_of(rfac)}", body + rfac_override(rfac), control, outputs, stats)
    result = {}
    for n, table in zip(CHANNELS, found):
        current = table["i(vc)"]
        if len(current) != 3:
            raise pll.BenchError(f"gm run N={n}: {len(current)} sweep points, 3 expected")
        result[n] = {"gm": (current[2] - current[0]) / (2 * DV_GM), "i0": current[1]}
    return result


# ---------------------------------------------------------------- run 8: loop_filter

def filter_run(setup, stats):
    body = setup.cells(["loop_filter"]) + "Vt t 0 dc 0 ac 1\nxlf t 0 loop_filter\n"
    control = []
    for name, f in (("lo", 1.0), ("hi", 1e11)):
        control += [f"ac lin 1 {f:g} {f:g}", "let yre = -real(i(vt))", "let yim = -imag(i(vt))", f"wrdata mb_lf_{name}.dat yre yim"]
    low, high = run_analyses(setup, "mb_filter", body, control, ["mb_lf_lo.dat", "mb_lf_hi.dat"], stats)
    r1 = 1 / high["yre"][0]
    c2 = high["yim"][0] / (2 * np.pi * 1e11)
    c1 = low["yim"][0] / (2 * np.pi * 1.0) - c2
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise pll.BenchError(f"loop_filter run: R1 {r1:g} ohm, C1 {c1:g} F, C2 {c2:g} F")
    return r1, c1, c2


# ---------------------------------------------------------------- measure()

def spread(values):
    low, high = min(values), max(values)
    return low, high, (high - low) / (high + low) * 100


def measure(setup, stats):
    """Every block run at setup's corner; returns the parameter dict p (module docstring)."""
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    rfac, cfac = corner_param(setup, "rfac"), corner_param(setup, "cfac")

    others = [x for x in R_APART if not np.isclose(x, rfac)]
    jobs = {"bands": lambda: band_search(setup, stats), "pulser": lambda: pulser_run(setup, stats),
            "filter": lambda: filter_run(setup, stats)}
    jobs.update({("pulser", x): (lambda x=x: pulser_run(setup, stats, x)) for x in others})
    first = in_parallel(jobs)
    f_search, vc_lo, vc_hi = first["bands"]
    pulser = first["pulser"]
    pulser_at = {x: (pulser if np.isclose(x, rfac) else first[("pulser", x)]) for x in R_APART}
    r1, c1, c2 = first["filter"]
    if not 0.1 < vc_lo < vc_hi < 0.6:
        raise pll.BenchError(f"the drift window's edges {vc_lo:.3f} and {vc_hi:.3f} V are out of order or out of range")
    grid = np.linspace(vc_lo, vc_hi, VC_POINTS)
    middle = VC_POINTS // 2

    # run 2: band with S, its neighbours f only; each band's runs are made once and shared by the channels
    picks = {n: int(np.argmin(np.abs(f_search - n * F_REF))) for n in CHANNELS}
    runs = {}   # (code, with_tap) -> band_sweep's result

    def sweep_all():
        wanted = set()
        for band in picks.values():
            wanted.add((band, True))
            wanted |= {(code, False) for code in (band - 1, band + 1) if 0 <= code < BANDS and (code, True) not in runs}
        jobs = {key: (lambda key=key: band_sweep(setup, key[0], grid, key[1], stats)) for key in wanted if key not in runs}
        runs.update(in_parallel(jobs))

    def curve(code):
        return (runs.get((code, True)) or runs[(code, False)])["f"]

    for attempt in range(3):
        sweep_all()
        # the band whose middle lies nearest N f_ref, from the sweeps at the window's middle
        moved = False
        for n in CHANNELS:
            codes = [code for code in (picks[n] - 1, picks[n], picks[n] + 1) if 0 <= code < BANDS]
            best = min(codes, key=lambda code: abs(curve(code)[middle] - n * F_REF))
            if best != picks[n]:
                picks[n], moved = best, True
        if not moved:
            break
    else:
        raise pll.BenchError(f"the channels' bands moved in three sweeps running: {picks}")
    sweeps = {}
    for n in CHANNELS:
        band = picks[n]
        sweeps[n] = {"freq": {code: curve(code) for code in (band - 1, band, band + 1) if 0 <= code < BANDS},
                     "s": runs[(band, True)]["s"], "vreg": runs[(band, True)]["vreg"], "waves": runs[(band, True)]["waves"]}

    locks, waves, vreg_all = {}, {}, []
    for n in CHANNELS:
        band, sweep = picks[n], sweeps[n]
        locks[n] = lock_point(grid, sweep["freq"][band], n * F_REF, f"N={n}, band {band}")
        nearest = int(np.argmin(np.abs(grid - locks[n])))
        waves[n] = sweep["waves"][nearest]
        vreg_all += sweep["vreg"]
    vreg_of = {n: float(np.mean(sweeps[n]["vreg"])) for n in CHANNELS}

    jobs = {("kvdd", n): (lambda n=n: kvdd_run(setup, n, picks[n], locks[n], vreg_of[n], stats)) for n in CHANNELS}
    jobs["sampler"] = lambda: sampler_run(setup, waves, pulser["t_sample"], stats)
    third = in_parallel(jobs)
    kvdd = {n: third[("kvdd", n)] for n in CHANNELS}
    sampler = third["sampler"]
    top = max(CHANNELS)
    commons = {n: sampler[n]["cm"] for n in CHANNELS}
    jobs = {"psr": lambda: psr_run(setup, kvdd[top]["i0"], kvdd[top]["g"], vreg_of[top], stats),
            "gm": lambda: gm_run(setup, locks, commons, stats)}
    jobs.update({("gm", x): (lambda x=x: gm_run(setup, locks, commons, stats, x)) for x in others})
    fourth = in_parallel(jobs)
    psr, gm = fourth["psr"], fourth["gm"]
    gm_at = {x: (gm if np.isclose(x, rfac) else fourth[("gm", x)]) for x in R_APART}
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ---- the dict
    p = {"corner": setup.corner, "vdd_v": float(setup.vdd), "temp_c": float(setup.temp), "rfac": rfac, "cfac": cfac,
         "f_ref_hz": F_REF, "r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2),
         "vc_lo_v": vc_lo, "vc_hi_v": vc_hi, "tau_p_s": float(pulser["tau_p"]), "tau_p_boost_s": float(pulser["tau_p_boost"]),
         "lat400_s": float(pulser["lat400"]),
         "pulser_s_per_v": float(pulser["pulser_s_per_v"]), "buffer_s_per_v": float(kvdd[top]["buffer_s_per_v"]),
         "psr": {"f_hz": [float(f) for f in psr["f_hz"]], "mag": [float(m) for m in np.abs(psr["ratio"])],
                 "phase_deg": [float(a) for a in np.degrees(np.angle(psr["ratio"]))]},
         "vreg_v": float(np.mean(vreg_all)), "channels": {},
         "r_apart": {"rfac": list(R_APART), "tau_p_s": [float(pulser_at[x]["tau_p"]) for x in R_APART],
                     "tau_p_boost_s": [float(pulser_at[x]["tau_p_boost"]) for x in R_APART],
                     "gm_s": {str(n): [float(gm_at[x][n]["gm"]) for x in R_APART] for n in CHANNELS}}}
    for n in CHANNELS:
        band = picks[n]
        p["channels"][str(n)] = {
            "band": band, "vc_v": [float(v) for v in grid],
            "f_hz": {str(code): [float(f) for f in values] for code, values in sorted(sweeps[n]["freq"].items())},
            "vc_lock_v": float(locks[n]), "s_v_per_s": [float(s) for s in sweeps[n]["s"]],
            "gm_s": float(gm[n]["gm"]), "kvdd_hz_per_v": float(kvdd[n]["kvdd"]),
            "sampler": {"dt_s": [float(x) for x in sampler[n]["dt_s"]], "v": [float(v) for v in sampler[n]["v"]]}}

    # ---- figures
    pll.figure("rfac", rfac)
    pll.figure("cfac", cfac)
    pll.figure("r1_ohm", r1)
    pll.figure("c1_pf", c1 * 1e12)
    pll.figure("c2_pf", c2 * 1e12)
    pll.figure("vc_lo_v", vc_lo)
    pll.figure("vc_hi_v", vc_hi)
    pll.figure("vreg_v", p["vreg_v"])
    pll.figure("f_band_min_ghz", float(np.min(f_search)) / 1e9)
    pll.figure("f_band_max_ghz", float(np.max(f_search)) / 1e9)
    kvf0, s_all, gains = [], [], []
    table = ["N band k vc0_v vc1_v f0_ghz f1_ghz kvf0_per_v s_v_per_ns gain"]
    for n in CHANNELS:
        band = picks[n]
        f = np.array(sweeps[n]["freq"][band])
        s = np.array(sweeps[n]["s"])
        pll.figure(f"band_n{n}", band)
        pll.figure(f"vc_lock_n{n}_v", locks[n])
        s_all += list(s)
        for k in range(VC_POINTS - 1):
            ratio = (f[k + 1] - f[k]) / (grid[k + 1] - grid[k]) / ((f[k + 1] + f[k]) / 2)
            slope = (s[k] + s[k + 1]) / 2
            gain = gm[n]["gm"] * r1 * slope * pulser["tau_p"] * ratio
            kvf0.append(ratio)
            gains.append(gain)
            table.append(f"{n} {band} {k} {grid[k]:.4f} {grid[k + 1]:.4f} {f[k] / 1e9:.5f} {f[k + 1] / 1e9:.5f} {ratio:.5f} {slope * 1e-9:.4f} {gain:.5f}")
            pll.figure(f"gain_n{n}_k{k}", gain)
    k_low, k_high, k_spread = spread(kvf0)
    s_low, s_high, s_spread = spread(s_all)
    g_low, g_high, g_spread = spread(gains)
    pll.figure("kvf0_min_per_v", k_low)
    pll.figure("kvf0_max_per_v", k_high)
    pll.figure("kvf0_spread_pct", k_spread)
    pll.figure("s_min_v_per_ns", s_low * 1e-9)
    pll.figure("s_max_v_per_ns", s_high * 1e-9)
    pll.figure("s_spread_pct", s_spread)
    for n in CHANNELS:
        pll.figure(f"kvdd_n{n}_ghz_per_v", kvdd[n]["kvdd"] / 1e9)
        pll.figure(f"f_ideal_n{n}_ppm", (kvdd[n]["f_v0"] / (n * F_REF) - 1) * 1e6)
    pll.figure("kvdd_ghz_per_v", max(kvdd[n]["kvdd"] for n in CHANNELS) / 1e9)
    pll.figure("ivreg_ma", kvdd[top]["i0"] * 1e3)
    pll.figure("givreg_ms", kvdd[top]["g"] * 1e3)
    pll.figure("tau_p_ps", pulser["tau_p"] * 1e12)
    for x in R_APART:
        pll.figure(f"tau_p{tag_of(x)}_ps", pulser_at[x]["tau_p"] * 1e12)
        for n in CHANNELS:
            pll.figure(f"gm_n{n}{tag_of(x)}_us", gm_at[x][n]["gm"] * 1e6)
    pll.figure("tau_p_boost_ps", pulser["tau_p_boost"] * 1e12)
    pll.figure("t_sample_ps", pulser["t_sample"] * 1e12)
    pll.figure("lat400_ps", pulser["lat400"] * 1e12)
    pll.figure("pulser_ps_per_mv", pulser["pulser_s_per_v"] * 1e9)
    pll.figure("lat400_ps_per_mv", pulser["lat400_s_per_v"] * 1e9)
    pll.figure("buffer_ps_per_mv", kvdd[top]["buffer_s_per_v"] * 1e9)
    pll.figure("ck_delay_ps", kvdd[top]["ck_delay_s"] * 1e12)
    for f_print in PSR_PRINT:
        value = np.interp(np.log(f_print), np.log(psr["f_hz"]), 20 * np.log10(np.abs(psr["ratio"])))
        pll.figure(f"psr_db_at_{f_print / 1e6:g}mhz", value)
    pll.figure("vreg_psr_v", psr["vreg_op"])
    for n in CHANNELS:
        pll.figure(f"gm_n{n}_us", gm[n]["gm"] * 1e6)
        pll.figure(f"gm_i0_n{n}_na", gm[n]["i0"] * 1e9)
    for n in CHANNELS:
        pll.figure(f"sampler_s_n{n}_v_per_ns", sampler[n]["slope"] * 1e-9)
        pll.figure(f"sampler_zero_n{n}_ps", sampler[n]["zero_s"] * 1e12)
        pll.figure(f"sampler_cm_n{n}_v", sampler[n]["cm"])
        pll.figure(f"sampler_peak_n{n}_mv", sampler[n]["peak"] * 1e3)
        pll.figure(f"tap_fit_n{n}_mv", sampler[n]["fit_error"] * 1e3)
    pll.figure("gain_product_min", g_low)
    pll.figure("gain_product_max", g_high)
    pll.figure("gain_product_spread_pct", g_spread)
    pll.figure("fc_min_mhz", g_low * F_REF / (2 * np.pi) / 1e6)
    pll.figure("fc_max_mhz", g_high * F_REF / (2 * np.pi) / 1e6)
    pll.figure("mblk_cpu_s", (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime))
    (setup.dir / "mb_gain_table.txt").write_text("\n".join(table) + "\n")
    return p


def main():
    setup = pll.Setup(__doc__.split("\n")[0])
    if setup.extra:
        raise pll.BenchError(f"unknown arguments {setup.extra}")
    stats = []
    p = measure(setup, stats)
    (setup.dir / "params.json").write_text(json.dumps(p, indent=1) + "\n")
    pll.simulation_figures(stats)


if __name__ == "__main__":
    pll.bench_main(main, "model_blocks")
