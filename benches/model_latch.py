#!/usr/bin/env python3
"""model_latch: the model bench's block run of sa_latch as a sign sampler, on the multiplier's own clock edge.

Design review L4 asks for the latches as sign samplers with the offset, noise, aperture and stray-edge
rate measured with cp_mult's clock edge. blk_sa_latch_mult (benches/blocks/sa_latch_mult.sp) measures
them by sequential bisection in 7-8 CPU-minutes a corner, too long for the model bench. This run
makes the same figures from parallel latch copies, each running its own bisection in the same short
transient. benches/model.py may call measure(setup, stats, p) at its corner; `python3
benches/model_latch.py --corner tt [--out DIR]` runs it alone and writes latch_params.json to the run
folder (for the log only: no bench reads another's output). Every figure comes from the runs below,
made here at the corner on the netlist's sa_latch, cp_vco and out_buffer.

Runs (decks ml_*.sp in the run folder, one ngspice process at a time; CPU seconds by run in ml_cpu.txt):
  1. clock: cp_vco at a fixed vctrl with an ideal 10 uA into a copy of cp_pump's ib diode (as
     blk_cp_vco and blk_sa_latch_mult), clk loaded by the clk port's 10 fF (the latch's clock pin as
     its 0.77 fF, blk_sa_latch cclk_ff at tt, included) and cp_div's nine clock pins as 1.5 fF (the
     real divider's edge within 0.3 ps at tt, blk_sa_latch_mult); 8 ns from .ic, 5 ps largest step.
     (A scratch run at ss_cold with a real sa_latch on clk and 2 ps steps in place of the 0.77 fF
     gave the same aperture and offsets within a bisection step: build/latchm/scr/clklatch.)
     vctrl: VC0, one step on cp_vco's gain (KV_MULT), then secant steps, until clk lies within F_TOL
     of 375 MHz (at most three runs). The last run's last whole period is the clock of every latch
     copy, replayed as a PWL source: the rising and falling edges as cp_vco's output stage makes
     them, each with FLAT_KEEP of its flat parts either side of its vdd/2 crossing, so the replayed
     period is 4 FLAT_KEEP (500 ps) in place of 2.67 ns. A decision takes under 100 ps (blk_sa_latch:
     43-75 ps for 1 mV), and the precharge is complete by the next rising edge (latch_precharge_mv,
     latch_precharge_diff_mv). Against a replayed period of 2.4 ns (scratch, ss_cold) the offsets and
     tau_90 did not move, tau_10 and the tap's crossings came 0.16 ps earlier (failure note 269).
  2. tap: out_buffer with its loop loads (ckp, ckn 20 fF; smp, smn, latp, latn 3 fF) driven by an
     ideal 5.6 GHz ring (two antiphase sines 0..0.53 V), as blk_sa_latch_mult measures the latch
     tap; 2 ns at 1 ps (latp's edges are settled from 1 ns on). latp's 10-90 % rise and fall, the
     slope of latp - latn at its crossings, its duty, and its last whole period from a rising
     crossing of latp - latn, which the latch copies get as Fourier series of TAP_HARMONICS terms
     (latch_tap_fit_mv: the series' largest error): the tap's own shape and common mode, not a
     trapezoid.
  3. latches, two decks, each one transient of replayed clock cycles stopped STOP_AFTER_FALL after
     every falling edge (the copies precharge, q held by the SR stage) to read every copy's q and set
     its next input through a 20 ps RC filter; trap (a gear rerun if trap stops a deck). The
     bisection deck, NCYC cycles, one bisection step a cycle for each copy:
       nominal: DC differential input, common mode vdd/2, bisection over +-OFFSET_SPAN: offset_nom
       seeds 1..NSEEDS: the same, over +-SEED_SPAN, with blk_sa_latch's mismatch deviates of each
         seed (its Park-Miller generator, x0 = seed * 1000003, eight draws discarded, Box-Muller;
         20 mV/sqrt(nfin) a device, in the order of sa_latch's sal_dvt_* parameters) as the copy's
         instance parameters: offset_sigma over the seeds (n - 1)
       aperture, f = 0.9 and 0.1: as blk_sa_latch, input -f A + A u(t - te - tau), A = 20 mV, 1 ps
         ramp, bisection on tau over TAU_SPAN: aperture = tau(0.1) - tau(0.9)
       tap, rising and falling: the replayed tap with its crossing at te + tau, bisection on tau:
         the sampling instant on the tap (their mean: delay) and the offset seen on its slope
     te is each replayed rising edge's vdd/2 crossing. Then the L4 deck, L4_SAMPLES cycles: NL4
     nominal copies, the 375 MHz latch at N = 14 (11.905 ps a sample on the 5.6 GHz tap), each a
     stream through one crossing (falling and rising in turn, its place in the step moved by 1/8
     step from pair to pair) placed with the delay just measured; each sample with white timing
     jitter of JITTER rms (seeded, JITTER_SEED). q's changes against the jitter-free sign's give the
     stray edges; the decisions are compared with an ideal sign sampler of the jittered tap at the
     measured delay, and with model/latch.py's sampler on this run's p["latch"] (SAMPLER_SEED).

By hand at the five corners (build/latchm/<corner>, working tree of 2026-12-21, one process at a
time on a machine at load 7 of 8 cores): 60-85 CPU-seconds a corner, 10.8-12.2 thousand time points.
  figure                          tt      ss_hot  ss_cold ff_hot  ff_cold  blk_sa_latch_mult (tt; five)
  clk 10-90 % rise (ps)           85.4    128.8   107.7   79.1    63.4     84.9; 63.2-127.8
  latch tap 10-90 %, mean (ps)    32.0    46.8    40.4    27.1    23.7     32.0; 23.8-46.9
  tap slope at crossing (mV/ps)   43.4    27.6    32.0    54.7    61.9     35.0; 22.7-49.4 (its trapezoid)
  delay on the tap (ps)           19.34   26.48   25.86   15.94   14.73    19.7; 15.1-27.4 (sample_delay)
  (tau_90 + tau_10) / 2 (ps)      19.53   27.19   26.68   15.98   14.77    19.7; 14.9-27.3 (step method)
  aperture (ps)                   2.89    3.83    3.28    2.50    2.27     2.91; 2.25-4.08
  offset 3 sigma, seeds 1-8 (mV)  21.9    22.8    21.4    23.7    22.0     22.0; 21.4-23.9
  offset, nominal (mV)            -0.03   -0.03   -0.03   -0.03   -0.03    0.03 (both: under 0.06)
  stray edges / crossing (16)     0       0       0       0       0        0 (16 crossings)
At tt the short run is 0.02 ps from the full deck's aperture, 0.08 mV from its offset 3 sigma, and
its delay on the tap 0.36 ps earlier (the step method's middle 0.17 ps earlier). Over the corners
the step method's middle lies within 0.17 ps of the full deck's t_sample and the offsets' 3 sigma
within 0.19 mV; the delay on the tap comes 0.16-0.92 ps earlier, since out_buffer's own latp and
latn cross 20-83 mV above vdd/2 (the input pair has more gm there), where the full deck's ideal
trapezoids cross at vdd/2; the aperture lies within 0.02 ps at tt and ff, 0.25 ps below at ss_hot
and 0.70 ps below at ss_cold (failure note 269: the shortened cycle accounts for 0.16 ps of it).

Prints (pll.figure), at the corner:
  latch_f_clk_mhz, latch_vctrl_v, latch_clk_rise_ps, latch_clk_fall_ps (10-90 % at the latch)
  latch_tap_rise_ps, latch_tap_fall_ps (latp 10-90 %), latch_tap_slope_v_per_ns (d(latp - latn)/dt at
      its crossings, mean of rising and falling), latch_tap_duty_pct (latp - latn > 0), latch_tap_fit_mv
  latch_delay_ps (mean of the tap's rising and falling crossing points after clk's vdd/2),
      latch_tap_offset_ps (half their difference), latch_tau_90_ps, latch_tau_10_ps, latch_aperture_ps
  latch_offset_nom_mv, latch_offset_seedNN_mv, latch_offset_sigma_mv, latch_offset_3sigma_mv,
      latch_offset_sigma_ps (over the tap's slope), latch_sigma_t_ps
  latch_l4_crossings, latch_l4_stray_per_crossing ((q's changes - crossings) / crossings),
      latch_l4_ideal_stray_per_crossing (the same for the ideal sampler of the jittered tap),
      latch_l4_unlike_ideal (decisions unlike it), latch_l4_unlike_ideal_max_ps (the farthest such
      decision's distance from its crossing), latch_l4_nearest_ps (the least distance of a sample)
  latch_unlike_sampler (model/latch.py's decisions unlike the transistor decisions of the L4 streams),
      latch_unlike_sampler_expected (the sampler's own share: the sum over the samples of
      Phi(-distance / sigma_t)), latch_stray_bound_per_crossing
  latch_precharge_mv (largest vdd - v of the StrongARM's o1, o2, di1, di2 at each later rising edge's
      10 % point, over the copies with still inputs), latch_precharge_diff_mv (largest o1 - o2 or
      di1 - di2 there), latch_q_glitches (q's changes in the waveforms beyond those of the decisions
      read once a cycle), latch_gear_reruns, latch_jitter_seed
  latch_cpu_s: CPU seconds of this module's ngspice processes
Not measured: the latch's own noise (the transients hold no device noise, and trnoise cannot be
seeded). Standing in for it and for the aperture, sigma_t_s is the Gaussian sigma of the measured
sampling function, aperture / 2.563 (a Gaussian's 10-90 % width is 2.563 sigma), which the sampler
applies as time noise on every sample: a latch whose input noise reached the aperture's width would
have widened the measured sampling function. Not covered, as in blk_sa_latch_mult: the kickback into
out_buffer's finite drive (the tap is an ideal source), the 425 MHz clock (the same output stage),
the multiplier's own jitter (the model adds it), the real cp_div (1.5 fF).

The interface: p["latch"] (SI units; model/latch.py reads the first seven keys and tap_duty)
  "delay_s"               the sampling instant on the tap after clk's vdd/2 rise (s)
  "aperture_s"            10-90 % width of the sampling function (s)
  "sigma_t_s"             Gaussian time noise that stands for the aperture and noise: aperture / 2.563 (s)
  "offset_nom_v"          input offset (inp - inn at which q turns) of nominal devices (V)
  "offset_sigma_v"        the offset's sigma over seeds 1..NSEEDS (n - 1) (V)
  "tap_slope_v_per_s"     d(latp - latn)/dt at the tap's crossings (V/s), at 5.6 GHz
  "stray_per_crossing"    extra q changes per crossing in the L4 streams, in pairs (1/crossing): the
                          chance of a chatter at a crossing, as model/latch.py applies it
  "tap_duty"              share of the tap's period with latp - latn > 0 (the falling crossing's phase)
  "stray_crossings"       crossings that the stray figure rests on
  "stray_bound_per_crossing"   one-sided 95 % bound on the stray rate (3 / crossings when none was seen)
  "offset_seeds_v"        each seed's offset (V)
  "tau_90_s", "tau_10_s"  the sampling function's 90 % and 10 % points after clk's vdd/2 (s)
  "corner", "f_clk_hz", "clk_rise_s", "clk_fall_s", "tap_rise_s", "tap_fall_s", "f_tap_hz"
                          the corner and the run's clock and tap
"""

import json
import math
import re
import resource
import subprocess
import sys

import numpy as np

import pll

sys.path.insert(0, str(pll.ROOT / "model"))
import latch as latch_model  # noqa: E402  (model/latch.py)

F_CLK = 375e6
VC0 = 0.185               # cp_vco's first vctrl (blk_cp_vco: 375 MHz at 0.161-0.187 V over corners; 0.192 V here
                          # at tt, whose clk load is the port's 10 fF and cp_div's 1.5 fF)
KV_MULT = 2500e6          # cp_vco's gain near 375 MHz, for the first step (blk_cp_vco: 1749-2537 MHz/V; 2536 here
                          # at tt between 0.17 and 0.195 V)
F_TOL = 0.01              # clk within 1 % of 375 MHz: the edge's shape follows the ring's swing, vctrl + Vsg,
                          # and 3.75 MHz is 1.5 mV of vctrl at 2500 MHz/V
CLOCK_STEP = 5e-12        # run 1's largest step: clk 10-90 % 85.1 / 67.4 ps at tt against 84.9 / 67.8 ps at 2 ps
CLOCK_STOP = 8e-9         # the ring starts within about 1.5 ns from .ic; then one whole period (3.1 ns at
                          # 320 MHz, cp_vco at 0.17 V at tt) and the next rise fit
C_PORT = "9.97f"          # clk port's design load, 10 fF with this latch's 0.77 fF pin (blk_sa_latch cclk_ff)
C_DIV = "1.5f"            # cp_div's nine TSPC clock pins (blk_sa_latch_mult)
CLOCK_TOL = 0.5e-3        # the replayed clock's straight lines stay within 0.5 mV of the run's points
FLAT_KEEP = 125e-12       # the replayed clock keeps 125 ps either side of each edge's vdd/2: past the slowest
                          # edge's 90 % (128 ps 10-90 % at ss_hot, blk_sa_latch_mult); high and low 250 ps each
F_RING = 5.6e9            # the tap's ring: N = 14
TAP_STEP = 1e-12          # run 2's largest step
TAP_STOP = 2.0e-9         # latp's edges settle within 1 ns from the operating point (30.00 / 33.91 ps at 1 ns and
                          # at 11 ns, tt)
TAP_HARMONICS = 8         # Fourier terms of the replayed tap: 1.9 mV largest error at tt (16 terms: 1.2 mV; the
                          # rest is the captured period's own mismatch), 0.05 ps on the tap's 43 mV/ps
TAP_POINTS = 256          # the tap's period resampled at this many points
NCYC = 9                  # cycles of the bisection deck: its bisection steps
OFFSET_SPAN = 0.016       # nominal copy: +-16 mV (resolution 0.06 mV)
SEED_SPAN = 0.040         # seed copies: +-40 mV (0.16 mV)
NSEEDS = 8
SEED_FINS = (20, 20, 4, 4, 4, 4, 2, 2, 2, 2)   # sal_dvt_in1, in2, xn1, xn2, xp1, xp2, pr1, pr2, pi1, pi2
SEED_NAMES = ("in1", "in2", "xn1", "xn2", "xp1", "xp2", "pr1", "pr2", "pi1", "pi2")
STEP_AMP = 0.020          # aperture: step amplitude (blk_sa_latch)
TAU_SPAN = (5e-12, 45e-12)  # aperture and tap bisection window after te (resolution 0.08 ps; the sampling
                            # point lies 15-28 ps after clk's vdd/2 over the corners, blk_sa_latch_mult)
NL4 = 16                  # L4 copies: one crossing each, falling and rising in turn
L4_SAMPLES = 3            # samples a copy: one well before the crossing, then the two either side of it
L4_STEP = 11.905e-12      # the 375 MHz latch's step on the tap at N = 14
JITTER = 1.2e-12          # white timing jitter on each L4 sample (the architecture's ring-intrinsic line)
JITTER_SEED = 11
SAMPLER_SEED = 12         # model/latch.py's draws in the check against the transistor decisions
LATCH_STEP = 2e-12        # latch decks' largest step (docs/failures/190: 4 ps stalled a StrongARM deck)
STOP_AFTER_FALL = 80e-12   # each cycle stops this long after clk's falling vdd/2, in the flat low part; the
                           # controls then settle for 170 ps (8 RC time constants) before the next rise
RC_CONTROL = ("1k", "20f")  # control voltages reach the copies through 20 ps RC filters
GAUSS_10_90 = 2.563       # a Gaussian's 10-90 % width in sigmas (2 x 1.2816)


# ---------------------------------------------------------------- running ngspice

def cpu_children():
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def run_deck(setup, name, body, control):
    """A deck with its own .control section; returns ngspice's output (the log)."""
    deck = setup.dir / f"{name}.sp"
    log = setup.dir / f"{name}.log"
    deck.write_text(f"* {name} at {setup.corner}\n{setup.header}{body}\n.control\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.dir, env=setup.env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    failure = pll.ngspice_failure(done, done.stdout, extra=r"transient stopped")
    if failure:
        raise pll.BenchError(f"ngspice failed in {deck}: {failure}")
    return done.stdout


def crossing_times(t, v, level, rising):
    return pll.crossings(t, v, level, rising)


# ---------------------------------------------------------------- run 1: the multiplier's clock

def clock_deck(setup, vctrl):
    return setup.cells(["cp_vco"]) + f"""Vdd vdd 0 {{vdd}}
Vib vibs 0 {{vdd}}
Iib vibs ib 10u
Nib1 ib ib nib 0 nmos_rvt nfin=8
Nib2 nib ib 0 0 nmos_rvt nfin=8
Cib ib 0 0.5p
Vc vctrl 0 {vctrl:.6g}
Ven en 0 {{vdd}}
xv en vctrl ib clk vdd 0 cp_vco
Cport clk 0 {C_PORT}
Cdiv clk 0 {C_DIV}
.ic v(xv.r1)=0
"""


def clock_run(setup, vctrl, tag, stats):
    cpu0 = cpu_children()
    data, run = pll.run_ngspice(setup, f"ml_clock{tag}", clock_deck(setup, vctrl), ["v(clk)"],
                                CLOCK_STEP, CLOCK_STOP, method="gear")
    stats.append(run)
    CPU_BY_RUN[f"ml_clock{tag}"] = cpu_children() - cpu0
    t, v = data["time"], data["v(clk)"]
    rises = crossing_times(t, v, setup.vdd / 2, True)
    if len(rises) < 2:
        raise pll.BenchError(f"ml_clock{tag}: cp_vco at {vctrl:.4f} V made {len(rises)} clock edges")
    return 1 / (rises[-1] - rises[-2]), t, v, rises


def multiplier_clock(setup, stats):
    """vctrl near 375 MHz, then the last whole period's rising and falling edges with FLAT_KEEP of
    each flat part: (replayed period's PWL points, te in it, tf in it, figures)."""
    v1 = VC0
    f1, t, v, rises = clock_run(setup, v1, "1", stats)
    tries = [(v1, f1)]
    vc = v1 + (F_CLK - f1) / KV_MULT
    for tag in ("2", "3"):
        if abs(tries[-1][1] / F_CLK - 1) <= F_TOL:
            break
        f, t, v, rises = clock_run(setup, vc, tag, stats)
        tries.append((vc, f))
        (va, fa), (vb, fb) = tries[-2], tries[-1]
        vc = vb + (F_CLK - fb) * (vb - va) / (fb - fa)
    vctrl, f_clk = tries[-1]
    te = rises[-2]
    falls = crossing_times(t, v, setup.vdd / 2, False)
    tf = falls[(falls > te) & (falls < rises[-1])][0]
    low, high = 0.1 * setup.vdd, 0.9 * setup.vdd
    r10 = crossing_times(t, v, low, True)
    r90 = crossing_times(t, v, high, True)
    f90 = crossing_times(t, v, high, False)
    f10 = crossing_times(t, v, low, False)
    rise = r90[r90 > r10[r10 < te][-1]][0] - r10[r10 < te][-1]
    fall = f10[f10 > f90[f90 < tf][-1]][0] - f90[f90 < tf][-1]
    if not (te + 2 * FLAT_KEEP < tf + 1e-15 and tf + 2 * FLAT_KEEP < rises[-1]):
        raise pll.BenchError("the clock's high or low part is shorter than the replay keeps")
    pieces = []
    for start, shift in ((te - FLAT_KEEP, -(te - FLAT_KEEP)), (tf - FLAT_KEEP, -(tf - FLAT_KEEP) + 2 * FLAT_KEEP)):
        keep = (t >= start) & (t < start + 2 * FLAT_KEEP)
        pieces.append(np.c_[t[keep] + shift, v[keep]])
    wave = decimate(np.vstack(pieces), CLOCK_TOL)
    return wave, FLAT_KEEP, 3 * FLAT_KEEP, {"f_clk_hz": f_clk, "vctrl_v": vctrl, "clk_rise_s": rise,
                                           "clk_fall_s": fall, "clock_runs": len(tries)}


def decimate(wave, tol_v):
    """The fewest of the wave's points whose straight lines stay within tol_v of every point: each
    PWL point is a breakpoint, after which ngspice shortens its step, so the run's 5 ps grid of
    points held the latch decks near 1 ps steps everywhere (docs/failures/266)."""
    keep = [0]
    for index in range(2, len(wave)):
        first = keep[-1]
        span = wave[first:index + 1]
        line = np.interp(span[:, 0], [span[0, 0], span[-1, 0]], [span[0, 1], span[-1, 1]])
        if np.max(np.abs(line - span[:, 1])) > tol_v:
            keep.append(index - 1)
    keep.append(len(wave) - 1)
    return wave[keep]


def clock_pwl(wave, cycles):
    """The replayed period, cycles times, as PWL text (points closer than 0.01 ps merged)."""
    period = 4 * FLAT_KEEP
    pairs = []
    for k in range(cycles):
        for time_s, volts in wave:
            stamp = time_s + k * period
            if not pairs or stamp > pairs[-1][0] + 1e-14:
                pairs.append((stamp, volts))
    return "PWL(" + " ".join(f"{a:.7e} {b:.5f}" for a, b in pairs) + ")"


# ---------------------------------------------------------------- run 2: the latch tap

def tap_run(setup, stats):
    body = setup.cells(["out_buffer"]) + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Brp rop 0 v = 0.265 + 0.265*sin(2*pi*{F_RING:.6g}*time)
Brn ron 0 v = 0.265 - 0.265*sin(2*pi*{F_RING:.6g}*time)
xob en rop ron ckp ckn smp smn latp latn vdd 0 out_buffer
Cckp ckp 0 20f
Cckn ckn 0 20f
Csmp smp 0 3f
Csmn smn 0 3f
Clp latp 0 3f
Cln latn 0 3f
"""
    cpu0 = cpu_children()
    data, run = pll.run_ngspice(setup, "ml_tap", body, ["v(latp)", "v(latn)"], TAP_STEP, TAP_STOP)
    CPU_BY_RUN["ml_tap"] = cpu_children() - cpu0
    stats.append(run)
    t, p, n = data["time"], data["v(latp)"], data["v(latn)"]
    diff = p - n
    up, slope_up = rising_with_slope(t, diff)
    down, slope_down = rising_with_slope(t, -diff)
    c1, c2 = up[-2], up[-1]
    if c1 < 1e-9:
        raise pll.BenchError("ml_tap: fewer than two latch-tap periods after 1 ns")
    x = np.arange(TAP_POINTS) / TAP_POINTS
    times = c1 + x * (c2 - c1)
    fall = down[(down > c1) & (down < c2)][0]
    low, high = 0.1 * setup.vdd, 0.9 * setup.vdd
    keep = t > c1 - 0.5 / F_RING
    r10, r90 = crossing_times(t[keep], p[keep], low, True), crossing_times(t[keep], p[keep], high, True)
    f90, f10 = crossing_times(t[keep], p[keep], high, False), crossing_times(t[keep], p[keep], low, False)
    return {"p": np.interp(times, t, p), "n": np.interp(times, t, n), "f_hz": 1 / (c2 - c1),
            "duty": (fall - c1) / (c2 - c1),
            "slope_v_per_s": float((slope_up[-1] + slope_down[(down > c1) & (down < c2)][0]) / 2),
            "rise_s": float(r90[r90 > r10[0]][0] - r10[0]), "fall_s": float(f10[f10 > f90[0]][0] - f90[0])}


def rising_with_slope(t, v):
    index = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    dt = t[index + 1] - t[index]
    dv = v[index + 1] - v[index]
    return t[index] - v[index] * dt / dv, dv / dt


def fourier(values):
    spectrum = np.fft.rfft(values) / len(values)
    k = np.arange(1, TAP_HARMONICS + 1)
    return spectrum[0].real, 2 * np.abs(spectrum[k]), np.angle(spectrum[k])


def series(mean, amp, phase, x):
    k = np.arange(1, len(amp) + 1)
    return mean + np.sum(amp[:, None] * np.cos(2 * np.pi * np.outer(k, x) + phase[:, None]), axis=0)


def series_text(mean, amp, phase, x_expr):
    """The Fourier series as a B-source expression of the phase x (periods)."""
    terms = [f"{mean:.6g}"] + [f"{a:.6g}*cos({2 * np.pi * k:.9g}*x+{p:.6g})".replace("x", x_expr)
                               for k, (a, p) in enumerate(zip(amp, phase), start=1)]
    return " +\n+ ".join(" + ".join(terms[i:i + 3]) for i in range(0, len(terms), 3))


# ---------------------------------------------------------------- run 3: the latch copies

def park_miller_deviates(seed):
    """blk_sa_latch's mismatch deviates of one seed (V), in the order of SEED_NAMES."""
    pm = 2147483647
    x = (seed * 1000003) % pm
    for _ in range(8):
        x = (16807 * x) % pm
    dv = []
    for fins in SEED_FINS:
        x = (16807 * x) % pm
        u1 = x / pm
        x = (16807 * x) % pm
        u2 = x / pm
        dv.append(0.02 / math.sqrt(fins) * math.sqrt(-2 * math.log(u1)) * math.cos(2 * math.pi * u2))
    return dv


def copy_text(i, copy, tap, vdd, te0_ps, period_ps):
    """Sources and the latch instance of copy i; its control is vk{i} (set between cycles)."""
    ctl = f"Vk{i} k{i} 0 {copy['start']:.6g}\n"
    kind = copy["kind"]
    if kind in ("nominal", "seed"):
        ctl += f"Rk{i} k{i} kf{i} {RC_CONTROL[0]}\nCk{i} kf{i} 0 {RC_CONTROL[1]}\n"
        inp, inn = f"{vdd / 2:.6g} + v(kf{i})/2", f"{vdd / 2:.6g} - v(kf{i})/2"
    elif kind == "aperture":
        te = f"({te0_ps:.9g} + v(kc)*{period_ps:.9g})"
        step = (f"min(max(time*1e12 - {te} - v(k{i}) + 0.5, 0), 1)"
                f"*min(max(({te} + {2 * FLAT_KEEP * 1e12 - 20:.6g} - time*1e12)*0.1, 0), 1)")
        sig = f"({-copy['f'] * STEP_AMP:.6g} + {STEP_AMP:.6g}*{step})"
        inp, inn = f"{vdd / 2:.6g} + 0.5*{sig}", f"{vdd / 2:.6g} - 0.5*{sig}"
    else:
        ctl += f"Rk{i} k{i} kf{i} {RC_CONTROL[0]}\nCk{i} kf{i} 0 {RC_CONTROL[1]}\n"
        x = f"((time*1e12 - v(kf{i}))*{tap['f_hz'] * 1e-12:.9g})"
        inp = series_text(*tap["fp"], x)
        inn = series_text(*tap["fn"], x)
    dvt = "".join(f" sal_dvt_{name}={value:.6g}" for name, value in zip(SEED_NAMES, copy.get("dvt", [])))
    # nodesets: the precharged state with clk low and q low (the SR stage holds either state at the
    # operating point; without them the L4 deck's operating point failed at tt, docs/failures/267)
    high = " ".join(f"v(xl{i}.{node})={vdd:.6g}" for node in ("qb", "o1", "o2", "di1", "di2", "ckb"))
    low = " ".join(f"v(xl{i}.{node})=0" for node in ("s", "r", "cki"))
    return (ctl + f"Bp{i} p{i} 0 v = {inp}\nBn{i} n{i} 0 v = {inn}\n"
            f"xl{i} clk p{i} n{i} q{i} vdd 0 sa_latch{dvt}\nCq{i} q{i} 0 1f\n"
            f".nodeset v(q{i})=0 {high} {low}\n")


def vector_lines(name, values):
    """A nutmeg vector, element by element: compose's value list reads "-1 -2" as one difference
    (docs/failures/265)."""
    return [f"let {name} = vector({len(values)})"] + [f"let {name}[{k}] = {v:.12g}" for k, v in enumerate(values)]


def latch_deck(setup, name, copies, wave, tap, ncyc, stats, method="trap"):
    """One transient of ncyc replayed clock cycles; every bisection copy halves its interval each
    cycle, every L4 copy follows its schedule. Returns the decisions (ncyc x copies), each copy's
    final point, the waveforms and the cycles' times."""
    period = 4 * FLAT_KEEP
    te0 = FLAT_KEEP                      # first rising edge's vdd/2 crossing in the replay
    tek_ps = [(te0 + k * period) * 1e12 for k in range(ncyc + 1)]
    tap_period_ps = 1e12 / tap["f_hz"]
    n = len(copies)
    body = setup.cells(["sa_latch"]) + f"Vdd vdd 0 {{vdd}}\nVck clk 0 {clock_pwl(wave, ncyc + 1)}\nVkc kc 0 0\n"
    for i, copy in enumerate(copies):
        body += copy_text(i, copy, tap, setup.vdd, te0 * 1e12, period * 1e12)
    body += f".options method={method} reltol=1e-3 abstol=1e-9 chgtol=1e-16 trtol=1\n"
    lo = [c.get("lo", 0.0) for c in copies]
    hi = [c.get("hi", 0.0) for c in copies]
    sense = [c.get("sense", 0) for c in copies]        # 1: q = 1 moves hi down to m; 0: q = 1 moves lo up
    bis = [1 if c["kind"] != "l4" else 0 for c in copies]
    nodes = " ".join(f"v(q{i})" for i in range(n))
    internal = " ".join(f"v(xl{i}.{node})" for i in range(n) for node in ("o1", "o2", "di1", "di2"))
    stop = [(te0 + k * period + 2 * FLAT_KEEP + STOP_AFTER_FALL) for k in range(ncyc)]
    lines = [f"let vh = {setup.vdd / 2:.6g}"]
    lines += vector_lines("lo", lo) + vector_lines("hi", hi) + vector_lines("sp", sense)
    lines += vector_lines("bis", bis) + vector_lines("tstop", stop)
    for i, copy in enumerate(copies):
        if copy["kind"] == "l4":
            lines += vector_lines(f"sch{i}", copy["schedule_ps"])
    lines += [
        f"let b = vector({n})*0",
        "let u = 0",
        f"let qv = vector({n})*0",
        "let m = (lo + hi)/2",
        "let k = 0",
        "let ok = 1",
        "let ts = tstop[0]",
        f"save {nodes} {internal} v(clk)",
        "stop when time > $&ts",
        f"tran 1p {(ncyc + 1) * period:.6g} 0 {LATCH_STEP:.3g}",
        f"while k < {ncyc}",
        "  if time[length(time) - 1] < ts - 5e-12",
        "    echo \"error: the transient stopped at cycle $&k\"",
        "    let ok = 0",
        "    break",
        "  end",
    ]
    lines += [f"  let qv[{i}] = v(q{i})[length(time) - 1] gt vh" for i in range(n)]
    lines += [
        "  echo \"dec $&k $&qv\"",
        "  let b = qv*sp + (1 - qv)*(1 - sp)",
        "  let hi = bis*(b*m + (1 - b)*hi) + (1 - bis)*hi",
        "  let lo = bis*((1 - b)*m + b*lo) + (1 - bis)*lo",
        "  let m = (lo + hi)/2",
        "  let k = k + 1",
        f"  if k < {ncyc}",
        "    alter vkc dc = $&k",
    ]
    for i, copy in enumerate(copies):
        kind = copy["kind"]
        if kind in ("nominal", "seed", "aperture"):
            lines.append(f"    let u = m[{i}]")
        elif kind in ("rise", "fall"):
            # crossing at te_k + m: d such that the tap's phase there is its crossing's (0 or the fall's)
            shift = 0.0 if kind == "rise" else tap["duty"] * tap_period_ps
            lines += [f"    let u = {tek_ps[0]:.9g} + k*{period * 1e12:.9g} + m[{i}]*1e12 - {shift:.9g}",
                      f"    let u = u - {tap_period_ps:.9g}*floor(u/{tap_period_ps:.9g})"]
        else:
            lines.append(f"    let u = sch{i}[k]")
        lines.append(f"    alter vk{i} dc = $&u")
    lines += [
        "    let ts = tstop[k]",
        "    delete all",
        "    stop when time > $&ts",
        "    resume",
        "  end",
        "end",
        "if ok = 1",
        "  echo \"sim_complete = 1\"",
        "  echo \"fin_lo $&lo\"",
        "  echo \"fin_hi $&hi\"",
        "end",
        "rusage tranpoints",
        f"wrdata {name}.dat {nodes} {internal} v(clk)",
    ]
    cpu0 = cpu_children()
    text = run_deck(setup, name, body, "\n".join(lines))
    CPU_BY_RUN[name] = cpu_children() - cpu0
    if "sim_complete = 1" not in text:
        raise pll.BenchError(f"{name}: the transient did not run through its {ncyc} cycles")
    decisions = np.full((ncyc, n), -1, dtype=int)
    for k, values in re.findall(r"dec (\d+) ([0-9 .eE+-]+)", text):
        decisions[int(k)] = [int(round(float(v))) for v in values.split()]
    if np.any(decisions < 0):
        raise pll.BenchError(f"{name}: a cycle's decisions are missing from the log")
    final = {}
    for key in ("lo", "hi"):
        found = re.search(rf"fin_{key} ([0-9 .eE+-]+)", text)
        final[key] = np.array([float(v) for v in found[1].split()])
    points = re.search(r"(?i)Transient timepoints\s*=\s*(\d+)", text)
    if not points:
        raise pll.BenchError(f"no time point count in {name}.log")
    stats.append({"points": int(points[1]), "sim_ns": stop[-1] * 1e9})
    wave_data = np.loadtxt(setup.dir / f"{name}.dat", skiprows=1)
    return decisions, (final["lo"] + final["hi"]) / 2, final, wave_data, stop


GEAR_RERUNS = []
CPU_BY_RUN = {}               # CPU seconds of each ngspice run, written to ml_cpu.txt in the run folder


def latch_deck_run(setup, name, copies, wave, tap, ncyc, stats):
    """latch_deck with trap; if ngspice stops on a step, once more with gear (docs/failures/146:
    gear damps trap's ringing on regenerating StrongARM nodes), recorded in GEAR_RERUNS."""
    try:
        return latch_deck(setup, name, copies, wave, tap, ncyc, stats)
    except pll.BenchError as error:
        GEAR_RERUNS.append(f"{name}: {error}")
        print(f"model_latch: {name} reruns with gear after: {error}", file=sys.stderr)
        return latch_deck(setup, name, copies, wave, tap, ncyc, stats, method="gear")


def waveform_checks(setup, wave_data, n, decisions, stop, static):
    """The precharge's residue at each later rising edge's 10 % point (largest vdd - v of o1, o2,
    di1, di2 over the copies whose input is still while they precharge, static, and the largest
    o1 - o2 or di1 - di2 difference), and q's changes in the waveform beyond those of the decisions
    read once a cycle. The tap copies are left out of the residue: their inputs keep toggling and
    couple into di1 and di2 through the input pair (up to 39 mV at tt), as in the loop."""
    t = wave_data[:, 0]
    cols = wave_data[:, 1::2]                 # wrdata without a single scale: time, value pairs
    q = cols[:, :n] > setup.vdd / 2
    internal = cols[:, n:5 * n]
    clk = cols[:, -1]
    r10 = crossing_times(t, clk, 0.1 * setup.vdd, True)
    residue = difference = 0.0
    for edge in r10[(r10 > stop[0]) & (r10 < stop[-1])]:
        if not static:
            break
        pairs = internal[np.searchsorted(t, edge)].reshape(n, 2, 2)[static]   # copy, (o, di), (1, 2)
        residue = max(residue, float(np.max(setup.vdd - pairs)))
        difference = max(difference, float(np.max(np.abs(pairs[:, :, 0] - pairs[:, :, 1]))))
    start = np.searchsorted(t, stop[0])
    changes = int(np.sum(q[start + 1:] != q[start:-1]))
    read = int(np.sum(decisions[1:] != decisions[:-1]))
    return residue, difference, changes - read


def l4_streams(tap_period, duty, delay, rng):
    """NL4 streams of L4_SAMPLES samples, the 375 MHz latch at N = 14: the jitter-free phase at the
    sampling instant (te + delay) falls 11.905 ps a sample, through one crossing (falling for even
    copies, rising for odd) between the stream's last two samples, at a place inside the step that
    moves by 1/8 step from copy pair to copy pair; each sample's edges are late by its jitter
    (phase - j / T). 'phase' is the tap's phase at the clock's edge te, 'at_sample' at te + delay."""
    step = L4_STEP / tap_period
    streams = []
    for c in range(NL4):
        cross = duty if c % 2 == 0 else 1.0
        place = ((c // 2) + 0.5) / (NL4 // 2)
        clean = cross + (place + L4_SAMPLES - 2 - np.arange(L4_SAMPLES)) * step
        jitter_s = JITTER * rng.standard_normal(L4_SAMPLES)
        at_sample = clean - jitter_s / tap_period
        streams.append({"clean": clean, "jitter_s": jitter_s, "at_sample": at_sample,
                        "phase": at_sample - delay / tap_period})
    return streams


def tap_sign(phase, duty):
    return (np.mod(phase, 1.0) < duty).astype(int)


def bisection_copies(tap, tap_period):
    copies = [{"kind": "nominal", "lo": -OFFSET_SPAN, "hi": OFFSET_SPAN, "sense": 1}]
    for seed in range(1, NSEEDS + 1):
        copies.append({"kind": "seed", "seed": seed, "dvt": park_miller_deviates(seed),
                       "lo": -SEED_SPAN, "hi": SEED_SPAN, "sense": 1})
    for f in (0.9, 0.1):
        copies.append({"kind": "aperture", "f": f, "lo": TAU_SPAN[0] * 1e12, "hi": TAU_SPAN[1] * 1e12, "sense": 0})
    copies.append({"kind": "rise", "lo": TAU_SPAN[0], "hi": TAU_SPAN[1], "sense": 0})
    copies.append({"kind": "fall", "lo": TAU_SPAN[0], "hi": TAU_SPAN[1], "sense": 1})
    for c in copies:
        c["start"] = (c["lo"] + c["hi"]) / 2
        if c["kind"] in ("rise", "fall"):
            shift = 0.0 if c["kind"] == "rise" else tap["duty"] * tap_period
            c["start"] = ((FLAT_KEEP + c["start"] - shift) % tap_period) * 1e12
    return copies


def measure(setup, stats, p=None):
    """Runs 1-3 at the corner; adds p["latch"] (schema above) to p and returns it."""
    p = {} if p is None else p
    GEAR_RERUNS.clear()
    CPU_BY_RUN.clear()
    cpu0 = cpu_children()
    wave, _, _, clock = multiplier_clock(setup, stats)
    tap = tap_run(setup, stats)
    x = np.arange(TAP_POINTS) / TAP_POINTS
    tap["fp"], tap["fn"] = fourier(tap["p"]), fourier(tap["n"])
    fit_v = max(float(np.max(np.abs(series(*tap["fp"], x) - tap["p"]))),
                float(np.max(np.abs(series(*tap["fn"], x) - tap["n"]))))
    tap_period, duty = 1 / tap["f_hz"], tap["duty"]

    # ---- the bisection deck
    copies = bisection_copies(tap, tap_period)
    dec_b, final_b, ends_b, wave_b, stop_b = latch_deck_run(setup, "ml_latch_bis", copies, wave, tap, NCYC, stats)
    for i, c in enumerate(copies):
        for key in ("lo", "hi"):
            if abs(ends_b[key][i] - c[key]) <= 1e-6 * abs(c["hi"] - c["lo"]):
                raise pll.BenchError(f"ml_latch_bis: copy {i} ({c['kind']}) never moved its {key} end: "
                                     "its threshold lies outside the bisection's window")
    offset_nom = final_b[0]
    seeds = final_b[1:1 + NSEEDS]
    tau_90, tau_10 = final_b[1 + NSEEDS] * 1e-12, final_b[2 + NSEEDS] * 1e-12
    t_rise, t_fall = final_b[3 + NSEEDS], final_b[4 + NSEEDS]
    delay = (t_rise + t_fall) / 2
    aperture = tau_10 - tau_90
    sigma_t = aperture / GAUSS_10_90
    offset_sigma = float(np.std(seeds, ddof=1))

    # ---- the L4 deck, placed with the delay just measured
    streams = l4_streams(tap_period, duty, delay, np.random.default_rng(JITTER_SEED))
    l4 = []
    te = FLAT_KEEP + np.arange(L4_SAMPLES) * 4 * FLAT_KEEP
    for s in streams:
        d_ps = ((te - s["phase"] * tap_period) % tap_period) * 1e12
        l4.append({"kind": "l4", "schedule_ps": list(d_ps), "start": float(d_ps[0])})
    dec_l, _, _, wave_l, stop_l = latch_deck_run(setup, "ml_latch_l4", l4, wave, tap, L4_SAMPLES, stats)
    static = [i for i, c in enumerate(copies) if c["kind"] in ("nominal", "seed", "aperture")]
    res_b, diff_b, glitch_b = waveform_checks(setup, wave_b, len(copies), dec_b, stop_b, static)
    _, _, glitch_l = waveform_checks(setup, wave_l, len(l4), dec_l, stop_l, [])
    cpu1 = cpu_children()

    # ---- L4: the transistor decisions against the jitter-free sign and an ideal sampler
    crossings = changes_q = changes_ideal = unlike_ideal = 0
    nearest, unlike_far = 1.0, 0.0
    for s, q in zip(streams, dec_l.T):
        clean, ideal = tap_sign(s["clean"], duty), tap_sign(s["at_sample"], duty)
        crossings += int(np.sum(clean[1:] != clean[:-1]))
        changes_q += int(np.sum(q[1:] != q[:-1]))
        changes_ideal += int(np.sum(ideal[1:] != ideal[:-1]))
        unlike_ideal += int(np.sum(q != ideal))
        frac = np.mod(s["at_sample"], 1.0)
        distance_s = np.minimum.reduce([frac, np.abs(frac - duty), 1 - frac]) * tap_period
        nearest = min(nearest, float(np.min(distance_s)))
        if np.any(q != ideal):
            unlike_far = max(unlike_far, float(np.max(distance_s[q != ideal])))
    extra = (changes_q - crossings) / crossings
    extra_ideal = (changes_ideal - crossings) / crossings
    stray = max(extra, 0.0) / 2
    lat = {
        "corner": setup.corner,
        "delay_s": float(delay), "aperture_s": float(aperture), "sigma_t_s": float(sigma_t),
        "tau_90_s": float(tau_90), "tau_10_s": float(tau_10),
        "offset_nom_v": float(offset_nom), "offset_sigma_v": offset_sigma,
        "offset_seeds_v": [float(v) for v in seeds],
        "tap_slope_v_per_s": tap["slope_v_per_s"], "tap_duty": float(duty),
        "stray_per_crossing": float(stray), "stray_crossings": int(crossings),
        "stray_bound_per_crossing": float(3.0 / crossings if stray == 0 else stray + 2 * math.sqrt(stray / crossings)),
        "f_clk_hz": float(clock["f_clk_hz"]), "clk_rise_s": float(clock["clk_rise_s"]),
        "clk_fall_s": float(clock["clk_fall_s"]), "tap_rise_s": tap["rise_s"], "tap_fall_s": tap["fall_s"],
        "f_tap_hz": float(tap["f_hz"]),
    }
    p["latch"] = lat

    # ---- model/latch.py's sign sampler with this p["latch"] on the same jittered streams
    rng = np.random.default_rng(SAMPLER_SEED)
    unlike = 0
    expected = 0.0
    for s, q in zip(streams, dec_l.T):
        model_q = latch_model.decide(p, s["at_sample"], tap["f_hz"], offset_nom / tap["slope_v_per_s"], rng)
        unlike += int(np.sum(model_q != q))
        # the sampler's own share: each sample's chance that its time noise carries it over the
        # nearest crossing, Phi(-distance / sigma_t)
        frac = np.mod(s["at_sample"], 1.0)
        distance_s = np.minimum.reduce([frac, np.abs(frac - duty), 1 - frac]) * tap_period
        expected += float(np.sum([0.5 * math.erfc(d / sigma_t / math.sqrt(2)) for d in distance_s]))

    pll.figure("latch_f_clk_mhz", clock["f_clk_hz"] / 1e6)
    pll.figure("latch_vctrl_v", clock["vctrl_v"])
    pll.figure("latch_clk_rise_ps", clock["clk_rise_s"] * 1e12)
    pll.figure("latch_clk_fall_ps", clock["clk_fall_s"] * 1e12)
    pll.figure("latch_tap_rise_ps", tap["rise_s"] * 1e12)
    pll.figure("latch_tap_fall_ps", tap["fall_s"] * 1e12)
    pll.figure("latch_tap_slope_v_per_ns", tap["slope_v_per_s"] * 1e-9)
    pll.figure("latch_tap_duty_pct", duty * 100)
    pll.figure("latch_tap_fit_mv", fit_v * 1e3)
    pll.figure("latch_delay_ps", delay * 1e12)
    pll.figure("latch_tap_offset_ps", (t_rise - t_fall) / 2 * 1e12)
    pll.figure("latch_tau_90_ps", tau_90 * 1e12)
    pll.figure("latch_tau_10_ps", tau_10 * 1e12)
    pll.figure("latch_aperture_ps", aperture * 1e12)
    pll.figure("latch_offset_nom_mv", offset_nom * 1e3)
    for seed, value in enumerate(seeds, start=1):
        pll.figure(f"latch_offset_seed{seed:02d}_mv", value * 1e3)
    pll.figure("latch_offset_sigma_mv", offset_sigma * 1e3)
    pll.figure("latch_offset_3sigma_mv", 3 * offset_sigma * 1e3)
    pll.figure("latch_offset_sigma_ps", offset_sigma / tap["slope_v_per_s"] * 1e12)
    pll.figure("latch_sigma_t_ps", sigma_t * 1e12)
    pll.figure("latch_l4_crossings", crossings)
    pll.figure("latch_l4_stray_per_crossing", extra)
    pll.figure("latch_l4_ideal_stray_per_crossing", extra_ideal)
    pll.figure("latch_l4_unlike_ideal", unlike_ideal)
    pll.figure("latch_l4_nearest_ps", nearest * 1e12)
    pll.figure("latch_l4_unlike_ideal_max_ps", unlike_far * 1e12)
    pll.figure("latch_unlike_sampler", unlike)
    pll.figure("latch_unlike_sampler_expected", expected)
    pll.figure("latch_stray_bound_per_crossing", lat["stray_bound_per_crossing"])
    pll.figure("latch_precharge_mv", res_b * 1e3)
    pll.figure("latch_precharge_diff_mv", diff_b * 1e3)
    pll.figure("latch_gear_reruns", len(GEAR_RERUNS))
    pll.figure("latch_q_glitches", glitch_b + glitch_l)
    pll.figure("latch_jitter_seed", JITTER_SEED)
    pll.figure("latch_cpu_s", cpu1 - cpu0)
    (setup.dir / "ml_cpu.txt").write_text("".join(f"{k} {v:.2f}\n" for k, v in CPU_BY_RUN.items()))
    return p


def main():
    setup = pll.Setup(__doc__.split("\n")[0])
    if setup.extra:
        raise pll.BenchError(f"unknown arguments {setup.extra}")
    stats = []
    p = measure(setup, stats)
    (setup.dir / "latch_params.json").write_text(json.dumps(p["latch"], indent=1) + "\n")
    pll.simulation_figures(stats)


if __name__ == "__main__":
    pll.bench_main(main, "model_latch")
