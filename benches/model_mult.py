#!/usr/bin/env python3
"""model_mult: the multipliers' short block runs, which fill the modelled cp_mult loops' parameters.

benches/model.py calls measure(setup, stats, p) at its corner (under signoff through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST, by hand through pll.Setup's --corner); it adds p["mult"] for model/mult.py,
prints the runs' figures and then the modelled cold lock of both multipliers (model/mult.py on that
p). `python3 benches/model_mult.py --corner tt [--out DIR]` runs it alone and writes mult_params.json
(the dict p, holding "mult") to the run folder, for the log only: no bench reads another's output,
nothing is cached. Every figure comes from the runs below, made here at the corner on the blocks as
the netlist holds them (the transistor cgm_bias at the corner, each multiplier's users on its own
pin, ib_m375 or ib_m425), but lock_count, read from the netlist (run 5). blk_cp_mult's transistor
cold lock (about three hours of CPU a run) is the model's comparison at tt (docs/loop.md), never an
input.

Runs (decks mm_*.sp in the run folder; two ngspice processes side by side, JOBS: runs 4 and 2, then
6 and 1, then 5 and 3, then 7):
  1. mm_start: the cold start. cgm_bias; the x17 multiplier's cp_pump, cp_filter and cp_vco on
     ib_m425 (the x15 pin ends in its own pump); the bias's en at 10 ns, the multipliers' en T_BIAS =
     500 ns later (rtl/seq.sv), ref25's first edge T_REF25_FIRST after that, from which UP is held
     on (with no div edge yet the PFD holds it) into the real filter. The run stops at the ring's
     first clk edge (ngspice's `stop when`): the VCO's bias filter error at en (vbf - vbd, the
     replica's precharge), vctrl at en (the pump's en-low discharge), and the ring's start, its
     first edge's time after en and vctrl then (failure note 260: the ring stands still from rest
     up to about 0.16 V).
  2. mm_vco: f(vctrl) of the x17 VCO on ib_m425 (the x15 pin carries its pump; its VCO is the same
     circuit on a pin that reads the same current, run 3 prints both), every en high from the
     operating point, the ring kicked (.ic on a ring node) at 0.50 V and vctrl stepped down through
     VCO_POINTS to 0.10 V (so it runs at every point); f over each dwell's last part, at least three
     periods at the slowest corner's ring. One curve serves both multipliers.
  3. mm_pump: cgm_bias with both pumps on their pins (the VCOs' mirrors take no pin current),
     each output on a source through a 0 V ammeter: UP alone with vctrl ramped from -20 mV to
     0.57 V in 30 ns, then DN alone ramped back; UP and DN against vctrl on PUMP_GRID; each pin's
     current into its pump's diode.
  4. mm_pfd: cp_pfd (kit flip-flops) loaded as in cp_mult by cp_lock and a cp_pump (its ib an ideal
     10 uA: there the pump is only the load), vdd from 0 V with en low (failure note 058), en at
     2 ns, one event at 4 ns with div lagging ref25 by 100 ps: the reset delay (dnb's low time,
     vdd/2), clock-to-output (ref25's vdd/2 rise to upb's fall), the UP pulse's excess over the lag
     and the reset delay, and cp_lock's window delay (its UP xor DN pulse e to w2, vdd/2).
  5. mm_lock: cp_lock alone, fed ideal PFD pulses (20 ps edges) 1 ns apart, UP or DN leading by
     LOCK_LAGS times run 4's window delay, both ending run 4's reset delay after the later one: an
     event is wide when cp_lock's SR latch sets in it; each side's threshold is the middle between
     the largest narrow lag and the smallest wide one. The count is 2 to the number of cp_lock's
     ripple-counter stages, read from the netlist (34 simulated events cost about 40 CPU-seconds:
     failure note 261).
  6. mm_div: cp_div alone, both ratios side by side, an ideal 500 MHz clock, vdd from 0 V with en
     low (a 1.5 ns rise), en at 6 ns, the first clock edge at 7 ns, 25 clocks: each div rising edge's clock number
     (the cleared chain's short cycles, then the first full one), the ratio (clocks between the last
     two), clk to div.
  7. mm_filter: cp_filter, AC at 1 Hz and 100 GHz: R1 = 1/Re Y at 100 GHz, C2 = Im Y/omega there,
     C1 = Im Y/omega at 1 Hz less C2 (the netlist's filter at the corner's rfac, cfac).
By hand at five corners (build/mult/CORNER, working tree of 2026-12-21, a machine at load 8-10) the
runs took 74-87 CPU-seconds a corner (the model bench's budget for them: 90; 60-79 at load 6-8 on
the same runs but for the divider's deck), 0.65-0.75 us simulated; under signoff at tt (a
configuration with this bench added, build/mult/so_tt) 79.6.

Prints (pll.figure), at the corner (every name starts with mult_):
  mult_ib375_ua, mult_ib425_ua            each pin's current into its pump's diode (run 3)
  mult_f_at_NNN_mhz                       the VCO at vctrl NNN mV (run 2)
  mult_vc375_v, mult_vc425_v              vctrl at which the curve gives N x 25 MHz (linear)
  mult_kv375_mhz_per_v, mult_kv425_mhz_per_v   the curve's slope between the points around it
  mult_vc_start_v, mult_t_start_ns        the ring's start at a cold start (run 1)
  mult_vbf_err_en_mv, mult_vc0_mv         the bias filter's error and vctrl at en (run 1)
  mult_iup375_at_NNN_ua, mult_idn375_at_NNN_ua (and 425)   the pumps at 0.15, 0.30, 0.50 V (run 3)
  mult_updn_worst_pct                     the largest |UP/DN - 1| of both pumps over 0.15-0.50 V
  mult_reset_delay_ps, mult_pfd_cq_ps, mult_lock_window_delay_ps   (run 4)
  mult_pfd_up_excess_ps                   UP's width less the lag and the reset delay (run 4): the
                                          model's PFD takes it as 0
  mult_lock_width_up_ps, mult_lock_width_dn_ps   cp_lock's threshold, UP or DN leading (run 5)
  mult_lock_count                         (the netlist)
  mult_ratio15, mult_ratio17, mult_div_first_clocks, mult_div_delay_ps   (run 6)
  mult_r1_ohm, mult_c1_pf, mult_c2_pf     (run 7)
  mult_cpu_s                              CPU seconds of this module's ngspice processes
  and model/mult.py's cold lock on p (every corner):
  mult_lock375_us, mult_lock425_us        the modelled lock port's rise after en
  mult_settle375_us, mult_settle425_us    the end of the last PFD event wider than cp_lock's
                                          threshold, after en
  mult_ppm375, mult_ppm425                the locked clock's mean frequency against N x 25 MHz
  mult_phase375_ps, mult_phase425_ps      t(div) - t(ref25) in lock (the static phase offset)
A failed run, a missing edge, lags that do not bracket cp_lock's threshold, a divider off its ratio,
a VCO that does not reach N x 25 MHz inside its points, or a modelled loop that does not lock within
model/mult.py's T_MAX_S raises pll.BenchError. Each run records its simulated time and points in
stats (pll.simulation_figures).

The interface: p["mult"] = {"375": m, "425": m} (SI units; model/mult.py reads it), each m = {
    "ratio": 15 | 17                      cp_div's ratio, as run 6 measured it
    "ib_a"                                the pin's current (run 3)
    "vco": {"vc_v": [...], "f_hz": [...]} clk frequency against vctrl, 0.10-0.50 V (run 2)
    "vc_start_v", "t_start_s"             the ring's start at a cold start (run 1): vctrl at its first
                                          clk edge, and that edge's time after en
    "vbf_err_en_v"                        the bias filter's error at en (run 1; it decays with 16 us)
    "pump": {"vc_v": [...], "i_up_a": [...], "i_dn_a": [...]}   UP into and DN out of vctrl (run 3)
    "reset_delay_s"                       the later PFD pulse's width (run 4)
    "pfd_cq_s"                            ref25's edge to upb's fall (run 4; a common shift)
    "lock_count"                          narrow events in a row until lock rises (the netlist)
    "lock_width_s", "lock_width_dn_s"     an event is wide when t(div) - t(ref25) exceeds the first
                                          (UP leading) or t(ref25) - t(div) the second (run 5)
    "lock_window_delay_s"                 cp_lock's window inverters' delay (run 4)
    "filter": {"r1_ohm", "c1_f", "c2_f"}  cp_filter at the corner (run 7)
    "vc0_v"                               vctrl at en (run 1)
    "div_first_clocks": [...]             clock numbers of div's first rising edges after en, the
                                          short cycles and the first full one (run 6)
    "div_delay_s"                         clk's rising edge to div's (run 6)
    "t_ref25_s": 40e-9, "t_ref25_first_s": 20e-9   ref25's period and first edge after en (the
                                          cold-start plan, as blk_cp_mult has them)
    "jitter_s": 3e-12                     the clock's rms jitter for clock_edges: not measured here;
                                          the architecture's cp_mult budget, which
                                          docs/failures/050's estimate (2.5-3 ps) fits
  }
"""

import concurrent.futures
import json
import re
import resource
import subprocess
import sys

import numpy as np

import loop  # benches/loop.py: kit_cells, the kit's flip-flops by hand as signoff writes them
import pll
from model_blocks import run_analyses  # the model bench's AC/DC deck runner and its checks

sys.path.insert(0, str(pll.ROOT / "model"))
import mult as mult_model  # noqa: E402  (model/mult.py)

JOBS = 2
T_BIAS_EN = 10e-9          # run 1: the bias's en
T_BIAS = 500e-9            # run 1: the sequencer's T_BIAS (rtl/seq.sv: 200 cycles of 2.5 ns)
START_RUN = 400e-9         # run 1: from UP's start at most; the run stops at the ring's first edge (70 ns after it at tt)
START_STEP = 0.5e-9        # run 1: largest step (the truncation error sets it through every edge: chgtol 1e-19)
VCO_STEP = 40e-12          # run 2: largest step, 59 points a 425 MHz cycle
# run 2: (vctrl, dwell), stepped down from a kicked start at 0.50 V; each dwell's part after
# VCO_SETTLE is measured and holds 3 periods at the slowest corner's ring (blk_cp_vco_bias: 105 MHz
# at 0.10 V, ss_cold)
VCO_POINTS = ((0.50, 12e-9), (0.40, 9e-9), (0.35, 9e-9), (0.30, 9e-9), (0.25, 10e-9), (0.225, 11e-9),
              (0.20, 12e-9), (0.175, 14e-9), (0.15, 17e-9), (0.125, 22e-9), (0.10, 32e-9))
VCO_SETTLE = 2.5e-9        # run 2: vring follows a vctrl step within about 1 ns
VCO_FIRST_SETTLE = 5e-9    # run 2: the kicked ring's start
PUMP_RAMP = 30e-9          # run 3: each ramp's length (18 mV a ns)
PUMP_STEP = 100e-12        # run 3: largest step (1.8 mV of the ramp)
PUMP_V_MAX = 0.55
PUMP_OVER = 0.02           # run 3: the ramps run this far past 0 and PUMP_V_MAX, so the grid's ends are read
PUMP_GRID = np.round(np.arange(0.0, PUMP_V_MAX + 1e-9, 0.025), 3)
PUMP_PRINT = (0.15, 0.30, 0.50)
PFD_EVENT = 2e-9           # run 4: events' spacing
PFD_T0 = 4e-9              # run 4: first event (en at 2 ns, vdd settled)
PFD_LAGS = (100e-12,)      # run 4: one event, div lagging: UP is lag + reset delay wide, DN the reset delay
PFD_STEP = 50e-12          # run 4: largest step (the truncation error sets it through the edges: chgtol 1e-19)
LOCK_EVENT = 1e-9          # run 5: events' spacing
LOCK_T0 = 4e-9             # run 5: first event (vdd from 0 V, the inputs high from 2 ns, en at 3 ns)
# run 5: the lags, as multiples of the window's inverter delay (run 4: 25-64 ps over the corners,
# 39.5 ps at tt; the latch set between 1.5 and 1.9 times it), UP leading (+) or DN leading (-)
LOCK_LAGS = (1.3, 1.45, 1.55, 1.65, 1.75, 1.85, 1.95, 2.3, -1.55, -1.65, -1.75, -1.85, -2.1)
LOCK_STEP = 50e-12         # run 5: largest step (chgtol 1e-18 sets it through the edges)
DIV_CLK_HZ = 500e6         # run 6: the ideal clock
DIV_RAMP = 1.5e-9          # run 6: vdd's rise time constant (0.5 ns, as the other decks', stopped with "timestep
                           # too small" at 0.4-0.6 ns, during the rise, at tt, ss_cold or ff_cold by tolerance)
DIV_T_EN = 6e-9            # run 6: en's rise (vdd within 2 % of its value)
DIV_CLOCKS = 25            # run 6: clocks after en: the short cycles and the first full one of each ratio
DIV_STEP = 100e-12         # run 6: largest step (the truncation error sets it through the edges: chgtol 1e-18,
                           # reltol 2e-3: the same edge counts as at 1e-3 and 1e-19, clk to div within 0.3 ps,
                           # at 75 % of the points)
T_REF25 = 40e-9
T_REF25_FIRST = 20e-9      # the cold-start plan: ref25's first edge 20 ns after en (blk_cp_mult)
JITTER_S = 3e-12           # the architecture's cp_mult budget; no run here measures the jitter
KEYS = {"375": 15, "425": 17}


# ---------------------------------------------------------------- running ngspice

def run_tran(setup, name, body, vectors, step, stop, stats):
    """One transient through pll.run_ngspice (its checks), recorded in stats."""
    data, run = pll.run_ngspice(setup, name, body, vectors, step, stop)
    stats.append(run)
    return data


def run_tran_until(setup, name, body, vectors, step, stop, condition, stats, rshunt=1e12):
    """One transient that ngspice stops early once condition holds (its `stop when`), with
    pll.run_ngspice's checks and its rshunt (or the one given); returns {vector: array} up to that
    point."""
    deck, data, log = (setup.dir / f"{name}.{ext}" for ext in ("sp", "dat", "log"))
    data.unlink(missing_ok=True)
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                         f"stop when {condition}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                         f"wrdata {data.name} " + " ".join(vectors), "rusage tranpoints", ".endc"])
    deck.write_text(f"* {name} at {setup.corner}\n{setup.header}{body}\n.options method=trap rshunt={rshunt:g}\n{control}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.dir, env=setup.env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    failure = pll.ngspice_failure(done, done.stdout)
    if failure:
        raise pll.BenchError(f"ngspice failed in {deck}: {failure}")
    if not data.exists():
        raise pll.BenchError(f"ngspice wrote no data for {deck}; see {log}")
    table = np.loadtxt(data, skiprows=1)
    names = data.read_text().split("\n", 1)[0].split()
    found = {key: table[:, index] for index, key in enumerate(names)}
    points = re.search(r"(?i)Transient timepoints\s*=\s*(\d+)", done.stdout)
    if not points:
        raise pll.BenchError(f"no time point count in {log}")
    stats.append({"points": int(points[1]), "sim_ns": float(found["time"][-1]) * 1e9})
    return found


def in_parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def pwl(pairs):
    return "PWL(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in pairs) + ")"


def rising_edges(t, v, level):
    return pll.crossings(t, v, level, rising=True)


def falling_edges(t, v, level):
    return pll.crossings(t, v, level, rising=False)


BIAS = """Xb ben p1 p2 p3 p4 ib_m375 ib_m425 vref vth_lo vth_hi vdd 0 cgm_bias
Nd1 p1 p1 0 0 nmos_rvt nfin=40
Nd2 p2 p2 0 0 nmos_rvt nfin=4
Nd3 p3 p3 0 0 nmos_rvt nfin=4
Nd4 p4 p4 0 0 nmos_rvt nfin=4
Vm375 ib_m375 ib1 0
Vm425 ib_m425 ib2 0
"""   # the other four pins end in diodes, as blk_cgm_bias and blk_cp_vco_bias load them


# ---------------------------------------------------------------- run 1: the start, in the sequencer's order

def start_run(setup, stats):
    """cgm_bias with the x17 multiplier's pump, filter and VCO on ib_m425 (the x15 pin ends in its
    own pump), in the cold-start plan's order: the bias's en at T_BIAS_EN, the multipliers' en T_BIAS
    later, ref25's first edge T_REF25_FIRST after that; with no div edge yet the PFD holds UP, so UP
    is held on from that edge, into the real filter. Returns the bias filter's error at en (vbf -
    vbd), vctrl at en and the ring's start: its first clk edge after en and vctrl then (the ring
    stands still at low vctrl until its loop gain lets it go; it starts from the symmetric state
    that en leaves, as in blk_cp_mult). The x15 multiplier is the same circuit on a pin that reads
    the same current (run 3 prints both pins)."""
    t_en = T_BIAS_EN + T_BIAS
    t_up = t_en + T_REF25_FIRST
    stop = t_up + START_RUN
    body = setup.cells(["cgm_bias", "cp_pump", "cp_filter", "cp_vco"]) + f"""Vdd vdd 0 {{vdd}}
Vben ben 0 {pwl([(0, 0), (T_BIAS_EN, 0), (T_BIAS_EN + 20e-12, setup.vdd)])}
Vmen men 0 {pwl([(0, 0), (t_en, 0), (t_en + 20e-12, setup.vdd)])}
{BIAS}Vu upb 0 {pwl([(0, setup.vdd), (t_up, setup.vdd), (t_up + 20e-12, 0)])}
Vi upi 0 {{vdd}}
Vd dnb 0 {{vdd}}
Xcp1 men upi dnb ib1 vc1 vdd 0 cp_pump
Vc1 vc1 0 0
Xcp2 men upb dnb ib2 vc2 vdd 0 cp_pump
Xf2 vc2 0 cp_filter
Xv2 men vc2 ib2 clk2 vdd 0 cp_vco
Cl2 clk2 0 10f
.options chgtol=1e-19 trtol=1
"""
    # the run stops at the ring's first clk edge (its own `stop when`): the ring's running costs
    # about 120 time points a nanosecond at this tolerance. It starts with the bias off, and the
    # stacked cgm_bias's operating point then needs 10 Gohm on every node, as blk_cp_vco_bias (it
    # failed at ss_cold without it; failure note 320). It runs under Sparse, as mm_vco and mm_pump,
    # whose KLU runs stopped on this bias
    data = run_tran_until(setup, "mm_start", body, ["v(vc2)", "v(clk2)", "v(xv2.vbf)", "v(xv2.vbd)"], START_STEP,
                          stop, f"v(clk2) > {0.6 * setup.vdd:.4f}", stats, rshunt=1e10)
    time = data["time"]
    edges = rising_edges(time, data["v(clk2)"], setup.vdd / 2)
    edges = edges[edges > t_en]
    if len(edges) == 0:
        raise pll.BenchError(f"mm_start: the ring gave no clk edge in the {(stop - t_en) * 1e9:.0f} ns after en with UP on")
    return {"vbf_err_en_v": float(np.interp(t_en, time, data["v(xv2.vbf)"] - data["v(xv2.vbd)"])),
            "vc0_v": float(np.interp(t_en, time, data["v(vc2)"])),
            "t_start_s": float(edges[0] - t_en),
            "vc_start_v": float(np.interp(edges[0], time, data["v(vc2)"]))}


# ---------------------------------------------------------------- run 2: the VCO on the real bias

def vco_run(setup, stats):
    """f(vctrl) of the x17 VCO on ib_m425, every en high from the operating point (the bias filter
    settled), the ring kicked out of its DC state, vctrl stepped down through VCO_POINTS (so the
    ring, once running, keeps running at the low points). The x15 pin carries its pump, as in the
    product; its VCO is the same circuit on a pin that reads the same current (run 3 prints both)."""
    ends, pairs, t = [], [], 0.0
    for index, (volts, dwell) in enumerate(VCO_POINTS):
        pairs.append((t + (20e-12 if index else 0.0), volts))
        t += dwell
        pairs.append((t, volts))
        ends.append(t)
    body = setup.cells(["cgm_bias", "cp_pump", "cp_vco"]) + f"""Vdd vdd 0 {{vdd}}
Vben ben 0 {{vdd}}
Vmen men 0 {{vdd}}
{BIAS}Vu upb 0 {{vdd}}
Vd dnb 0 {{vdd}}
Vc vc 0 {pwl(pairs)}
Xcp1 men upb dnb ib1 vc vdd 0 cp_pump
Xcp2 men upb dnb ib2 vc vdd 0 cp_pump
Xv2 men vc ib2 clk2 vdd 0 cp_vco
Cl2 clk2 0 10f
.ic v(xv2.r1)=0
"""
    # Sparse, not KLU: with KLU this run stopped at 15 ns at ss_cold on the stacked cgm_bias ("timestep
    # too small" in the bias core, which sits still), and ran through with Sparse (failure note 320)
    data = run_tran(setup, "mm_vco", body, ["v(clk2)"], VCO_STEP, ends[-1], stats)
    time = data["time"]
    edges = rising_edges(time, data["v(clk2)"], setup.vdd / 2)
    freq = []
    for index, ((volts, dwell), end) in enumerate(zip(VCO_POINTS, ends)):
        begin = end - dwell + (VCO_FIRST_SETTLE if index == 0 else VCO_SETTLE)
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 3:
            raise pll.BenchError(f"mm_vco: {len(inside)} clk edges at vctrl {volts:.3f} V "
                                 f"({begin * 1e9:.1f}-{end * 1e9:.1f} ns); the ring is not running")
        freq.append((len(inside) - 1) / (inside[-1] - inside[0]))
    order = np.argsort([volts for volts, _ in VCO_POINTS])
    return {"vc_v": [float(VCO_POINTS[k][0]) for k in order], "f_hz": [float(freq[k]) for k in order]}


# ---------------------------------------------------------------- run 3: the pumps on the real bias

def pump_run(setup, stats):
    """Both pumps on their pins, the VCOs absent (the pin's current ends in the pump's diode; the
    VCO's mirror takes none of it), each pump's output on a source through a 0 V ammeter: from the
    operating point (every en high, pumps idle), UP alone with vctrl ramped up past 0 to
    PUMP_V_MAX, then DN alone with vctrl ramped back; UP and DN read on the ramps (the pump's own
    capacitance on the ramp: under 0.1 % of its current)."""
    t_up = 2e-9
    t_dn = t_up + PUMP_RAMP + 2e-9
    stop = t_dn + PUMP_RAMP + 1e-9
    ramp = [(0, 0), (t_up + 2e-9, -PUMP_OVER), (t_up + PUMP_RAMP, PUMP_V_MAX + PUMP_OVER),
            (t_dn + 2e-9, PUMP_V_MAX + PUMP_OVER), (t_dn + PUMP_RAMP, -PUMP_OVER)]
    upb = [(0, setup.vdd), (t_up, setup.vdd), (t_up + 20e-12, 0), (t_dn - 1e-9, 0), (t_dn - 1e-9 + 20e-12, setup.vdd)]
    dnb = [(0, setup.vdd), (t_dn, setup.vdd), (t_dn + 20e-12, 0)]
    body = setup.cells(["cgm_bias", "cp_pump"]) + f"""Vdd vdd 0 {{vdd}}
Vben ben 0 {{vdd}}
Vmen men 0 {{vdd}}
{BIAS}Vu upb 0 {pwl(upb)}
Vd dnb 0 {pwl(dnb)}
Vr vr 0 {pwl(ramp)}
Xcp1 men upb dnb ib1 o1 vdd 0 cp_pump
Va1 o1 vr 0
Xcp2 men upb dnb ib2 o2 vdd 0 cp_pump
Va2 o2 vr 0
"""
    # Sparse, not KLU: its operating point failed at ff_cold under KLU on the stacked cgm_bias and
    # converged with Sparse (failure note 320)
    data = run_tran(setup, "mm_pump", body, ["v(vr)", "i(va1)", "i(va2)", "i(vm375)", "i(vm425)"], PUMP_STEP, stop, stats)
    time = data["time"]
    vc = data["v(vr)"]
    result = {}
    for key, n in (("375", "1"), ("425", "2")):
        cur = data[f"i(va{n})"]
        up_part = (time > t_up + 2.5e-9) & (time < t_up + PUMP_RAMP - 0.1e-9)
        dn_part = (time > t_dn + 2.5e-9) & (time < t_dn + PUMP_RAMP - 0.1e-9)
        # the ammeter's current flows from the pump's output into the source: UP +, DN -
        v_up, i_up = vc[up_part], cur[up_part]
        v_dn, i_dn = vc[dn_part][::-1], -cur[dn_part][::-1]
        if min(v_up[0], v_dn[0]) > 0 or max(v_up[-1], v_dn[-1]) < PUMP_V_MAX:
            raise pll.BenchError(f"mm_pump: the x{KEYS[key]} ramps cover {v_up[0]:.3f}-{v_up[-1]:.3f} V (UP), "
                                 f"{v_dn[0]:.3f}-{v_dn[-1]:.3f} V (DN)")
        result[key] = {"vc_v": [float(v) for v in PUMP_GRID],
                       "i_up_a": [float(i) for i in np.interp(PUMP_GRID, v_up, i_up)],
                       "i_dn_a": [float(i) for i in np.interp(PUMP_GRID, v_dn, i_dn)],
                       "ib_a": float(np.interp(1e-9, time, data[f"i(vm{key})"]))}
    return result


# ---------------------------------------------------------------- run 4: the PFD

def pfd_run(setup, stats):
    """cp_pfd (kit flip-flops) loaded as in cp_mult, by cp_lock and a cp_pump (its ib an ideal 10 uA
    here: the pump is only the PFD's load in this run), vctrl held at 0.20 V; vdd from 0 V with en
    low (failure note 058), en at 2 ns, then PFD_LAGS events PFD_EVENT apart, div lagging ref25 by
    each lag. The reset delay is upb's and dnb's low time at lag 0 (vdd/2); clock-to-output is ref25's
    vdd/2 rise to upb's fall; on the wide events, the delay from cp_lock's UP xor DN pulse (e) to
    its window's second inverter (w2) is the window the lock detector compares against."""
    times = [PFD_T0 + k * PFD_EVENT for k in range(len(PFD_LAGS))]
    ref, div = [(0, 0)], [(0, 0)]
    for t, lag in zip(times, PFD_LAGS):
        for wave, at in ((ref, t), (div, t + lag)):
            wave += [(at, 0), (at + 20e-12, setup.vdd), (at + PFD_EVENT / 2, setup.vdd), (at + PFD_EVENT / 2 + 20e-12, 0)]
    stop = times[-1] + PFD_EVENT * 0.75
    body = setup.cells(["cp_pfd", "cp_lock", "cp_pump"]) + loop.kit_cells(setup, ["cp_pfd"]) + f"""Vdd vdd 0 exp(0 {{vdd}} 0 0.5n 1 1)
Ven en 0 {pwl([(0, 0), (2e-9, 0), (2e-9 + 20e-12, setup.vdd)])}
Vref ref 0 {pwl(ref)}
Vdv div 0 {pwl(div)}
Xpfd en ref div upb dnb vdd 0 cp_pfd
Xlock en upb dnb lock vdd 0 cp_lock
Vib vibs 0 {{vdd}}
Iib vibs ib 10u
Xcp en upb dnb ib vctrl vdd 0 cp_pump
Vc vctrl 0 0.2
Cw_upb upb 0 {{cw}}
Cw_dnb dnb 0 {{cw}}
.options klu chgtol=1e-19 trtol=1
"""
    data = run_tran(setup, "mm_pfd", body, ["v(upb)", "v(dnb)", "v(xlock.e)", "v(xlock.w2)"], PFD_STEP, stop, stats)
    time = data["time"]
    half = setup.vdd / 2
    up_fall, up_rise = falling_edges(time, data["v(upb)"], half), rising_edges(time, data["v(upb)"], half)
    dn_fall, dn_rise = falling_edges(time, data["v(dnb)"], half), rising_edges(time, data["v(dnb)"], half)
    e_rise = rising_edges(time, data["v(xlock.e)"], half)
    w2_rise = rising_edges(time, data["v(xlock.w2)"], half)

    def one(edges, begin, what):
        found = edges[(edges >= begin) & (edges < begin + PFD_EVENT / 2)]
        if len(found) != 1:
            raise pll.BenchError(f"mm_pfd: {len(found)} times '{what}' in the event at {begin * 1e9:.1f} ns")
        return float(found[0])

    t, lag = times[0], PFD_LAGS[0]
    begin = t - 0.2e-9
    uf, ur = one(up_fall, begin, "upb falls"), one(up_rise, begin, "upb rises")
    df, dr = one(dn_fall, begin, "dnb falls"), one(dn_rise, begin, "dnb rises")
    return {"reset_delay": dr - df, "cq": uf - (t + 10e-12), "up_excess": (ur - uf) - (dr - df) - lag,
            "window": one(w2_rise, begin, "w2 rises") - one(e_rise, begin, "e rises")}


# ---------------------------------------------------------------- run 5: the lock detector

def lock_run(setup, stats, reset_delay, window_delay):
    """cp_lock alone, fed ideal PFD outputs (20 ps edges), vdd from 0 V with en low (at ss_cold the
    operating point at full vdd failed, as failure note 058 found for the PFD), the inputs high from
    2 ns, en at 3 ns; events LOCK_EVENT apart from LOCK_T0, UP (or DN)
    leading by each of LOCK_LAGS times window_delay (run 4's delay from cp_lock's xor pulse to its
    window's second inverter), both ending reset_delay after the later one. An event is wide when
    cp_lock's SR latch (lq) sets in it; the window on each side lies between the largest narrow lag
    and the smallest wide one. The count (32 narrow events) is not run here: 32 events take about
    10 000 time points (40 CPU-seconds); it is read from the netlist (lock_count)."""
    lags = [factor * window_delay for factor in LOCK_LAGS]
    times = [LOCK_T0 + k * LOCK_EVENT for k in range(len(lags))]
    upb, dnb = [(0, 0), (2e-9, 0), (2e-9 + 20e-12, setup.vdd)], [(0, 0), (2e-9, 0), (2e-9 + 20e-12, setup.vdd)]
    for t, lag in zip(times, lags):
        t_up, t_dn = t + max(0.0, -lag), t + max(0.0, lag)
        t_end = max(t_up, t_dn) + reset_delay
        for wave, at in ((upb, t_up), (dnb, t_dn)):
            wave += [(at, setup.vdd), (at + 20e-12, 0), (t_end, 0), (t_end + 20e-12, setup.vdd)]
    stop = times[-1] + LOCK_EVENT
    body = setup.cells(["cp_lock"]) + f"""Vdd vdd 0 exp(0 {{vdd}} 0 0.5n 1 1)
Ven en 0 {pwl([(0, 0), (3e-9, 0), (3e-9 + 20e-12, setup.vdd)])}
Vu upb 0 {pwl(upb)}
Vd dnb 0 {pwl(dnb)}
Xlock en upb dnb lock vdd 0 cp_lock
Cl lock 0 2f
.options klu chgtol=1e-18
"""
    data = run_tran(setup, "mm_lock", body, ["v(xlock.lq)"], LOCK_STEP, stop, stats)
    time = data["time"]
    lq_rise = rising_edges(time, data["v(xlock.lq)"], setup.vdd / 2)
    wide = [bool(np.any((lq_rise >= t - 0.1e-9) & (lq_rise < t + LOCK_EVENT - 0.1e-9))) for t in times]
    result = {}
    for side, sign in (("up", 1), ("dn", -1)):
        narrow = [sign * lag for lag, w in zip(lags, wide) if sign * lag > 0 and not w]
        wides = [sign * lag for lag, w in zip(lags, wide) if sign * lag > 0 and w]
        if not narrow or not wides or max(narrow) >= min(wides):
            raise pll.BenchError(f"mm_lock: the lags do not bracket the window, {side} leading "
                                 f"(narrow {narrow}, wide {wides})")
        result[side] = (max(narrow) + min(wides)) / 2
    return result


def lock_count(setup):
    """cp_lock's count: 2 to the number of its ripple counter's toggle stages (cpl_tff), read from the
    netlist (signoff's, or blocks/cp_lock.sp by hand)."""
    if setup.signoff:
        text = open(setup.netlist.split('"')[1]).read()
    else:
        text = (pll.ROOT / "blocks" / "cp_lock.sp").read_text()
    found = re.search(r"^\.subckt\s+cp_lock\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise pll.BenchError("the netlist holds no cp_lock")
    stages = len(re.findall(r"^x\S*\s[^$\n]*\scpl_tff\b", found[0], re.M | re.I))
    if stages == 0:
        raise pll.BenchError("cp_lock holds no cpl_tff stage")
    return 2 ** stages


# ---------------------------------------------------------------- run 6: the divider

def div_run(setup, stats):
    """cp_div alone, both ratios side by side, clocked by an ideal DIV_CLK_HZ clock (20 ps edges).
    vdd rises from 0 V as 1 - exp(-t / DIV_RAMP) with en and the clock low (at ss_cold the
    operating point at full vdd with en low gave NaN, as failure note 058 found for the PFD), en
    rises at DIV_T_EN, the first clock edge comes 1 ns later. Returns each divider's rising edges as clock counts (1 = the first clock edge
    after en) and the delay from a clock edge to div's rise."""
    period = 1 / DIV_CLK_HZ
    t_clk = DIV_T_EN + 1e-9
    stop = t_clk + (DIV_CLOCKS - 0.5) * period
    body = setup.cells(["cp_div"]) + f"""Vdd vdd 0 exp(0 {{vdd}} 0 {DIV_RAMP:.4g} 1 1)
Ven en 0 {pwl([(0, 0), (DIV_T_EN, 0), (DIV_T_EN + 20e-12, setup.vdd)])}
Vclk clk 0 PULSE(0 {{vdd}} {t_clk:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})
Vr0 r0 0 0
Xd15 en clk r0 div15 vdd 0 cp_div
Xd17 en clk vdd div17 vdd 0 cp_div
Cl15 div15 0 2f
Cl17 div17 0 2f
.options klu chgtol=1e-18 reltol=2e-3
"""
    data = run_tran(setup, "mm_div", body, ["v(clk)", "v(div15)", "v(div17)"], DIV_STEP, stop, stats)
    time = data["time"]
    clk = rising_edges(time, data["v(clk)"], setup.vdd / 2)
    result = {}
    for key, vec in (("375", "v(div15)"), ("425", "v(div17)")):
        div = rising_edges(time, data[vec], setup.vdd / 2)
        div = div[div > t_clk]   # div is high while en is low (s9 cleared): its rise with vdd is no edge
        if len(div) < 4:
            raise pll.BenchError(f"mm_div: {len(div)} rising edges of the x{KEYS[key]} divider")
        # each div edge's clock: the last clk edge before it; its count from en (the first clk edge is 1)
        counts = [int(np.searchsorted(clk, d)) for d in div]
        delay = [float(d - clk[c - 1]) for d, c in zip(div, counts)]
        steps = np.diff(counts)
        result[key] = {"counts": counts, "ratio": int(steps[-1]), "steps": [int(s) for s in steps],
                       "delay": float(np.mean(delay[-2:]))}
    return result


# ---------------------------------------------------------------- run 7: cp_filter

def filter_run(setup, stats):
    body = setup.cells(["cp_filter"]) + "Vt t 0 dc 0 ac 1\nxlf t 0 cp_filter\n"
    control = []
    for name, f in (("lo", 1.0), ("hi", 1e11)):
        control += [f"ac lin 1 {f:g} {f:g}", "let yre = -real(i(vt))", "let yim = -imag(i(vt))",
                    f"wrdata mm_cf_{name}.dat yre yim"]
    low, high = run_analyses(setup, "mm_filter", body, control, ["mm_cf_lo.dat", "mm_cf_hi.dat"], stats)
    r1 = 1 / high["yre"][0]
    c2 = high["yim"][0] / (2 * np.pi * 1e11)
    c1 = low["yim"][0] / (2 * np.pi * 1.0) - c2
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise pll.BenchError(f"cp_filter run: R1 {r1:g} ohm, C1 {c1:g} F, C2 {c2:g} F")
    return {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2)}


# ---------------------------------------------------------------- measure()

def runs_at(setup, stats):
    """Every run at setup's corner, two side by side: {run: result}."""
    first = in_parallel({"pfd": lambda: pfd_run(setup, stats), "vco": lambda: vco_run(setup, stats)})
    second = in_parallel({"div": lambda: div_run(setup, stats), "start": lambda: start_run(setup, stats)})
    third = in_parallel({"lock": lambda: lock_run(setup, stats, first["pfd"]["reset_delay"], first["pfd"]["window"]),
                         "pump": lambda: pump_run(setup, stats)})
    runs = {**first, **second, **third}
    runs["filter"] = filter_run(setup, stats)
    runs["count"] = lock_count(setup)
    return runs


def mult_params(runs):
    """p["mult"] from the runs (module docstring)."""
    vco, pump, pfd, div = runs["vco"], runs["pump"], runs["pfd"], runs["div"]
    out = {}
    for key, n in KEYS.items():
        if div[key]["ratio"] != n:
            raise pll.BenchError(f"cp_div divides by {div[key]['ratio']} where {n} is wanted")
        if not vco["f_hz"][0] < n * 25e6 < vco["f_hz"][-1]:
            raise pll.BenchError(f"the VCO runs {vco['f_hz'][0] / 1e6:.1f}-{vco['f_hz'][-1] / 1e6:.1f} MHz over "
                                 f"{vco['vc_v'][0]:.3f}-{vco['vc_v'][-1]:.3f} V: {n * 25} MHz is not inside")
        out[key] = {
            "ratio": n, "ib_a": pump[key]["ib_a"],
            "vco": {"vc_v": list(vco["vc_v"]), "f_hz": list(vco["f_hz"])},
            "vc_start_v": runs["start"]["vc_start_v"], "t_start_s": runs["start"]["t_start_s"],
            "vbf_err_en_v": runs["start"]["vbf_err_en_v"],
            "pump": {"vc_v": pump[key]["vc_v"], "i_up_a": pump[key]["i_up_a"], "i_dn_a": pump[key]["i_dn_a"]},
            "reset_delay_s": pfd["reset_delay"], "pfd_cq_s": pfd["cq"],
            "lock_count": runs["count"], "lock_width_s": runs["lock"]["up"], "lock_width_dn_s": runs["lock"]["dn"],
            "lock_window_delay_s": pfd["window"],
            "filter": dict(runs["filter"]), "vc0_v": runs["start"]["vc0_v"],
            "div_first_clocks": div[key]["counts"], "div_delay_s": div[key]["delay"],
            "t_ref25_s": T_REF25, "t_ref25_first_s": T_REF25_FIRST, "jitter_s": JITTER_S}
    return out


def print_runs(runs):
    """The runs' figures (module docstring)."""
    vco, pump, pfd, div = runs["vco"], runs["pump"], runs["pfd"], runs["div"]
    for key in KEYS:
        pll.figure(f"mult_ib{key}_ua", pump[key]["ib_a"] * 1e6)
    for volts, f in zip(vco["vc_v"], vco["f_hz"]):
        pll.figure(f"mult_f_at_{round(volts * 1e3):03d}_mhz", f / 1e6)
    vc, f = np.array(vco["vc_v"]), np.array(vco["f_hz"])
    for key, n in KEYS.items():
        k = int(np.searchsorted(f, n * 25e6))
        pll.figure(f"mult_vc{key}_v", float(np.interp(n * 25e6, f, vc)))
        pll.figure(f"mult_kv{key}_mhz_per_v", (f[k] - f[k - 1]) / (vc[k] - vc[k - 1]) / 1e6)
    pll.figure("mult_vc_start_v", runs["start"]["vc_start_v"])
    pll.figure("mult_t_start_ns", runs["start"]["t_start_s"] * 1e9)
    pll.figure("mult_vbf_err_en_mv", runs["start"]["vbf_err_en_v"] * 1e3)
    pll.figure("mult_vc0_mv", runs["start"]["vc0_v"] * 1e3)
    worst = 0.0
    for key in KEYS:
        grid = np.array(pump[key]["vc_v"])
        up, dn = np.array(pump[key]["i_up_a"]), np.array(pump[key]["i_dn_a"])
        for volts in PUMP_PRINT:
            pll.figure(f"mult_iup{key}_at_{round(volts * 1e3):03d}_ua", float(np.interp(volts, grid, up)) * 1e6)
            pll.figure(f"mult_idn{key}_at_{round(volts * 1e3):03d}_ua", float(np.interp(volts, grid, dn)) * 1e6)
        inside = (grid >= 0.15 - 1e-9) & (grid <= 0.50 + 1e-9)
        worst = max(worst, float(np.max(np.abs(up[inside] / dn[inside] - 1))))
    pll.figure("mult_updn_worst_pct", worst * 100)
    pll.figure("mult_reset_delay_ps", pfd["reset_delay"] * 1e12)
    pll.figure("mult_pfd_cq_ps", pfd["cq"] * 1e12)
    pll.figure("mult_pfd_up_excess_ps", pfd["up_excess"] * 1e12)
    pll.figure("mult_lock_window_delay_ps", pfd["window"] * 1e12)
    pll.figure("mult_lock_width_up_ps", runs["lock"]["up"] * 1e12)
    pll.figure("mult_lock_width_dn_ps", runs["lock"]["dn"] * 1e12)
    pll.figure("mult_lock_count", runs["count"])
    pll.figure("mult_ratio15", div["375"]["ratio"])
    pll.figure("mult_ratio17", div["425"]["ratio"])
    pll.figure("mult_div_first_clocks", div["375"]["counts"][0])
    pll.figure("mult_div_delay_ps", div["425"]["delay"] * 1e12)
    pll.figure("mult_r1_ohm", runs["filter"]["r1_ohm"])
    pll.figure("mult_c1_pf", runs["filter"]["c1_f"] * 1e12)
    pll.figure("mult_c2_pf", runs["filter"]["c2_f"] * 1e12)


def print_model(p):
    """The modelled cold lock of both multipliers on p, printed (module docstring)."""
    for key, n in KEYS.items():
        lock = mult_model.cold_lock(p, key)
        if not np.isfinite(lock["lock_s"]):
            raise pll.BenchError(f"the modelled x{n} multiplier did not lock within {mult_model.T_MAX_S * 1e6:g} us")
        pll.figure(f"mult_lock{key}_us", lock["lock_s"] * 1e6)
        pll.figure(f"mult_settle{key}_us", lock["settle_s"] * 1e6)
        pll.figure(f"mult_ppm{key}", round(lock["ppm"], 3))
        pll.figure(f"mult_phase{key}_ps", lock["phase_s"] * 1e12)


def measure(setup, stats, p):
    """The multipliers' runs at setup's corner; adds p["mult"] (module docstring) and prints its
    figures, then the modelled cold lock's."""
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = runs_at(setup, stats)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    p = dict(p)
    p["mult"] = mult_params(runs)
    print_runs(runs)
    pll.figure("mult_cpu_s", (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime))
    print_model(p)
    return p


def main():
    setup = pll.Setup(__doc__.split("\n")[0])
    if setup.extra:
        raise pll.BenchError(f"unknown arguments {setup.extra}")
    stats = []
    p = measure(setup, stats, {"corner": setup.corner})
    (setup.dir / "mult_params.json").write_text(json.dumps(p, indent=1) + "\n")
    pll.simulation_figures(stats)


if __name__ == "__main__":
    pll.bench_main(main, "model_mult")
