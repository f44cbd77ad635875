#!/usr/bin/env python3
"""loop: the whole main loop of flaxlock on transistors, at one corner, locking at 5.6 GHz; its power
by block, and its response to a 20 ps reference step.

The sign-off bench `loop` is `python3 benches/model.py --loop`, which runs the model bench's block
runs and model first and then measure() here, and compares the step with the model's (model.py's
docstring). Run alone by hand (`python3 benches/loop.py --corner tt`), this file prints the same
loop figures without the model; `--n 12` or `--n 13` locks at 4.8 or 5.2 GHz instead (nsel follows N).

Holds every main-loop block (cgm_bias, ldo, ring, out_buffer, ss_pulser, ss_sampler, gm_pump,
loop_filter) with the tracking loop off: no latches, multipliers or logic, fll_up = fll_dn = 0,
boost low, nsel for N = 14, trk at mid-travel (trk0..trk5 high), trk_fast low. The band and the
control voltage are preset within the lock-in range of 5.6 GHz, and the reference starts with a
phase error of 30 ps or more. Conditions: the corner's vdd, temperature, rfac and cfac; ckp and
ckn each drive 20 fF, the latch tap 3 fF a side (three sa_latch inputs, 0.47 fF each by
blk_sa_latch, and wire), lat400 3 fF (the q400 latch's clk pin, 0.77 fF, and its wire). sa_latch
is simulated in a run of its own (step 4).

Two probes (design review W1 and W8):
  - a replica ss_sampler in the loop's netlist (same cell, 0.65 fF of pump input and the local wire
    on each hold node), its gate an ideal copy of smp_pulse (a unity voltage-controlled source, so it
    loads nothing), fed by an ideal differential ramp of the tap's slope S and common mode (both
    measured in step 2), crossing zero at the pulse's vdd/2 fall each reference cycle: its held value
    h over S is the switch's actual opening against that fall, every cycle;
  - the q400 sa_latch's sampling point: one sa_latch, its clk an ideal pulse with lat400's rise time
    and its inputs an ideal complementary 0/vdd edge with the latch tap's rise time (both measured
    in step 2), the edge stepping by LATCH_SWEEP from one clock to the next: where q turns from 1 to
    0 is the latch's sampling point after its clk's vdd/2 rise. q400 samples the loop's latch tap at
    lat400's vdd/2 rise plus that point, and takes the tap's sign there (the latch's 2-4 ps aperture
    and its offset are not counted in q400's value; the margin shows how far they may go). Inside the
    whole-loop transient the latch stopped the solver (failure note 080).

Each block's vdd pin is on a 0 V sense source of its own (Vs_ldo, Vs_buf, Vs_pul, Vs_smp, Vs_pump);
the node vdd itself feeds cgm_bias alone (its instance line is shared with the other benches), so cgm_bias's draw
is Vdd's less theirs. The ring runs on vreg, so the ldo's draw holds the ring's. The replica
sampler (a probe) has a supply of its own, in no figure.

Steps:
  1. preset: a binary search over the band code (ring, ldo, cgm_bias, out_buffer; vctrl held by a
     source at 0.20, 0.325 and 0.45 V) finds the band whose control voltage for 5.6 GHz lies nearest
     the middle of the usable range; two settled points 15 mV either side of the estimate then give
     that voltage to about 1 MHz (a preset several MHz off leaves a slow tail: the zero at f_c/4);
     the refine run starts the ldo's Cx at the search's pass gate and reads the pass gate at that
     voltage, which the phase and loop runs then take as Cx's start (ldo_settled: with Cx at the
     operating point's value, vreg crept by 0.45 mV and the ring by 4.5 MHz over 200 ns at tt, and
     the phase error was still moving when the step came, failure note 318);
  2. phase: the whole loop with the pump disabled (en low) for T_EN, to find the ring's phase there,
     so that the reference can be placed 40 ps from the lock point; the same run gives the pulser's
     delays from the reference edge, the tap's slope and common mode at its rising crossings and
     the latch tap's rise time, which set the probes' sources;
  3. the whole loop, pump enabled at T_EN, at STEP (3.5 ps): locked by T_EN + T_LOOP, the locked
     window being the 100 ns before then; then, a quarter period after the next reference edge
     (step_time), every reference edge REF_STEP (20 ps) later (model_match; also design review W8's
     step), and RESPONSE_CYCLES sampling instants after it. The issue asked the step at 1 ps steps;
     a second transient at 1 ps from this run's state does not work (the ring's numerical frequency
     moves by about 1400 ppm with the step size, a frequency step the loop must re-acquire), and 1 ps
     over the whole run costs about three times as much (failure note 231): by hand, `--step-ps 1`
     runs the whole bench at 1 ps as a check;
  4. the latch run (above), 61 clocks at 1 ps steps;
  5. power runs of the blocks that draw while locked but are not in the loop's deck (L5):
     vc_monitor (both comparators clocked by an ideal ref25, vctrl, vth_lo and vth_hi at the locked
     loop's values), ref_div16 (400 MHz in; it has no enable and the reference runs while locked),
     both cp_mult with en low (their start-up replica, docs/failures/059, stopped by its timer as in
     lock, docs/failures/171; ib as the whole loop's cgm_bias gives each pin, read from its 30 kOhm
     load in step 3). ref_div16 and
     cp_mult are made of kit cells: signoff's netlist holds them; by hand they are taken from the
     kit's netlist with each device as an N line (as signoff writes them);
Prints (rows lock_tt, power, ref_spur; model_match's step_error_pct is model.py's):
  locked          1 when the mean phase error of the locked window is within +-10 ps and no cycle
                  slipped in it
  phase_err0_ps   the phase error at the first sampling instant after the pump is enabled
  phase_err_ps    the mean phase error of the locked window; phase_err_pp_ps, its peak-to-peak
                  there; slips, cycles before the step whose error jumped by half a period or more
  lock_ns         the time after enabling from which |phase error| stays within 10 ps (to the
                  locked window's end)
  static_offset_ps  the switch's actual opening less smp_pulse's vdd/2 fall, mean over the locked
                  window (negative: the switch opens early): the sampler's own static offset (W1),
                  which the phase error no longer contains; static_offset_pp_ps, its peak-to-peak there
  phase_err_fall_ps  the mean phase error of that window taken from the vdd/2 fall instead (the
                  earlier definition): phase_err_ps + static_offset_ps
  switch_check_ps  the same opening found from the loop's own sampler: the time at which smp - smn
                  had the value that vsp - vsn holds 15 ps after the fall, less the fall, mean over
                  the cycles of the locked window whose tap crosses within 30 ps of the fall
                  (switch_check_cycles of them; 0 cycles and no switch_check_ps when none does)
  power_<block>_mw  each block's supply power, locked (design review L5): cgm_bias, ldo (with the
                  ring on vreg), out_buffer (ckp, ckn 20 fF each), ss_pulser, ss_sampler, gm_pump over
                  the locked window from their sense sources; sa_latch (the q400 latch: the latch
                  run's energy over its clocks, one decision a reference cycle), vc_monitor (one
                  ref25 cycle), ref_div16 (16 reference cycles), cp_mult375 and cp_mult425 (en low,
                  one ref25 cycle) from step 5's runs
  power_mw        their sum: everything on transistors that runs or draws while locked. The logic's
                  share is not in it: it comes with the flow's power report, once the flow exists
  ib_m375_ua, ib_m425_ua  cgm_bias's multiplier pins into their 30 kOhm loads, the locked window's mean
  spur_dbc        reference spur from the ring's edges (outp - outn rising) over the last 64
                  reference cycles of the locked window
  lat400_locked_ps  lat400's vdd/2 rise less smp_pulse's vdd/2 fall, mean over the run
  latch_sample_ps  the q400 latch's sampling point after its clk's vdd/2 rise (the latch run: the
                  middle between its last 1 and its first 0, LATCH_SWEEP[1] apart); latch_sweep_flips,
                  how often its q changed over the sweep (1 for a clean turn)
  q400_after_crossing_ps  q400's sampling point (lat400 + latch_sample_ps) less the rising crossing
                  of smp - smn nearest the same cycle's vdd/2 fall, mean over the locked window
  q400_margin_ps  the least distance from q400's sampling point to the nearest crossing of latp -
                  latn (either way) over the locked window; q400, its value there (the tap's sign at
                  that point); q400_toggles, how often it changed there
  step_baseline_ps  the mean phase error of the PRE_CYCLES sampling instants before the step
  step_err_max_ps  the largest |phase error| after the step
  step_first_ps, step_peak_ps, step_peak_ns, step_settle_ns  the transistors' response (phase error
                  less step_baseline_ps, at each sampling instant after the step): its first value,
                  its overshoot (largest value of the sign opposite to the first's) and when, and the
                  time after which it stays within 1 ps (not printed if it does not within the run)
  q400_margin_step_ps, q400_toggles_step  the same margin and changes from the last cycle before the
                  step on, through the 20 ps step (W8 asked a 10 ps step to leave q400 constant)
  f_ring_ghz, vctrl_v (the locked window's mean), band, vctrl_preset_v, ldo_gate_preset_v (the pass
                  gate that sets Cx's start, step 1)
  (and, by hand, sim_time_ns, sim_steps)
The phase error is the time from the switch's actual opening (above) to the nearest rising zero
crossing of smp - smn: what the detector sees, the pump's and the sampler's charge offsets included,
the switch's early opening not. A probe out of its range (held value beyond 0.8 of the ramp, no
1-to-0 turn in the latch sweep) ends the bench with exit status 1.
The latch tap's loads, lat400's and the replica's are design values, not taken from another bench.
"""

import re
from pathlib import Path

import numpy as np

import pll

F_REF = 400e6
N = 14
F_TARGET = N * F_REF
T_REF = 1 / F_REF
T_EN = 10e-9           # pump held off while the ring and the ldo settle from the operating point
T_LOOP = 220e-9        # lock (within 10 ps in about 40 ns from a 40 ps step at f_c = 6.1 MHz, with the
                       # preset within about 1 MHz), then 160 ns: the spur's 64 reference cycles, the
                       # last 100 ns of which are the locked window
STEP = 3.5e-12         # largest time step: 51 points a 5.6 GHz cycle
ERR_START = -40e-12    # reference placed so that the ring's crossing comes 40 ps before the sampling instant
LOCK_WINDOW = 100e-9
SPUR_CYCLES = 64
V_PRESET = (0.20, 0.325, 0.45)
SEARCH_T0 = 1.5e-9     # the band search's settling before its first point: it only has to pick the band
SEARCH_DWELL = 1.2e-9  # one point of the band search: five or more periods measured
REFINE_DV = 0.015      # refinement points either side of the search's estimate
REFINE_T0 = 8e-9       # the ldo and out_buffer's tap reference settle from the operating point
REFINE_DWELL = 3e-9
REFINE_WINDOW = 1.5e-9
REF_STEP = 20e-12      # the model_match step after the locked window (also W8's step: q400 must not change)
PRE_CYCLES = 8         # the step's baseline: the mean phase error of this many cycles before it (20 ns;
                       # the 3.5 ps step leaves about +-0.15 ps of numerical scatter on each, failure note 231)
RESPONSE_CYCLES = 100  # sampling instants after the step, 250 ns: a 20 ps step at f_c 6.1 MHz overshoots
                       # near 90 ns and comes within 1 ps near 210 ns (model/loop_gain.py, tt)
RAMP_AMP = 0.15        # replica sampler: differential ramp from -RAMP_AMP to +RAMP_AMP at the tap's
                       # slope, +-31 ps at 4.8 V/ns around the fall (the opening is 4-9 ps early)
HOLD_READ = 150e-12    # replica's held value read this long after the fall (its switch long off)
CHECK_READ = 15e-12    # the loop's own vsp - vsn read this long after the fall (before the pump starts)
LATCH_SWEEP = (2e-12, 0.5e-12, 61)  # latch run: first edge delay after the clock, step, count (2-32 ps)
LATCH_CLOCK = 1.25e-9  # latch run's clock period: the latch resolves and precharges well within it
Q_READ = 0.5e-9        # the latch run's q is read this long after its clock's rise (it resolves in 0.1 ns)
LATCH_STEP = 1e-12     # the latch run's largest step: the StrongARM regenerates in 2 ps (failure note 080)
IB_LOAD = 30e3         # common()'s loads on the multipliers' bias pins: ib = v / IB_LOAD
VCMON_STEP = 50e-12    # vc_monitor run: as blk_vc_monitor's power run (failure note 063)
KIT_STEP = 50e-12      # ref_div16 and cp_mult runs: as blk_ref_div16 and blk_cp_mult
KIT_OPTIONS = ".options klu chgtol=1e-19 trtol=1\n"   # as blk_cp_mult (docs/failures/056, 057, 058)
DIV_WINDOW = (45.5e-9, 85.5e-9)   # ref_div16 run: 16 whole reference cycles, 40 ns after the first ref edge
MULT_WINDOW = (20e-9, 60e-9)      # cp_mult run: one ref25 cycle once vdd is up
F_REF25 = F_REF / 16
BLOCKS = ["cgm_bias", "ldo", "ring", "out_buffer", "ss_pulser", "ss_sampler", "gm_pump", "loop_filter"]
OSC_BLOCKS = ["cgm_bias", "ldo", "ring", "out_buffer"]
# what runs or draws while locked (L5), each with a power figure: the ldo's holds the ring's, which
# runs on vreg; the q400 sa_latch, vc_monitor, ref_div16 and both cp_mult (en low) in runs of their own
POWER_BLOCKS = ["cgm_bias", "ldo", "out_buffer", "ss_pulser", "ss_sampler", "gm_pump", "sa_latch", "vc_monitor",
                "ref_div16", "cp_mult375", "cp_mult425"]


def bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def common(setup, code):
    """Supply, bias, ldo, ring and buffer with their loads; the band code as fixed levels."""
    b4, b3, b2, b1, b0 = bits(code)
    return f"""
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vb4 b4 0 {{{b4}*vdd}}
Vb3 b3 0 {{{b3}*vdd}}
Vb2 b2 0 {{{b2}*vdd}}
Vb1 b1 0 {{{b1}*vdd}}
Vb0 b0 0 {{{b0}*vdd}}
Vtrkh trkh 0 {{vdd}}
Vtrkl trkl 0 0
Vtrkf trk_fast 0 0
xbias en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd 0 cgm_bias
Rbuf ib_buf 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
Rvlo vth_lo 0 10meg
Rvhi vth_hi 0 10meg
* each block's vdd through a 0 V sense source of its own (power by block, design review L5); the
* node vdd itself feeds cgm_bias alone, so cgm_bias's draw is Vdd's less the sense sources'
Vs_ldo vdd vdd_ldo 0
Vs_buf vdd vdd_buf 0
xldo en vref ib_ldo vreg vdd_ldo 0 ldo
xring en vctrl b4 b3 b2 b1 b0 trkl trkl trkl trkl trkl trkl trkh trkh trkh trkh trkh trkh trk_fast outp outn vreg 0 ring
xbuf en outp outn ckp ckn smp smn latp latn vdd_buf 0 out_buffer
Cckp ckp 0 20f
Cckn ckn 0 20f
Clatp latp 0 3f
Clatn latn 0 3f
Cw_vref vref 0 {{cw}}
Cw_vreg vreg 0 {{cw}}
Cw_outp outp 0 {{cw}}
Cw_outn outn 0 {{cw}}
Cw_smp smp 0 {{cw}}
Cw_smn smn 0 {{cw}}
Cw_vctrl vctrl 0 {{cw}}
"""


def start_ring(setup, ldo_gate=None):
    """Initial conditions that start the ring away from its metastable point; with ldo_gate (V),
    the ldo's slow node at its value with the ring running (ldo_settled)."""
    lines = [".ic v(outp)=0 v(outn)=0.5"]
    if not setup.signoff and "ring" in setup.behav:
        lines.append(".ic v(xring.x)=1 v(xring.y)=0")
    return "\n".join(lines) + "\n" + ldo_settled(setup, ldo_gate)


def ldo_settled(setup, ldo_gate):
    """The ldo's Cx node (xr, between Rx and Cx) at its value with the ring running. At DC Rx
    carries no current, so xr settles to the pass gate o; but the operating point holds the ring
    stopped, drawing 3-4 % less than running (4.82 against 4.99 mA at tt), and Cx then settles
    through Rx Cx's doublet for about 200 ns after the ring starts: vreg creeps by 0.45 mV and the
    ring by 4.5 MHz at tt, with vctrl held (failure note 318). In the loop that creep is a frequency
    ramp the loop tracks with a moving phase error, which was still moving when the step came.
    ldo_gate is o read from a run with the ring running at this band and vctrl; the ldo's own
    amplifier sets o within a few ns. None (or a behavioural ldo, by hand): no initial condition."""
    if ldo_gate is None or "ldo" in setup.behav:
        return ""
    return f".ic v(xldo.xr)={ldo_gate:.6f}\n"


def ldo_gate_vector(setup):
    """The pass gate's vector in a run with the ring running (none for a behavioural ldo)."""
    return [] if "ldo" in setup.behav else ["v(xldo.o)"]


def mean_between(t, v, t0, t1):
    """Mean of v over [t0, t1] (time-weighted)."""
    inside = (t >= t0) & (t <= t1)
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def preset(setup, stats):
    """Binary search over the band code: returns (code, vctrl for F_TARGET, the ldo's pass gate
    there with the ring running, for ldo_settled; None for a behavioural ldo)."""
    low, high, tried = 0, 31, {}
    dwell = SEARCH_DWELL

    def measure(code):
        points = [(0.0, V_PRESET[0])]
        for index, volts in enumerate(V_PRESET):
            if index:
                points.append((SEARCH_T0 + index * dwell + 50e-12, volts))
            points.append((SEARCH_T0 + (index + 1) * dwell, volts))
        pwl = " ".join(f"{time:.6g} {volts}" for time, volts in points)
        body = setup.cells(OSC_BLOCKS) + common(setup, code) + f"Vc vctrl 0 PWL({pwl})\nRpump ib_pump 0 30k\nRsspd ib_sspd 0 30k\n" + start_ring(setup)
        stop = SEARCH_T0 + len(V_PRESET) * dwell
        data, run = pll.run_ngspice(setup, f"preset_b{code:02d}", body, ["v(outp)", "v(outn)"] + ldo_gate_vector(setup), STEP, stop)
        stats.append(run)
        t, diff = data["time"], data["v(outp)"] - data["v(outn)"]
        windows = [(SEARCH_T0 + index * dwell + 0.3e-9, SEARCH_T0 + (index + 1) * dwell - 0.05e-9) for index in range(len(V_PRESET))]
        freqs = [pll.frequency(t, diff, 0.0, *window) for window in windows]
        slope, offset = np.polyfit(V_PRESET, freqs, 1)
        # the pass gate at the middle point (0.325 V), the refine run's start for the ldo's Cx
        gate = mean_between(t, data["v(xldo.o)"], *windows[1]) if ldo_gate_vector(setup) else None
        tried[code] = ((F_TARGET - offset) / slope, freqs, gate)
        return tried[code][0]

    while high - low > 1:
        middle = (low + high) // 2
        if measure(middle) > V_PRESET[1]:  # needs a control voltage above mid: the band is too slow
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in tried:
            measure(code)
    code = min((low, high), key=lambda one: abs(tried[one][0] - V_PRESET[1]))
    vctrl = tried[code][0]
    if not 0.15 <= vctrl <= 0.50:
        raise pll.BenchError(f"no band reaches {F_TARGET / 1e9:g} GHz inside 0.15-0.50 V: band {code} needs {vctrl:.3f} V "
                             f"(band {low}: {tried[low][1][1] / 1e9:.3f} GHz, band {high}: {tried[high][1][1] / 1e9:.3f} GHz at 0.325 V)")
    return (code,) + refine(setup, code, vctrl, tried[code][2], stats)


def refine(setup, code, estimate, gate, stats):
    """The control voltage for F_TARGET on this band, to within about 1 MHz: the search's three
    points are 125 mV apart and taken 2 ns after the operating point, so Kv's curvature and the
    ldo's and out_buffer's settling leave several MHz. Two points REFINE_DV either side of the
    estimate, the first after REFINE_T0 of settling, are interpolated instead. The ldo's Cx starts
    at the search's pass gate (gate, at 0.325 V; ldo_settled), so that the frequencies are read
    on a settled vreg. Returns (vctrl, the pass gate interpolated to it, or None)."""
    low, high = estimate - REFINE_DV, estimate + REFINE_DV
    stop = REFINE_T0 + REFINE_DWELL
    body = (setup.cells(OSC_BLOCKS) + common(setup, code)
            + f"Vc vctrl 0 PWL(0 {low:.6f} {REFINE_T0:.6g} {low:.6f} {REFINE_T0 + 50e-12:.6g} {high:.6f})\n"
            + "Rpump ib_pump 0 30k\nRsspd ib_sspd 0 30k\n" + start_ring(setup, gate))
    data, run = pll.run_ngspice(setup, f"refine_b{code:02d}", body, ["v(outp)", "v(outn)"] + ldo_gate_vector(setup), STEP, stop)
    stats.append(run)
    t, diff = data["time"], data["v(outp)"] - data["v(outn)"]
    windows = (REFINE_T0 - REFINE_WINDOW, REFINE_T0 - 0.02e-9), (stop - REFINE_WINDOW, stop - 0.02e-9)
    f_low, f_high = (pll.frequency(t, diff, 0.0, *window) for window in windows)
    share = (F_TARGET - f_low) / (f_high - f_low)
    vctrl = low + share * (high - low)
    if not ldo_gate_vector(setup):
        return vctrl, None
    gate_low, gate_high = (mean_between(t, data["v(xldo.o)"], *window) for window in windows)
    return vctrl, gate_low + share * (gate_high - gate_low)


def pwl(name, node, points):
    """A PWL voltage source over several lines, from (time, volts) pairs."""
    lines = [f"{name} {node} 0 PWL(0 {points[0][1]:.6g}"] + [f"+ {time:.12g} {volts:.6g}" for time, volts in points[1:]]
    return "\n".join(lines) + ")\n"


def reference(ref_delay, step=None, vdd=None, stop=None):
    """The 400 MHz reference; with step = (time, delay), every rising edge from that time on comes a
    further delay later (a PWL of the same 20 ps edges up to stop: a behavioural switch between two
    pulse sources stopped the solver, as did one for the replica latch's input)."""
    pulse = "PULSE(0 {{vdd}} {delay:.6g} 20p 20p " + f"{T_REF / 2 - 20e-12:.6g} {T_REF:.6g})"
    if not step:
        return f"Vref ref 0 {pulse.format(delay=ref_delay)}\n"
    points, cycle = [(0.0, 0.0)], 0
    while ref_delay + cycle * T_REF < stop:
        start = ref_delay + cycle * T_REF + (step[1] if ref_delay + cycle * T_REF >= step[0] else 0.0)
        points += [(start, 0.0), (start + 20e-12, vdd), (start + T_REF / 2, vdd), (start + T_REF / 2 + 20e-12, 0.0)]
        cycle += 1
    return pwl("Vref", "ref", points)


def ref_mid(ref_delay, cycle):
    """The reference's vdd/2 rise of a cycle (20 ps edges), before any step."""
    return ref_delay + 10e-12 + cycle * T_REF


# The replica sampler's sources while their timing is not known yet (step 2): held at 0.3 V; its
# output is not read then.
IDLE_PROBES = "Vrsp rsp 0 0.3\nVrsn rsn 0 0.3\n"


def probe_sources(ref_delay, timing):
    """The replica sampler's ramp for the closed loop, from the phase run's timing (see the
    docstring): returns (netlist lines, the ramp's crossing in cycle 0, the ramp's slope)."""
    rise = 2 * RAMP_AMP / timing["slope"]
    cross0 = ref_mid(ref_delay, 0) + timing["smp"]
    low, high = timing["cm"] - RAMP_AMP / 2, timing["cm"] + RAMP_AMP / 2
    shape = f"{cross0 - rise / 2:.6g} {rise:.6g} 0.3n 1n {T_REF:.6g}"
    lines = [f"Vrsp rsp 0 PULSE({low:.6f} {high:.6f} {shape})", f"Vrsn rsn 0 PULSE({high:.6f} {low:.6f} {shape})"]
    return "\n".join(lines) + "\n", cross0, 2 * RAMP_AMP / rise


def latch_run(setup, timing, stats):
    """The latch's sampling point after its clk's vdd/2 rise (s): one sa_latch on its own, its clk an
    ideal pulse of lat400's rise time (0 to vdd, LATCH_CLOCK a period), its inputs an ideal
    complementary 0/vdd edge of the latch tap's rise time whose crossing steps through LATCH_SWEEP
    from one clock to the next, at LATCH_STEP. Returns (point, the sweep's delays, its q's)."""
    clock = timing["lat_clk_rise"] / 0.8     # 0-100 % of ramps with the 10-90 % times of the loop's
    edge = timing["lat_rise"] / 0.8          # lat400 and latch tap
    first, step, count = LATCH_SWEEP
    start = 1e-9
    points, delays = [(0.0, 0.0)], []
    for index in range(count):
        clk = start + index * LATCH_CLOCK + clock / 2           # vdd/2 of the clock's rise
        cross = clk + first + index * step
        delays.append(first + index * step)
        points += [(cross - edge / 2, 0.0), (cross + edge / 2, setup.vdd),
                   (clk + LATCH_CLOCK / 2, setup.vdd), (clk + LATCH_CLOCK / 2 + edge, 0.0)]
    stop = start + count * LATCH_CLOCK
    body = (setup.cells(["sa_latch"]) + "Vdd vdd 0 {vdd}\n"
            + f"Vclk clk 0 PULSE(0 {{vdd}} {start:.6g} {clock:.6g} {clock:.6g} {LATCH_CLOCK / 2 - clock:.6g} {LATCH_CLOCK:.6g})\n"
            + pwl("Vlrp", "lrp", points) + pwl("Vlrn", "lrn", [(time, setup.vdd - volts) for time, volts in points])
            + "xlrep clk lrp lrn qr vdd 0 sa_latch\nCqr qr 0 1f\n")
    latch, run = pll.run_ngspice(setup, "latch", body, ["v(clk)", "v(qr)", "i(vdd)"], LATCH_STEP, stop)
    stats.append(run)
    rises = pll.crossings(latch["time"], latch["v(clk)"], setup.vdd / 2)
    if len(rises) != count:
        raise pll.BenchError(f"the latch run's clock rose {len(rises)} times, {count} expected")
    bits = [int(np.interp(rise + Q_READ, latch["time"], latch["v(qr)"]) > setup.vdd / 2) for rise in rises]
    delays = [start + index * LATCH_CLOCK + clock / 2 + delay - rise for index, (delay, rise) in enumerate(zip(delays, rises))]
    turns = [index for index in range(1, count) if bits[index - 1] == 1 and bits[index] == 0]
    if bits[0] != 1 or not turns:
        raise pll.BenchError(f"the latch sweep found no 1-to-0 turn over {delays[0] * 1e12:.1f}-{delays[-1] * 1e12:.1f} ps: {bits}")
    # power (L5): the energy its vdd gives over the whole clocks of the run, a decision a clock, times
    # f_ref (the q400 latch decides once a reference cycle; its leakage, counted here over 1.25 ns a
    # decision instead of 2.5 ns, is a few nW)
    power = mean_power(latch["time"], latch["i(vdd)"], setup.vdd, start, stop) * LATCH_CLOCK * F_REF
    return (delays[turns[0] - 1] + delays[turns[0]]) / 2, delays, bits, power


def mean_power(t, current, vdd, t0, t1, sense=False):
    """Mean power drawn over [t0, t1] (W): from a supply source's current (negative while it
    delivers), or with sense from a 0 V sense source's (positive into the block)."""
    keep = (t >= t0) & (t <= t1)
    if np.sum(keep) < 10:
        raise pll.BenchError(f"fewer than 10 points between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns for a power figure")
    charge = np.trapezoid(current[keep], t[keep])
    return (charge if sense else -charge) / (t[keep][-1] - t[keep][0]) * vdd


def whole_loop(setup, code, vctrl, ref_delay, stop, step=None, probes=IDLE_PROBES, ldo_gate=None):
    """The closed loop and the replica sampler; the pump's enable rises at T_EN. ldo_gate: the
    ldo's settled pass gate from the preset (ldo_settled)."""
    start = f"""
.ic v(vctrl)={vctrl:.6f} v(xlf.nz)={vctrl:.6f}
* the replica's hold nodes float while its switch is open, which leaves the operating point undefined
* there: at ss_cold it failed on the twelve-cell ring (NaN from the first iteration, failure note
* 126). The .ic holds them at 0.3 V for the operating point only; the first sample overwrites them
.ic v(rvp)=0.3 v(rvn)=0.3
* the main sampler's hold nodes (vsp, vsn) float in the same way: with gm_pump's inputs swapped (the
* planted fault swap_vsp_vsn of that time, now pump_sign on the model bench) the operating point at tt failed with them free (failure note 127); the
* pump is off until pen rises at 10 ns, and the samples before then overwrite them
.ic v(vsp)=0.3 v(vsn)=0.3
""" + start_ring(setup, ldo_gate)
    return setup.cells(BLOCKS) + common(setup, code) + reference(ref_delay, step, setup.vdd, stop) + probes + f"""
Vpen pen 0 PWL(0 0 {T_EN:.6g} 0 {T_EN + 20e-12:.6g} {{vdd}})
Vboost boost 0 0
Vns1 nsel1 0 {{{(N - 12) >> 1}*vdd}}
Vns0 nsel0 0 {{{(N - 12) & 1}*vdd}}
Vfup fll_up 0 0
Vfdn fll_dn 0 0
Vs_pul vdd vdd_pul 0
Vs_smp vdd vdd_smp 0
Vs_pump vdd vdd_pump 0
xpul en boost ref ib_sspd smp_pulse pump_pulse lat400 vdd_pul 0 ss_pulser
Clat400 lat400 0 3f
xsmp smp_pulse smp smn vsp vsn vdd_smp 0 ss_sampler
xpump pen nsel1 nsel0 ib_pump vsp vsn pump_pulse fll_up fll_dn vctrl vdd_pump 0 gm_pump
xlf vctrl 0 loop_filter
Cw_smp_pulse smp_pulse 0 {{cw}}
Cw_pump_pulse pump_pulse 0 {{cw}}
Cw_vsp vsp 0 {{cw}}
Cw_vsn vsn 0 {{cw}}
* probe (W1): an ideal copy of smp_pulse drives a replica sampler, on a supply of its own (a probe:
* not in the power figures)
Esmr smp_rep 0 smp_pulse 0 1
Vdd_probe vdd_probe 0 {{vdd}}
xsrep smp_rep rsp rsn rvp rvn vdd_probe 0 ss_sampler
Crvp rvp 0 0.65f
Crvn rvn 0 0.65f
Cw_rvp rvp 0 {{cw}}
Cw_rvn rvn 0 {{cw}}
* 1000 operating-point iterations (ngspice's default is 100): with the replica sampler and gm_pump's
* assist stacks the whole loop's operating point at ss_cold failed now and then (failure note 086)
.options itl1=1000
""" + start


def slope_at(t, v, index):
    """Slope of v between the samples that bracket each crossing (crossing indices as from pll)."""
    return (v[index + 1] - v[index]) / (t[index + 1] - t[index])


def place_reference(setup, code, vctrl, stats, ldo_gate=None):
    """The reference delay that puts the first sampling instant after T_EN at ERR_START from the
    ring's crossing: a run of the whole loop with the pump held off finds the ring's phase there.
    The same run gives the probes' timing: the pulser's vdd/2 fall and lat400's rise after the
    reference's vdd/2 rise, the tap's slope and common mode at its rising crossings, and the latch
    tap's 10-90 % rise time."""
    probe_delay = 0.3e-9
    stop = T_EN + 2 * T_REF
    names = ["v(smp)", "v(smn)", "v(smp_pulse)", "v(lat400)", "v(latp)", "v(latn)"]
    data, run = pll.run_ngspice(setup, "phase", whole_loop(setup, code, vctrl, probe_delay, stop, ldo_gate=ldo_gate), names, STEP, stop)
    stats.append(run)
    t = data["time"]
    diff = data["v(smp)"] - data["v(smn)"]
    edges = pll.crossings(t, diff)
    samples = pll.crossings(t, data["v(smp_pulse)"], setup.vdd / 2, rising=False)
    lats = pll.crossings(t, data["v(lat400)"], setup.vdd / 2)
    error = pll.phase_errors(samples[samples > T_EN][:1], edges)[0]
    cycle = lambda times: np.floor((times - ref_mid(probe_delay, 0)) / T_REF)
    timing = {"smp": float(np.mean((samples - ref_mid(probe_delay, 0)) % T_REF)),
              "lat": float(np.mean((lats - ref_mid(probe_delay, 0)) % T_REF))}
    if len(samples) < 3 or len(lats) < 3 or np.ptp(cycle(samples) - np.arange(len(samples))) or timing["lat"] < timing["smp"]:
        raise pll.BenchError(f"the pulser's edges in the phase run are not one a reference cycle: {len(samples)} falls, {len(lats)} lat400 rises")
    late = t >= T_EN - 2e-9
    above = diff[late] > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    tl, dl = t[late], diff[late]
    timing["slope"] = float(np.mean(slope_at(tl, dl, index)))
    common_mode = (data["v(smp)"] + data["v(smn)"])[late] / 2
    timing["cm"] = float(np.mean(common_mode[index]))
    lat_tap = data["v(latp)"] - data["v(latn)"]
    low = pll.crossings(t[late], lat_tap[late], -0.8 * setup.vdd)
    high = pll.crossings(t[late], lat_tap[late], 0.8 * setup.vdd)
    pairs = [h - l for l in low for h in high[high > l][:1] if h - l < 0.1e-9]
    if len(pairs) < 3 or not 0.5 < timing["slope"] * 1e-9 < 20:
        raise pll.BenchError(f"the taps in the phase run are not running: {len(pairs)} latch-tap edges, tap slope {timing['slope'] * 1e-9:.3g} V/ns")
    timing["lat_rise"] = float(np.mean(pairs))
    clk_low = pll.crossings(t[late], data["v(lat400)"][late], 0.1 * setup.vdd)
    clk_high = pll.crossings(t[late], data["v(lat400)"][late], 0.9 * setup.vdd)
    clk_pairs = [h - l for l in clk_low for h in clk_high[clk_high > l][:1] if h - l < 0.1e-9]
    if not clk_pairs:
        raise pll.BenchError("no lat400 rise in the phase run")
    timing["lat_clk_rise"] = float(np.mean(clk_pairs))
    # moving the reference later by x moves the error by -x, modulo a ring period
    return probe_delay + ((error - ERR_START) % (1 / F_TARGET)), timing


LOOP_VECTORS = ["v(smp)", "v(smn)", "v(smp_pulse)", "v(vctrl)", "v(outp)", "v(outn)", "v(vsp)", "v(vsn)",
                "v(rvp)", "v(rvn)", "v(lat400)", "v(latp)", "v(latn)"]
POWER_VECTORS = ["i(vdd)", "i(vs_ldo)", "i(vs_buf)", "i(vs_pul)", "i(vs_smp)", "i(vs_pump)",
                 "v(ib_m375)", "v(ib_m425)", "v(vth_lo)", "v(vth_hi)"]


def closed_loop(setup, code, vctrl, ref_delay, stop, stats, step, probes, ldo_gate=None):
    """The closed loop from the operating point to stop, the reference step included. Returns
    (data, sampling instants after T_EN, phase errors from the vdd/2 fall)."""
    body = whole_loop(setup, code, vctrl, ref_delay, stop, step, probes, ldo_gate)
    data, run = pll.run_ngspice(setup, "loop", body, LOOP_VECTORS + POWER_VECTORS, STEP, stop)
    stats.append(run)
    t = data["time"]
    samples = pll.crossings(t, data["v(smp_pulse)"], setup.vdd / 2, rising=False)
    samples = samples[(samples > T_EN) & (samples < stop - 0.2e-9)]
    return data, samples, pll.phase_errors(samples, pll.crossings(t, data["v(smp)"] - data["v(smn)"]))


def switch_opening(data, samples, cross0, slope):
    """The replica's opening against each vdd/2 fall (s): its held value over the ramp's slope, from
    the ramp's crossing of that cycle."""
    t = data["time"]
    held = np.interp(samples + HOLD_READ, t, data["v(rvp)"] - data["v(rvn)"])
    if np.any(np.abs(held) > 0.8 * RAMP_AMP):
        worst = float(np.max(np.abs(held)))
        raise pll.BenchError(f"the replica sampler held {worst * 1e3:.1f} mV, outside 0.8 of its ramp's +-{RAMP_AMP * 1e3:.0f} mV")
    cross = cross0 + np.round((samples - cross0) / T_REF) * T_REF
    return cross + held / slope - samples


def switch_check(data, samples):
    """The opening found from the loop's own sampler (see the docstring): (offsets, cycles used)."""
    t = data["time"]
    diff = data["v(smp)"] - data["v(smn)"]
    held = np.interp(samples + CHECK_READ, t, data["v(vsp)"] - data["v(vsn)"])
    found = []
    for sample, value in zip(samples, held):
        near = (t >= sample - 30e-12) & (t <= sample + 30e-12)
        times = pll.crossings(t[near], diff[near], value)
        if len(times) == 1:
            found.append(times[0] - sample)
    return np.array(found)


def kit_cells(setup, blocks):
    """The kit cells that these blocks use: in signoff's netlist already; by hand, each cell's
    subcircuit from the kit's netlist, with the parasitic subcircuits it calls, every device written
    as an N line with its nfin, as signoff writes it (an M line with these OSDI models is an error in
    plain ngspice)."""
    if setup.signoff:
        return ""
    kit = (Path(pll.PDK_ROOT) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp").read_text()
    defined = {found[1].lower(): found[0] for found in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", kit, re.M | re.S | re.I)}
    wanted = []
    for block in blocks:
        wanted += re.findall(r"\b(\w+_ASAP7_75t_R)\b", (pll.ROOT / "blocks" / f"{block}.sp").read_text())
    out, done = [], set()
    while wanted:
        cell = wanted.pop().lower()
        if cell in done:
            continue
        if cell not in defined:
            raise pll.BenchError(f"the kit's netlist holds no {cell}")
        done.add(cell)
        for line in re.sub(r"\n\+", " ", defined[cell]).split("\n"):   # continuation lines joined
            line = re.sub(r"\s\$.*", "", line).rstrip()
            device = re.match(r"^M(\S+)\s+(\S+ \S+ \S+ \S+ \S+)\s.*\b(nfin=\d+)", line, re.I)
            call = re.match(r"^X\S+\s.*\s(\S+)$", line, re.I)
            if call:
                wanted.append(call[1])
            out.append(f"N{device[1]} {device[2]} {device[3]}" if device else line)
    return "\n".join(out) + "\n"


def cp_mult_top():
    """cp_mult's top level, as blocks/cp_mult.sp writes it (its leaves come from the netlist or,
    by hand, from blocks/)."""
    text = (pll.ROOT / "blocks" / "cp_mult.sp").read_text()
    found = re.search(r"^\.subckt cp_mult .*?^\.ends cp_mult\s*$", text, re.M | re.S)
    if not found:
        raise pll.BenchError("blocks/cp_mult.sp holds no cp_mult subcircuit")
    return found[0] + "\n"


def vc_monitor_power(setup, vctrl, vth_lo, vth_hi, stats):
    """vc_monitor while locked (L5): both comparators clocked by an ideal ref25 (25 MHz, 20 ps edges,
    rising at 20 ns), vctrl and the thresholds at the locked loop's values; mean power over one ref25
    cycle from 25 ns (W). Solver as blk_vc_monitor's power run but gear (note 232): 50 ps steps, chgtol 1e-20 C, and
    sources whose corners fall 25-105 ps after each clk edge, so that the step restarts small while
    the latches switch (failure note 063)."""
    body = setup.cells(["vc_monitor"]) + f"""Vdd vdd 0 {{vdd}}
Vclk clk 0 PULSE(0 {{vdd}} 20n 20p 20p 19.98n 40n)
Vbk1 bk1 0 PULSE(0 1 20.025n 5p 5p 5p 20n)
Vbk2 bk2 0 PULSE(0 1 20.045n 10p 10p 10p 20n)
Vbk3 bk3 0 PULSE(0 1 20.085n 20p 20p 20p 20n)
Rbk1 bk1 0 1k
Rbk2 bk2 0 1k
Rbk3 bk3 0 1k
Vc vctrl 0 {vctrl:.6f}
Vthl vth_lo 0 {vth_lo:.6f}
Vthh vth_hi 0 {vth_hi:.6f}
x1 clk vctrl vth_lo vth_hi vc_lo vc_hi vdd 0 vc_monitor
Clo vc_lo 0 1f
Chi vc_hi 0 1f
.options chgtol=1e-20
"""
    # gear: under trap the run at ff_cold stopped at 1.3 ns, before the first clock edge, with
    # "timestep too small" at the comparator's nb (failure note 232); gear ran through
    data, run = pll.run_ngspice(setup, "power_vc_monitor", body, ["i(vdd)"], VCMON_STEP, 66e-9, method="gear")
    stats.append(run)
    return mean_power(data["time"], data["i(vdd)"], setup.vdd, 25e-9, 65e-9)


def ref_div16_power(setup, stats):
    """ref_div16 while locked (L5: it has no enable, and the reference runs): 400 MHz in, ref25
    loaded by 5 fF (two cp_mult PFD clock inputs and wire, 4 fF as blk_ref_div16, and vc_monitor's
    clk, 1 fF); vdd from 0 V as blk_ref_div16 (docs/failures/056, 058); mean power over DIV_WINDOW (W)."""
    body = setup.cells(["ref_div16"]) + kit_cells(setup, ["ref_div16"]) + f"""Vdd vdd 0 exp(0 {{vdd}} 0 0.5n 1 1)
Vref ref 0 PULSE(0 {{vdd}} 5.5n 20p 20p {T_REF / 2 - 20e-12:.6g} {T_REF:.6g})
x1 ref ref25 vdd 0 ref_div16
Cl ref25 0 5f
""" + KIT_OPTIONS
    data, run = pll.run_ngspice(setup, "power_ref_div16", body, ["i(vdd)", "v(ref25)"], KIT_STEP, DIV_WINDOW[1] + 0.5e-9)
    stats.append(run)
    if len(pll.crossings(data["time"], data["v(ref25)"], setup.vdd / 2)) < 1:
        raise pll.BenchError("ref_div16's power run: ref25 never rose")
    return mean_power(data["time"], data["i(vdd)"], setup.vdd, *DIV_WINDOW)


def cp_mult_power(setup, ib375, ib425, stats):
    """Both cp_mult with en low, as while locked (L5): each on the ib that the whole loop's cgm_bias
    gives its pin (measured in the loop's run), ref25 an ideal 25 MHz source, clk loaded by 10 fF as
    blk_cp_mult; vdd from 0 V as blk_cp_mult (docs/failures/058), each on a sense source of its own;
    mean power of each over MULT_WINDOW (W, W). The bias filter (400 kOhm, 40 pF to vdd) is still
    settling then: its current into the bias diode, about 1 uA, is drawn from vdd (under 1 uW)."""
    if setup.signoff:
        cells = setup.netlist + cp_mult_top()
    else:
        leaves = ["cp_pfd", "cp_pump", "cp_filter", "cp_vco", "cp_div", "cp_lock"]
        cells = setup.cells(leaves) + kit_cells(setup, leaves) + cp_mult_top()
    body = cells + f"""Vdd vdd 0 exp(0 {{vdd}} 0 0.5n 1 1)
Vs375 vdd vdd375 0
Vs425 vdd vdd425 0
Vib vib 0 {{vdd}}
Iib375 vib ib375 {ib375:.6g}
Iib425 vib ib425 {ib425:.6g}
Ven en 0 0
Vr17 r17 0 exp(0 {{vdd}} 0 0.5n 1 1)
Vr25 ref25 0 PULSE(0 {{vdd}} 5n 20p 20p {1 / F_REF25 / 2 - 20e-12:.6g} {1 / F_REF25:.6g})
x375 en ref25 0 ib375 clk375 lock375 vdd375 0 cp_mult
x425 en ref25 r17 ib425 clk425 lock425 vdd425 0 cp_mult
Cl375 clk375 0 10f
Cl425 clk425 0 10f
""" + KIT_OPTIONS
    if re.search(r"^Ct vt ", (pll.ROOT / "blocks" / "cp_vco.sp").read_text(), re.M):
        # cp_vco's start-up replica (16 x ib) runs only until its timer on the bias pin has fired,
        # 0.39-1.21 us after ib appears (docs/failures/171); while locked that was microseconds ago.
        # The timer's capacitor starts charged, as it is then (its current from the bias holds it)
        body += ".ic v(x375.xvco.vt)={vdd} v(x425.xvco.vt)={vdd}\n"
    data, run = pll.run_ngspice(setup, "power_cp_mult", body, ["i(vs375)", "i(vs425)"], KIT_STEP, MULT_WINDOW[1] + 0.5e-9)
    stats.append(run)
    return tuple(mean_power(data["time"], data[key], setup.vdd, *MULT_WINDOW, sense=True) for key in ("i(vs375)", "i(vs425)"))


def q400_points(setup, data, latch_point, t0, t1):
    """q400's sampling points (lat400's vdd/2 rises in (t0, t1) plus the latch's own point), the tap's
    sign there and their distance to the nearest crossing of latp - latn either way."""
    t = data["time"]
    lats = pll.crossings(t, data["v(lat400)"], setup.vdd / 2)
    lats = lats[(lats > t0) & (lats < t1)]
    q_times = lats + latch_point
    tap = data["v(latp)"] - data["v(latn)"]
    q_bits = (np.interp(q_times, t, tap) > 0).astype(int)
    tap_edges = np.sort(np.concatenate([pll.crossings(t, tap), pll.crossings(t, tap, rising=False)]))
    place = np.clip(np.searchsorted(tap_edges, q_times), 1, len(tap_edges) - 1)
    margins = np.minimum(q_times - tap_edges[place - 1], tap_edges[place] - q_times)
    return lats, q_bits, margins


def key_points(response, period=T_REF):
    """A step response's key points: (peak: its largest value of the sign opposite to the step's
    first sample, s; the time of that peak after the step, s; the time after which |response| stays
    within 1 ps, s, or nan when it never does)."""
    opposite = -np.sign(response[0]) * response
    peak = int(np.argmax(opposite))
    outside = np.nonzero(np.abs(response) > 1e-12)[0]
    settle = (outside[-1] + 1) * period if len(outside) and outside[-1] + 1 < len(response) else (0.0 if not len(outside) else float("nan"))
    return float(response[peak]), peak * period, settle


def measure(setup, stats):
    """The whole transistor loop (the docstring's steps 1-6). Prints the loop's figures; returns the
    transistors' response to the REF_STEP reference step at each sampling instant from the first
    after the step (s, the baseline before the step taken off)."""
    code, vctrl, ldo_gate = preset(setup, stats)
    ref_delay, timing = place_reference(setup, code, vctrl, stats, ldo_gate)
    probes, cross0, slope = probe_sources(ref_delay, timing)
    lock_end = T_EN + T_LOOP
    first_cycle = int(np.ceil((lock_end - ref_delay - T_REF / 4) / T_REF))
    step_time = ref_delay + first_cycle * T_REF + T_REF / 4     # the reference is high, before and after
    stop = step_time + (RESPONSE_CYCLES + 0.5) * T_REF
    data, samples, errors_fall = closed_loop(setup, code, vctrl, ref_delay, stop, stats, (step_time, REF_STEP), probes, ldo_gate)
    t = data["time"]
    period = 1 / F_TARGET

    # W1: the phase error from the switch's actual opening
    opening = switch_opening(data, samples, cross0, slope)
    edges = pll.crossings(t, data["v(smp)"] - data["v(smn)"])
    errors = pll.phase_errors(samples + opening, edges)
    before = samples < step_time
    jumps = np.abs(np.diff(errors[before])) > period / 2
    last = (samples >= lock_end - LOCK_WINDOW) & (samples < lock_end)
    slipped = bool(np.any(jumps[last[before][1:]]))
    mean_last = float(np.mean(errors[last]))
    locked = int(abs(mean_last) <= 10e-12 and not slipped)
    outside = np.nonzero(np.abs(errors[samples < lock_end]) > 10e-12)[0]
    count_before = int(np.sum(samples < lock_end))
    lock_time = samples[outside[-1] + 1] - T_EN if len(outside) and outside[-1] + 1 < count_before else (0.0 if not len(outside) else float("nan"))
    check = switch_check(data, samples[last])

    ring_edges = pll.crossings(t, data["v(outp)"] - data["v(outn)"])
    window = ring_edges[ring_edges >= lock_end - SPUR_CYCLES * T_REF - 0.5 * period]
    window = window[: SPUR_CYCLES * N]
    if len(window) < SPUR_CYCLES * N:
        raise pll.BenchError(f"only {len(window)} ring edges in the spur window, {SPUR_CYCLES * N} needed")
    spur, f_ring = pll.spur_dbc(window, F_REF, F_TARGET)

    # L5: power by block, locked, over the locked window: the blocks of the loop from their sense
    # sources (cgm_bias: what is left of Vdd's), the others from runs of their own
    locked_window = (lock_end - LOCK_WINDOW, lock_end)
    power = {name: mean_power(t, data[f"i(vs_{tag})"], setup.vdd, *locked_window, sense=True)
             for name, tag in (("ldo", "ldo"), ("out_buffer", "buf"), ("ss_pulser", "pul"), ("ss_sampler", "smp"), ("gm_pump", "pump"))}
    power["cgm_bias"] = mean_power(t, data["i(vdd)"], setup.vdd, *locked_window) - sum(power.values())
    keep = (t >= locked_window[0]) & (t <= locked_window[1])
    ib375, ib425 = (float(np.mean(data[f"v(ib_{pin})"][keep])) / IB_LOAD for pin in ("m375", "m425"))
    vth_lo, vth_hi = (float(np.mean(data[f"v(vth_{side})"][keep])) for side in ("lo", "hi"))
    vctrl_locked = float(np.mean(data["v(vctrl)"][keep]))

    # W8: the q400 latch's sampling point (latch run), its margin to the latch tap's edges and its value
    latch_point, sweep_delays, sweep_bits, power["sa_latch"] = latch_run(setup, timing, stats)
    flips = int(np.sum(np.abs(np.diff(sweep_bits))))
    lats, q_bits, margins = q400_points(setup, data, latch_point, T_EN, stop - 0.1e-9)
    locked_q = (lats >= lock_end - LOCK_WINDOW) & (lats < lock_end)
    through = lats >= step_time - T_REF
    own = np.searchsorted(samples, lats) - 1          # the sampling instant just before each lat400 rise
    valid = own >= 0
    crossing = samples[np.clip(own, 0, None)] + errors_fall[np.clip(own, 0, None)]
    after_crossing = (lats + latch_point - crossing)[locked_q & valid]
    lat_delay = (lats - samples[np.clip(own, 0, None)])[valid & (lats > T_EN + T_REF)]
    if not np.any(locked_q) or not len(after_crossing):
        raise pll.BenchError("no lat400 rise in the locked window")

    # the loop's figures, printed before the runs that follow (a later failure leaves them read)
    (setup.dir / "views.txt").write_text(setup.views(BLOCKS) + "\n")
    pll.figure("locked", locked)
    pll.figure("phase_err0_ps", errors[0] * 1e12)
    pll.figure("phase_err_ps", mean_last * 1e12)
    pll.figure("phase_err_pp_ps", float(np.ptp(errors[last])) * 1e12)
    pll.figure("slips", int(np.sum(jumps)))
    if np.isfinite(lock_time):
        pll.figure("lock_ns", lock_time * 1e9)
    pll.figure("static_offset_ps", float(np.mean(opening[last])) * 1e12)
    pll.figure("static_offset_pp_ps", float(np.ptp(opening[last])) * 1e12)
    pll.figure("phase_err_fall_ps", float(np.mean(errors_fall[last])) * 1e12)
    pll.figure("switch_check_cycles", len(check))
    if len(check):
        pll.figure("switch_check_ps", float(np.mean(check)) * 1e12)
    pll.figure("spur_dbc", spur)
    pll.figure("f_ring_ghz", f_ring / 1e9)
    pll.figure("vctrl_v", vctrl_locked)
    pll.figure("band", code)
    pll.figure("vctrl_preset_v", vctrl)
    if ldo_gate is not None:
        pll.figure("ldo_gate_preset_v", ldo_gate)
    pll.figure("lat400_locked_ps", float(np.mean(lat_delay)) * 1e12)
    pll.figure("latch_sample_ps", latch_point * 1e12)
    pll.figure("latch_sweep_flips", flips)
    pll.figure("q400_after_crossing_ps", float(np.mean(after_crossing)) * 1e12)
    pll.figure("q400_margin_ps", float(np.min(margins[locked_q])) * 1e12)
    pll.figure("q400", int(q_bits[locked_q][-1]))
    pll.figure("q400_toggles", int(np.sum(np.abs(np.diff(q_bits[locked_q])))))
    pll.figure("ib_m375_ua", ib375 * 1e6)
    pll.figure("ib_m425_ua", ib425 * 1e6)

    power["vc_monitor"] = vc_monitor_power(setup, vctrl_locked, vth_lo, vth_hi, stats)
    power["ref_div16"] = ref_div16_power(setup, stats)
    power["cp_mult375"], power["cp_mult425"] = cp_mult_power(setup, ib375, ib425, stats)
    for name in POWER_BLOCKS:
        pll.figure(f"power_{name}_mw", power[name] * 1e3)
    pll.figure("power_mw", sum(power[name] for name in POWER_BLOCKS) * 1e3)

    # the step (model_match, W8): the response at each sampling instant after step_time, less the
    # mean phase error of the PRE_CYCLES cycles before it
    after = samples >= step_time
    if np.sum(after) < RESPONSE_CYCLES:
        raise pll.BenchError(f"{np.sum(after)} sampling instants after the step, {RESPONSE_CYCLES} expected")
    baseline = float(np.mean(errors[~after][-PRE_CYCLES:]))
    response = errors[after][:RESPONSE_CYCLES] - baseline
    np.savez_compressed(setup.dir / "loop_trace.npz", samples=samples, errors=errors, errors_fall=errors_fall,
                        opening=opening, lats=lats, margins=margins, q_bits=q_bits, t=t[::10], vctrl=data["v(vctrl)"][::10],
                        step_time=step_time, response=response)
    pll.figure("step_baseline_ps", baseline * 1e12)
    pll.figure("step_err_max_ps", float(np.max(np.abs(errors[after]))) * 1e12)
    first, (peak, peak_t, settle) = response[0], key_points(response)
    pll.figure("step_first_ps", first * 1e12)
    pll.figure("step_peak_ps", peak * 1e12)
    pll.figure("step_peak_ns", peak_t * 1e9)
    if np.isfinite(settle):
        pll.figure("step_settle_ns", settle * 1e9)
    pll.figure("q400_margin_step_ps", float(np.min(margins[through])) * 1e12)
    pll.figure("q400_toggles_step", int(np.sum(np.abs(np.diff(q_bits[through])))))
    return response


def main():
    global N, F_TARGET
    setup = pll.Setup(__doc__.split("\n")[0])
    fine_steps(setup)
    if setup.extra:
        if setup.signoff or len(setup.extra) != 2 or setup.extra[0] != "--n" or setup.extra[1] not in ("12", "13", "14"):
            raise pll.BenchError(f"unknown arguments {setup.extra}: by hand, --n 12, 13 or 14 picks the channel")
        N = int(setup.extra[1])
        F_TARGET = N * F_REF
    stats = []
    measure(setup, stats)
    pll.simulation_figures(stats)


def fine_steps(setup):
    """By hand, `--step-ps 1` runs every transient of the bench at that largest step instead of
    STEP (a check of the 3.5 ps runs: failure note 231); signoff's runs keep STEP."""
    global STEP
    if "--step-ps" not in setup.extra:
        return
    at = setup.extra.index("--step-ps")
    if setup.signoff or at + 1 >= len(setup.extra):
        raise pll.BenchError("--step-ps VALUE is for runs by hand")
    STEP = float(setup.extra[at + 1]) * 1e-12
    del setup.extra[at:at + 2]


if __name__ == "__main__":
    pll.bench_main(main, "loop")
