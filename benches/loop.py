#!/usr/bin/env python3
"""loop: the whole main loop of flaxlock in one transient, at one corner, locking at 5.6 GHz.

Run by hand, `--n 12` or `--n 13` locks at 4.8 or 5.2 GHz instead (nsel follows N).

Holds every main-loop block (cgm_bias, ldo, ring, out_buffer, ss_pulser, ss_sampler, gm_pump,
loop_filter) with the tracking loop off: no latches, multipliers or logic, fll_up = fll_dn = 0,
boost low, nsel for N = 14, trk at 0. The band and the control voltage are preset within the lock-in
range of 5.6 GHz, and the reference starts with a phase error of 30 ps or more. Conditions: the
corner's vdd, temperature, rfac and cfac; ckp and ckn each drive 20 fF, the latch tap 3 fF a side.

Steps:
  1. preset: a binary search over the band code (ring, ldo, cgm_bias, out_buffer; vctrl held by a
     source at 0.20, 0.325 and 0.45 V) finds the band whose control voltage for 5.6 GHz lies nearest
     the middle of the usable range; two settled points 15 mV either side of the estimate then give
     that voltage to about 1 MHz (a preset several MHz off leaves a slow tail: the zero at f_c/4);
  2. phase: the whole loop with the pump disabled (en low) for T_EN, to find the ring's phase there,
     so that the reference can be placed 40 ps from the lock point;
  3. the whole loop, pump enabled at T_EN, for T_LOOP.
Prints (rows lock_tt, power, ref_spur; model_match is not measured yet):
  locked          1 when the mean phase error of the last 100 ns is within +-10 ps and no cycle slipped
  phase_err0_ps   the phase error at the first sampling instant after the pump is enabled
  phase_err_ps    the mean phase error of the last 100 ns
  lock_ns         the time after enabling from which |phase error| stays within 10 ps
  power_mw        supply power from vdd over the last 100 ns, locked, out_buffer loaded
  spur_dbc        reference spur from the ring's edges (outp - outn rising) over the last 64
                  reference cycles
  f_ring_ghz, vctrl_v, band, vctrl_preset_v, sim_time_ns, sim_steps
The phase error is the time from the sampling instant (smp_pulse falling through vdd/2) to the
nearest rising zero crossing of smp - smn: what the detector sees, its offsets included.
"""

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
BLOCKS = ["cgm_bias", "ldo", "ring", "out_buffer", "ss_pulser", "ss_sampler", "gm_pump", "loop_filter"]
OSC_BLOCKS = ["cgm_bias", "ldo", "ring", "out_buffer"]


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
Vtrk trk 0 0
xbias en ib_pump ib_sspd ib_ldo ib_buf ib_mult ib_lat vref vth_lo vth_hi vdd 0 cgm_bias
Rbuf ib_buf 0 30k
Rmult ib_mult 0 30k
Rlat ib_lat 0 30k
Rvlo vth_lo 0 10meg
Rvhi vth_hi 0 10meg
xldo en vref ib_ldo vreg vdd 0 ldo
xring en vctrl b4 b3 b2 b1 b0 trk trk trk outp outn vreg 0 ring
xbuf en outp outn ckp ckn smp smn latp latn vdd 0 out_buffer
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


def start_ring(setup):
    """Initial conditions that start the ring away from its metastable point."""
    lines = [".ic v(outp)=0 v(outn)=0.5"]
    if not setup.signoff and "ring" in setup.behav:
        lines.append(".ic v(xring.x)=1 v(xring.y)=0")
    return "\n".join(lines) + "\n"


def preset(setup, stats):
    """Binary search over the band code: returns (code, vctrl for F_TARGET)."""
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
        data, run = pll.run_ngspice(setup, f"preset_b{code:02d}", body, ["v(outp)", "v(outn)"], STEP, stop)
        stats.append(run)
        t, diff = data["time"], data["v(outp)"] - data["v(outn)"]
        freqs = [pll.frequency(t, diff, 0.0, SEARCH_T0 + index * dwell + 0.3e-9, SEARCH_T0 + (index + 1) * dwell - 0.05e-9)
                 for index in range(len(V_PRESET))]
        slope, offset = np.polyfit(V_PRESET, freqs, 1)
        tried[code] = ((F_TARGET - offset) / slope, freqs)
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
    return code, refine(setup, code, vctrl, stats)


def refine(setup, code, estimate, stats):
    """The control voltage for F_TARGET on this band, to within about 1 MHz: the search's three
    points are 125 mV apart and taken 2 ns after the operating point, so Kv's curvature and the
    ldo's and out_buffer's settling leave several MHz. Two points REFINE_DV either side of the
    estimate, the first after REFINE_T0 of settling, are interpolated instead."""
    low, high = estimate - REFINE_DV, estimate + REFINE_DV
    stop = REFINE_T0 + REFINE_DWELL
    body = (setup.cells(OSC_BLOCKS) + common(setup, code)
            + f"Vc vctrl 0 PWL(0 {low:.6f} {REFINE_T0:.6g} {low:.6f} {REFINE_T0 + 50e-12:.6g} {high:.6f})\n"
            + "Rpump ib_pump 0 30k\nRsspd ib_sspd 0 30k\n" + start_ring(setup))
    data, run = pll.run_ngspice(setup, f"refine_b{code:02d}", body, ["v(outp)", "v(outn)"], STEP, stop)
    stats.append(run)
    t, diff = data["time"], data["v(outp)"] - data["v(outn)"]
    f_low = pll.frequency(t, diff, 0.0, REFINE_T0 - REFINE_WINDOW, REFINE_T0 - 0.02e-9)
    f_high = pll.frequency(t, diff, 0.0, stop - REFINE_WINDOW, stop - 0.02e-9)
    return low + (F_TARGET - f_low) * (high - low) / (f_high - f_low)


def reference(ref_delay, step=None):
    """The 400 MHz reference; with step = (time, delay), it is delayed by a further delay from that time."""
    pulse = "PULSE(0 {{vdd}} {delay:.6g} 20p 20p " + f"{T_REF / 2 - 20e-12:.6g} {T_REF:.6g})"
    if not step:
        return f"Vref ref 0 {pulse.format(delay=ref_delay)}\n"
    return (f"Vref0 ref0 0 {pulse.format(delay=ref_delay)}\nVref1 ref1 0 {pulse.format(delay=ref_delay + step[1])}\n"
            f"Bref ref 0 V = time < {step[0]:.6g} ? v(ref0) : v(ref1)\n")


def whole_loop(setup, code, vctrl, ref_delay, stop, step=None):
    """The closed loop; the pump's enable rises at T_EN."""
    return setup.cells(BLOCKS) + common(setup, code) + reference(ref_delay, step) + f"""
Vboost boost 0 0
Vns1 nsel1 0 {{{(N - 12) >> 1}*vdd}}
Vns0 nsel0 0 {{{(N - 12) & 1}*vdd}}
Vfup fll_up 0 0
Vfdn fll_dn 0 0
Vpen pen 0 PWL(0 0 {T_EN:.6g} 0 {T_EN + 20e-12:.6g} {{vdd}})
xpul en boost ref ib_sspd smp_pulse pump_pulse lat400 vdd 0 ss_pulser
Clat400 lat400 0 3f
xsmp smp_pulse smp smn vsp vsn vdd 0 ss_sampler
xpump pen nsel1 nsel0 ib_pump vsp vsn pump_pulse fll_up fll_dn vctrl vdd 0 gm_pump
xlf vctrl 0 loop_filter
Cw_smp_pulse smp_pulse 0 {{cw}}
Cw_pump_pulse pump_pulse 0 {{cw}}
Cw_vsp vsp 0 {{cw}}
Cw_vsn vsn 0 {{cw}}
.ic v(vctrl)={vctrl:.6f} v(xlf.nz)={vctrl:.6f}
""" + start_ring(setup)


def place_reference(setup, code, vctrl, stats):
    """The reference delay that puts the first sampling instant after T_EN at ERR_START from the
    ring's crossing: a run of the whole loop with the pump held off finds the ring's phase there."""
    probe_delay = 0.3e-9
    stop = T_EN + 2 * T_REF
    data, run = pll.run_ngspice(setup, "phase", whole_loop(setup, code, vctrl, probe_delay, stop),
                                ["v(smp)", "v(smn)", "v(smp_pulse)"], STEP, stop)
    stats.append(run)
    t = data["time"]
    edges = pll.crossings(t, data["v(smp)"] - data["v(smn)"])
    samples = pll.crossings(t, data["v(smp_pulse)"], setup.vdd / 2, rising=False)
    error = pll.phase_errors(samples[samples > T_EN][:1], edges)[0]
    # moving the reference later by x moves the error by -x, modulo a ring period
    return probe_delay + ((error - ERR_START) % (1 / F_TARGET))


def closed_loop(setup, code, vctrl, ref_delay, stop, stats, step=None, name="loop"):
    """Run the closed loop; return (data, sampling instants after T_EN, phase errors there)."""
    vectors = ["v(smp)", "v(smn)", "v(smp_pulse)", "v(vctrl)", "v(outp)", "v(outn)", "i(vdd)"]
    data, run = pll.run_ngspice(setup, name, whole_loop(setup, code, vctrl, ref_delay, stop, step), vectors, STEP, stop)
    stats.append(run)
    t = data["time"]
    edges = pll.crossings(t, data["v(smp)"] - data["v(smn)"])
    samples = pll.crossings(t, data["v(smp_pulse)"], setup.vdd / 2, rising=False)
    samples = samples[(samples > T_EN) & (samples < stop - 0.1e-9)]
    return data, samples, pll.phase_errors(samples, edges)


def main():
    global N, F_TARGET
    setup = pll.Setup(__doc__.split("\n")[0])
    if setup.extra:
        if setup.signoff or len(setup.extra) != 2 or setup.extra[0] != "--n" or setup.extra[1] not in ("12", "13", "14"):
            raise pll.BenchError(f"unknown arguments {setup.extra}: by hand, --n 12, 13 or 14 picks the channel")
        N = int(setup.extra[1])
        F_TARGET = N * F_REF
    stats = []
    code, vctrl = preset(setup, stats)
    ref_delay = place_reference(setup, code, vctrl, stats)
    stop = T_EN + T_LOOP
    data, samples, errors = closed_loop(setup, code, vctrl, ref_delay, stop, stats)
    t = data["time"]
    period = 1 / F_TARGET
    jumps = np.abs(np.diff(errors)) > period / 2
    last = samples >= stop - LOCK_WINDOW
    slipped = bool(np.any(jumps[last[1:]]))
    mean_last = float(np.mean(errors[last]))
    locked = int(abs(mean_last) <= 10e-12 and not slipped)
    outside = np.nonzero(np.abs(errors) > 10e-12)[0]
    lock_time = samples[outside[-1] + 1] - T_EN if len(outside) and outside[-1] + 1 < len(samples) else (0.0 if not len(outside) else float("nan"))

    ring_edges = pll.crossings(t, data["v(outp)"] - data["v(outn)"])
    window = ring_edges[ring_edges >= stop - SPUR_CYCLES * T_REF - 0.5 * period]
    window = window[: SPUR_CYCLES * N]
    if len(window) < SPUR_CYCLES * N:
        raise pll.BenchError(f"only {len(window)} ring edges in the spur window, {SPUR_CYCLES * N} needed")
    spur, f_ring = pll.spur_dbc(window, F_REF, F_TARGET)

    keep = t >= stop - LOCK_WINDOW
    power = -np.trapezoid(data["i(vdd)"][keep], t[keep]) / (t[keep][-1] - t[keep][0]) * setup.vdd

    np.savez_compressed(setup.dir / "loop_trace.npz", samples=samples, errors=errors, t=t[::10], vctrl=data["v(vctrl)"][::10])
    (setup.dir / "views.txt").write_text(setup.views(BLOCKS) + "\n")
    pll.figure("locked", locked)
    pll.figure("phase_err0_ps", errors[0] * 1e12)
    pll.figure("phase_err_ps", mean_last * 1e12)
    pll.figure("phase_err_pp_ps", float(np.ptp(errors[last])) * 1e12)
    pll.figure("slips", int(np.sum(jumps)))
    if np.isfinite(lock_time):
        pll.figure("lock_ns", lock_time * 1e9)
    pll.figure("power_mw", power * 1e3)
    pll.figure("spur_dbc", spur)
    pll.figure("f_ring_ghz", f_ring / 1e9)
    pll.figure("vctrl_v", float(np.mean(data["v(vctrl)"][keep])))
    pll.figure("band", code)
    pll.figure("vctrl_preset_v", vctrl)
    pll.simulation_figures(stats)


if __name__ == "__main__":
    pll.bench_main(main, "loop")
