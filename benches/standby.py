#!/usr/bin/env python3
"""standby: the whole transistor loop at one corner, locked at 5.6 GHz as the loop bench locks it,
then held in standby for 1 us and woken on a reference edge; vctrl's droop, the wake's phase error,
the relock and the supply power in standby.

By hand: `python3 benches/standby.py --corner tt [--out DIR]` (`make standby` runs it at tt into
build/standby_tt/ and plots it with benches/plot_standby.py). For a short check, `--standby-cycles K`
and `--wake-cycles K` set the standby's and the wake run's lengths in reference cycles.

The deck is the loop bench's (benches/loop.py: whole_loop, with its probes, solver settings and
STEP of 3.5 ps), every main-loop block on transistors, with four changes that the architecture's
Logic, Standby and the sequencer (rtl/seq.sv: ST_STBY, ST_WAKE) ask for:
  - ring, out_buffer and ss_pulser take their en from one source of their own (en_osc) instead of the
    node en, which stays high for cgm_bias and the ldo: seq raises and lowers ring_en, buf_en and
    pulser_en together, in one state change;
  - gm_pump's en (pen) rises at T_EN as in the loop bench, falls with en_osc at standby (pump_en:
    high-Z hold of vctrl) and rises with it at wake;
  - boost rises with the enables at wake and falls BOOST_CYC reference cycles later (seq.sv: boost
    = ST_WAKE and tdet < BOOST_CYC, tdet counting clk_ref cycles from the wake);
  - the reference runs on throughout (clk_ref keeps the logic running in standby); fll_up, fll_dn
    low; b and trk held at the loop bench's levels (trk at mid-travel, trk_fast low).
The enables change EN_DELAY after a reference's vdd/2 rise, with EN_EDGE edges: seq's state is a
clk_ref flop, so its enables move a clock-to-q after the reference's rising edge, while ref is high.
No wake phase is chosen beyond that: the ring restarts from its en (every node at vreg in standby),
so its phase at the first sampling instant follows EN_DELAY, the ring's start-up and its frequency
while the ldo's vreg comes back from where standby left it (failure note 296). Standby is entered on the first reference edge at or after the loop bench's lock_end (T_EN +
T_LOOP, 230 ns) and lasts STANDBY_CYCLES (400, 1 us); the wake run lasts WAKE_CYCLES (240, 0.6 us)
reference cycles from the wake edge, the cycle limit of this bench: a relock within 0.3 us is
confirmed by 0.3 us of quiet after it; a later one shows as relocked = 0 with relock_ns and a
shorter quiet_ns.

Steps: the loop bench's preset (band search and refinement) and phase run (place_reference: the
reference 40 ps from the lock point at the first sampling instant after T_EN, and the probes'
timing), then one transient from the operating point: lock, standby, wake; then the loop bench's
latch run (its q400 sampling point).

Prints (pll.figure):
  band, vctrl_preset_v   the preset, as the loop bench's
  locked          1 when the mean phase error of the loop bench's locked window (the LOCK_WINDOW
                  before lock_end) is within +-10 ps and no cycle slipped there
  phase_err_ps    that mean; phase_err_pp_ps, its peak-to-peak
  vctrl_locked_v  vctrl's mean over the last reference cycle before standby
  droop_mv        vctrl just before wake (mean over the last WAKE_READ before the enables rise) less
                  vctrl_locked_v: its change over the standby, the last pump window's settling in R1,
                  C1, C2 included; droop_entry_mv, the part of it that came at entry (vctrl ENTRY_READ
                  after the enables fell, less vctrl_locked_v: the last pump window cut short and the
                  enables' charge, settled in R1 and C2)
  vctrl_slope_uv_per_us  vctrl's slope over the standby's settled part (a line fitted from
                  STBY_SETTLE after entry to the wake): leakage into vctrl and vreg's coupling through
                  the varactors' gate bias (vreg moves in standby) together; the run does not part them
  standby_power_uw  Vdd's mean power over the standby's settled part (from STBY_SETTLE after entry
                  to 1 ns before wake); standby_power_<block>_uw, by the loop bench's sense sources:
                  ldo (the ring's leakage on vreg included), out_buffer, ss_pulser, ss_sampler,
                  gm_pump, and cgm_bias as Vdd's less theirs. Not in it: vc_monitor, ref_div16, both
                  cp_mult (en low), the q400 latch and the logic, which are not in this deck
  vreg_locked_v   the ldo's vreg, mean over the last reference cycle before standby; vreg_rise_mv, vreg
                  just before wake (mean over WAKE_READ) less that: the ldo with the ring's load gone
  f_wake_err_mhz  the ring's mean frequency over the first reference cycle after the enables' rise
                  (its rising crossings of outp - outn from ring_start's on) less N x f_ref
  ring_start_ps   the ring's first rising crossing of outp - outn after the enables' vdd/2 rise that
                  the differential swing follows (outp - outn above half of vreg_locked within half a
                  period), less that rise: the ring restarts with every node at vreg, both rings in
                  step at first, and its differential mode grows out of that within a few periods
  wake_extra_pulses  sampling pulses after wake off the reference's timing (more than SAMPLE_TOL from
                  the locked sampling instant's place in the cycle: the pulser's NAND(ref, en) fires
                  when en rises while ref is high); wake_extra_ps, the first one's fall after the
                  enables' rise. These are not phase-error samples (the replica's ramp does not
                  reach them)
  wake_first_ps   the phase error at the first sampling instant after wake, from the switch's actual
                  opening as the loop bench's (W1: replica sampler, nearest rising crossing of smp - smn)
  wake_peak_ps    the phase error of largest magnitude after wake (signed)
  wake_slips      cycles after wake whose error jumped by half a ring period or more
  relocked        1 when, after wake, |phase error| <= 10 ps from some sampling instant to the run's end
                  and that span is QUIET (0.3 us) or longer
  relock_ns       the time from the enables' rise to the first sampling instant of that span (printed
                  whenever such a span exists, also when it is shorter than QUIET); quiet_ns, its length
  wake_err_end_ps  the mean phase error of the wake run's last PRE_CYCLES sampling instants
  q400_toggles_wake  q400's changes over the wake run (q400 as the loop bench finds it: lat400's rise plus
                  the latch run's sampling point, the latch tap's sign there); q400_quiet_ns, the time
                  from the enables' rise to q400's last change (0 when it never changes): the lock
                  flag rises quiet_wake cycles after it (W11)
  bench_cpu_s, sim_time_ns, sim_steps
Traces for benches/plot_standby.py go to standby_trace.npz in the run folder (not committed).
"""

import re
import resource

import numpy as np

import loop
import pll

STANDBY_CYCLES = 400   # 1 us of standby (the figure; the standby_relock row's 100 us is the model's)
WAKE_CYCLES = 240      # the wake run's cycle limit (0.6 us): a relock within 0.3 us is confirmed by QUIET after it
BOOST_CYC = 120        # rtl/seq.sv: 0.3 us of 2 tau_p after wake (design review R8)
EN_DELAY = 50e-12      # the enables' vdd/2 change after the reference's vdd/2 rise: a clk_ref flop's
                       # clock-to-q and the enables' wire (the flow is not run: a design value)
EN_EDGE = 20e-12       # the enables' 0-100 % edges, as the reference's
QUIET = 0.3e-6         # relock: |phase error| <= LOCK_TOL for this long at least
LOCK_TOL = 10e-12
SAMPLE_TOL = 15e-12    # a sampling pulse more than this from the locked sampling instant's place in the
                       # cycle is not on the reference's timing (the replica's ramp spans +-31 ps)
STBY_SETTLE = 200e-9   # standby power and slope: from this long after entry (the ldo's and the filter's
                       # settling from the ring's 4.6 mA load step and the last pump window)
WAKE_READ = 1e-9       # vctrl and vreg before wake: the mean over this long before the enables rise
ENTRY_READ = 20e-9     # vctrl after entry: read this long after the enables fell (R1 C2 is 6 ns)
VECTORS = ["v(smp)", "v(smn)", "v(smp_pulse)", "v(vctrl)", "v(outp)", "v(outn)", "v(rvp)", "v(rvn)",
           "v(lat400)", "v(latp)", "v(latn)", "v(vreg)",
           "i(vdd)", "i(vs_ldo)", "i(vs_buf)", "i(vs_pul)", "i(vs_smp)", "i(vs_pump)"]
SENSES = (("ldo", "ldo"), ("out_buffer", "buf"), ("ss_pulser", "pul"), ("ss_sampler", "smp"), ("gm_pump", "pump"))
TRACE_EVERY = 10       # every 10th time point of vctrl and vreg into the trace file


def edge_points(times_levels, vdd, level=0):
    """A 0/vdd PWL's (time, volts) pairs from [(vdd/2 time, new level 0 or 1), ...], from level at 0."""
    points = [(0.0, level * vdd)]
    for time, new in times_levels:
        points += [(time - EN_EDGE / 2, level * vdd), (time + EN_EDGE / 2, new * vdd)]
        level = new
    return points


def replace_once(text, pattern, new):
    """The loop bench's deck with one line changed; the line must be there exactly once."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise pll.BenchError(f"the loop bench's deck holds {len(found)} lines matching {pattern!r}, 1 expected")
    return re.sub(pattern, lambda _: new, text, flags=re.M)


def standby_deck(setup, code, vctrl, ref_delay, stop, probes, times, ldo_gate=None):
    """loop.whole_loop's deck with the enables of the docstring: times holds the enables' vdd/2
    instants t_sb (standby), t_wake and t_boost_end; ldo_gate as loop.whole_loop's."""
    body = loop.whole_loop(setup, code, vctrl, ref_delay, stop, None, probes, ldo_gate)
    for block in ("xring", "xbuf", "xpul"):
        body = replace_once(body, rf"^{block} en ", f"{block} en_osc ")
    osc = edge_points([(times["t_sb"], 0), (times["t_wake"], 1)], setup.vdd, level=1)   # on from the operating point
    pen = edge_points([(loop.T_EN + 10e-12, 1), (times["t_sb"], 0), (times["t_wake"], 1)], setup.vdd)
    boost = edge_points([(times["t_wake"], 1), (times["t_boost_end"], 0)], setup.vdd)
    body = replace_once(body, r"^Vpen pen 0 .*$", loop.pwl("Vpen", "pen", pen).rstrip("\n"))
    body = replace_once(body, r"^Vboost boost 0 .*$", loop.pwl("Vboost", "boost", boost).rstrip("\n"))
    return body + "* ring, out_buffer and ss_pulser: ring_en, buf_en, pulser_en (one seq state)\n" + loop.pwl("Ven_osc", "en_osc", osc)


def timeline(ref_delay, standby_cycles, wake_cycles):
    """The enables' instants and the run's stop (s)."""
    lock_end = loop.T_EN + loop.T_LOOP
    k_sb = int(np.ceil((lock_end - loop.ref_mid(ref_delay, 0)) / loop.T_REF))
    k_wake = k_sb + standby_cycles
    return {"lock_end": lock_end, "k_sb": k_sb,
            "t_sb": loop.ref_mid(ref_delay, k_sb) + EN_DELAY,
            "t_wake": loop.ref_mid(ref_delay, k_wake) + EN_DELAY,
            "t_boost_end": loop.ref_mid(ref_delay, k_wake + BOOST_CYC) + EN_DELAY,
            "stop": loop.ref_mid(ref_delay, k_wake + wake_cycles) + loop.T_REF / 2}


def window_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1]."""
    keep = (t >= t0) & (t <= t1)
    if np.sum(keep) < 10:
        raise pll.BenchError(f"fewer than 10 points between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def last_change(values, times):
    """The time of the last change in a sequence of bits (None when it never changes)."""
    changes = np.nonzero(np.diff(values))[0]
    return float(times[changes[-1] + 1]) if len(changes) else None


def quiet_from(errors, samples, tolerance):
    """The first sampling instant from which |error| <= tolerance to the end (None if the last is outside)."""
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if not len(outside):
        return float(samples[0])
    return float(samples[outside[-1] + 1]) if outside[-1] + 1 < len(samples) else None


def measure(setup, stats, standby_cycles=STANDBY_CYCLES, wake_cycles=WAKE_CYCLES):
    """Lock, standby, wake (the docstring); prints the figures and writes standby_trace.npz."""
    code, vctrl, ldo_gate = loop.preset(setup, stats)
    ref_delay, timing = loop.place_reference(setup, code, vctrl, stats, ldo_gate)
    probes, cross0, slope = loop.probe_sources(ref_delay, timing)
    times = timeline(ref_delay, standby_cycles, wake_cycles)
    t_sb, t_wake, stop = times["t_sb"], times["t_wake"], times["stop"]
    body = standby_deck(setup, code, vctrl, ref_delay, stop, probes, times, ldo_gate)
    data, run = pll.run_ngspice(setup, "standby", body, VECTORS, loop.STEP, stop)
    stats.append(run)
    t = data["time"]
    period = 1 / loop.F_TARGET

    # sampling instants: the smp_pulse falls after T_EN; those off the reference's timing (the
    # pulser fired by its en at wake) are counted apart
    falls = pll.crossings(t, data["v(smp_pulse)"], setup.vdd / 2, rising=False)
    falls = falls[(falls > loop.T_EN) & (falls < stop - 0.2e-9)]
    place = falls - cross0 - np.round((falls - cross0) / loop.T_REF) * loop.T_REF
    regular = np.abs(place) <= SAMPLE_TOL
    extra = falls[~regular]
    if np.any(extra < t_wake):
        raise pll.BenchError(f"{int(np.sum(extra < t_wake))} sampling pulses off the reference's timing before wake")
    samples = falls[regular]
    in_standby = (samples > t_sb) & (samples < t_wake)
    if np.any(in_standby):
        raise pll.BenchError(f"{int(np.sum(in_standby))} sampling pulses during standby: ss_pulser's en did not hold them")
    opening = loop.switch_opening(data, samples, cross0, slope)
    edges = pll.crossings(t, data["v(smp)"] - data["v(smn)"])
    errors = pll.phase_errors(samples + opening, edges)

    # the lock before standby, as the loop bench judges it
    lock_end = times["lock_end"]
    before = samples < t_sb
    last = (samples >= lock_end - loop.LOCK_WINDOW) & (samples < lock_end)
    jumps_before = np.abs(np.diff(errors[before])) > period / 2
    slipped = bool(np.any(jumps_before[last[before][1:]]))
    mean_last = float(np.mean(errors[last]))
    locked = int(abs(mean_last) <= LOCK_TOL and not slipped)

    # vctrl: droop over the standby, and its slope over the settled part
    vctrl_v = data["v(vctrl)"]
    ref_sb = loop.ref_mid(ref_delay, times["k_sb"])
    v_locked = window_mean(t, vctrl_v, ref_sb - loop.T_REF, ref_sb)
    v_wake = window_mean(t, vctrl_v, t_wake - EN_EDGE / 2 - WAKE_READ, t_wake - EN_EDGE / 2)
    entry = min(ENTRY_READ, (t_wake - t_sb) / 4)
    v_entry = window_mean(t, vctrl_v, t_sb + entry, t_sb + entry + WAKE_READ)
    vreg_locked = window_mean(t, data["v(vreg)"], ref_sb - loop.T_REF, ref_sb)
    vreg_wake = window_mean(t, data["v(vreg)"], t_wake - EN_EDGE / 2 - WAKE_READ, t_wake - EN_EDGE / 2)
    settle = min(STBY_SETTLE, (t_wake - t_sb) / 2)      # a short standby (--standby-cycles) keeps half
    settled = (t >= t_sb + settle) & (t <= t_wake - EN_EDGE / 2)
    slope_v_per_s = float(np.polyfit(t[settled], vctrl_v[settled], 1)[0])

    # standby power by block (sense sources as the loop bench's), over the settled part
    window = (t_sb + settle, t_wake - 1e-9)
    power = {name: loop.mean_power(t, data[f"i(vs_{tag})"], setup.vdd, *window, sense=True) for name, tag in SENSES}
    total = loop.mean_power(t, data["i(vdd)"], setup.vdd, *window)
    power["cgm_bias"] = total - sum(power.values())

    # the wake
    ring_diff = data["v(outp)"] - data["v(outn)"]
    ring = pll.crossings(t, ring_diff)
    ring_after = ring[ring > t_wake]
    swings = [edge for edge in ring_after[:50]
              if np.max(ring_diff[(t >= edge) & (t <= edge + period / 2)], initial=0.0) > vreg_locked / 2]
    if not swings:
        raise pll.BenchError("the ring did not restart after wake: no full differential swing in 50 crossings")
    after = samples > t_wake
    if np.sum(after) < loop.PRE_CYCLES:
        raise pll.BenchError(f"{int(np.sum(after))} sampling instants after wake")
    wake_samples, wake_errors = samples[after], errors[after]
    wake_jumps = np.abs(np.diff(errors[samples > t_sb])) > period / 2
    peak = int(np.argmax(np.abs(wake_errors)))
    relock_at = quiet_from(wake_errors, wake_samples, LOCK_TOL)
    quiet = wake_samples[-1] - relock_at if relock_at is not None else 0.0
    first_cycle = ring_after[(ring_after >= swings[0]) & (ring_after < t_wake + loop.T_REF)]
    if len(first_cycle) < 3:
        raise pll.BenchError(f"{len(first_cycle)} ring edges in the first reference cycle after wake")
    f_wake = (len(first_cycle) - 1) / (first_cycle[-1] - first_cycle[0])

    # q400 over the wake run: the loop bench's latch run and sampling points
    latch_point, _, sweep_bits, _ = loop.latch_run(setup, timing, stats)
    lats, q_bits, _ = loop.q400_points(setup, data, latch_point, t_wake, stop - 0.1e-9)
    lat_place = lats - loop.ref_mid(ref_delay, 0) - timing["lat"]
    on_time = np.abs(lat_place - np.round(lat_place / loop.T_REF) * loop.T_REF) <= SAMPLE_TOL
    lats, q_bits = lats[on_time], q_bits[on_time]
    q_last = last_change(q_bits, lats)

    np.savez_compressed(setup.dir / "standby_trace.npz", samples=samples, errors=errors, extra=extra,
                        t=t[::TRACE_EVERY], vctrl=vctrl_v[::TRACE_EVERY], vreg=data["v(vreg)"][::TRACE_EVERY],
                        lats=lats, q_bits=q_bits, lock_end=lock_end, t_sb=t_sb, t_wake=t_wake,
                        t_boost_end=times["t_boost_end"], stop=stop, corner=setup.corner)

    pll.figure("band", code)
    pll.figure("vctrl_preset_v", vctrl)
    pll.figure("locked", locked)
    pll.figure("phase_err_ps", mean_last * 1e12)
    pll.figure("phase_err_pp_ps", float(np.ptp(errors[last])) * 1e12)
    pll.figure("vctrl_locked_v", v_locked)
    pll.figure("droop_mv", (v_wake - v_locked) * 1e3)
    pll.figure("droop_entry_mv", (v_entry - v_locked) * 1e3)
    pll.figure("vctrl_slope_uv_per_us", slope_v_per_s * 1e6 * 1e-6)
    pll.figure("standby_power_uw", total * 1e6)
    for name in ("cgm_bias",) + tuple(name for name, _ in SENSES):
        pll.figure(f"standby_power_{name}_uw", power[name] * 1e6)
    pll.figure("vreg_locked_v", vreg_locked)
    pll.figure("vreg_rise_mv", (vreg_wake - vreg_locked) * 1e3)
    pll.figure("f_wake_err_mhz", (f_wake - loop.F_TARGET) / 1e6)
    pll.figure("ring_start_ps", (swings[0] - t_wake) * 1e12)
    pll.figure("wake_extra_pulses", len(extra))
    if len(extra):
        pll.figure("wake_extra_ps", (extra[0] - t_wake) * 1e12)
    pll.figure("wake_first_ps", wake_errors[0] * 1e12)
    pll.figure("wake_peak_ps", wake_errors[peak] * 1e12)
    pll.figure("wake_slips", int(np.sum(wake_jumps)))
    pll.figure("relocked", int(relock_at is not None and quiet >= QUIET - loop.T_REF / 2))
    if relock_at is not None:
        pll.figure("relock_ns", (relock_at - t_wake) * 1e9)
        pll.figure("quiet_ns", quiet * 1e9)
    pll.figure("wake_err_end_ps", float(np.mean(wake_errors[-loop.PRE_CYCLES:])) * 1e12)
    pll.figure("q400_toggles_wake", int(np.sum(np.abs(np.diff(q_bits)))))
    pll.figure("q400_quiet_ns", (q_last - t_wake) * 1e9 if q_last is not None else 0.0)
    pll.figure("latch_sweep_flips", int(np.sum(np.abs(np.diff(sweep_bits)))))


def cycles_option(setup, name, default):
    """By hand, `--NAME K` sets a length in reference cycles (short checks)."""
    if name not in setup.extra:
        return default
    at = setup.extra.index(name)
    if at + 1 >= len(setup.extra) or not setup.extra[at + 1].isdigit() or int(setup.extra[at + 1]) < 20:
        raise pll.BenchError(f"{name} takes a cycle count of 20 or more")
    value = int(setup.extra[at + 1])
    del setup.extra[at:at + 2]
    return value


def main():
    setup = pll.Setup(__doc__.split("\n")[0])
    standby_cycles = cycles_option(setup, "--standby-cycles", STANDBY_CYCLES)
    wake_cycles = cycles_option(setup, "--wake-cycles", WAKE_CYCLES)
    if setup.extra:
        raise pll.BenchError(f"unknown arguments {setup.extra}: --standby-cycles K and --wake-cycles K set the lengths")
    stats = []
    measure(setup, stats, standby_cycles, wake_cycles)
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    pll.figure("bench_cpu_s", sum(one.ru_utime + one.ru_stime for one in used))
    pll.simulation_figures(stats)


if __name__ == "__main__":
    pll.bench_main(main, "standby")
