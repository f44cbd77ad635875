#!/usr/bin/env python3
"""mult: the tracking loop's charge-pump multipliers (cp_mult x15 -> 375 MHz, x17 -> 425 MHz) as
modelled loops, edge by edge on ref25's and the divider's edges, exact between them.

Parameters: p["mult"]["375"] and p["mult"]["425"], filled at each corner by benches/model_mult.py
from its block runs on the netlist (its docstring holds the schema). SI units throughout; time 0 is
the multiplier's en rising (the cold-start plan's MULT state), ref25's rising edges at
t_ref25_first_s + k * t_ref25_s.

Blocks, one function each:
  pfd        three-state PFD of two flip-flops with a reset delay: ref25 sets UP and div sets DN;
             once both are set, both clear reset_delay_s after the later one (the later pulse is
             reset_delay_s wide, the earlier one wider by the phase error). An edge that comes while
             its flip-flop is set, or during the reset, is lost. The flip-flops' clock-to-output
             (pfd_cq_s) delays UP, DN and their release alike, so the pulses are timed from the
             edges themselves.
  pump       UP sources i_up(vctrl), DN sinks i_dn(vctrl) (the run's tables, linear between points,
             held flat past their ends); both on: i_up - i_dn.
  filter     R1 + C1 in parallel with C2 (cp_filter). For a constant current i over h, exactly:
             Q = C1 v1 + C2 v2 grows by i h; d = v2 - v1 relaxes to i R1 C1 / (C1 + C2) with
             tau = R1 C1 C2 / (C1 + C2); v2 = (Q + C1 d) / (C1 + C2). The current is taken at the
             piece's start vctrl and pieces under a pump last at most PIECE_S.
  vco        f(vctrl): the run's curve (0.10-0.50 V), linear between points, straight above it and
             below it exponential from its lowest point with that point's f and slope: a running ring
             keeps running below 0.10 V, about e times slower each 40-60 mV (a scratch run at tt,
             build/mult/scratch/vlow_tt: 94.4 / 56.5 / 30.5 MHz at 0.075 / 0.05 / 0.025 V, where this
             reads 96 / 65 / 44 MHz; a straight line read 87 / 30 / 0). During the pump's DN pulses
             vctrl dips by i R1 to 0.01-0.03 V. On the tt parameters the lock with the measured points
             added and with this form is the same (2.58 / 1.30 us at x15), one ref25 period later
             than with a straight line. The ring stands still until vctrl first reaches vc_start_v (the run's vctrl at its
             first clk edge with UP held on from ref25's first edge, as at a cold start); from there
             its phase is the integral of f over time (Simpson on SUB_S sub-steps, Hermite cubic
             between them for an edge's time).
  divider    div rises div_delay_s after the clk edges numbered div_first_clocks (the cleared chain's
             short cycles and its first full one, counted from the ring's first edge), then every
             ratio clk edges.
  lock_det   cp_lock: each PFD event ends when both pulses clear; it is wide when the phase error
             t(DN set) - t(UP set) exceeds lock_width_s (UP leading) or -lock_width_dn_s (DN
             leading). A wide event clears the count and lock; lock rises at the end of the
             lock_count-th narrow event in a row.
API:
  cold_lock(p, key, seed=1) -> dict(lock_s, settle_s, f_hz, ppm, vctrl_v, phase_s, t_start_s, ...)
      from en with vctrl at vc0_v (the pump's discharge) and the ring still: lock_s the lock port's
      rise after en (the last rise, with lock then high for HOLD_S), settle_s the end of the last
      wide PFD event, f_hz the clock's mean frequency over the last MEAN_CYCLES reference periods,
      ppm against ratio x 25 MHz, vctrl_v at the last ref25 edge, phase_s = t(div) - t(ref25) at
      the last event (negative: div leads). The loop is deterministic; seed is kept for the API.
  clock_edges(p, key, t0_s, t1_s, rng) -> the multiplier's rising clk edges in [t0_s, t1_s) in
      steady lock, ref25's rising edges at k x 40 ns (k x 16 of the 400 MHz reference's 2.5 ns;
      ref_div16's own delay is not in here): one reference period of the locked loop (its static
      phase offset, the divider's delay and the ripple of the PFD's pulses, from this model run
      LOCKED_CYCLES periods from lock) repeated, plus jitter of jitter_s rms (not measured by a
      run: the architecture's cp_mult budget, 3 ps, which docs/failures/050's estimate of the VCO's
      noise, 2.5-3 ps, fits), as a first-order Gauss-Markov process whose correlation time is
      1 / (2 pi f_c), f_c = i_pump R1 Kv / (2 pi N) at lock (the loop tracks slower wander), drawn
      from rng (numpy Generator), so neighbouring edges move together.
`python3 model/mult.py PARAMS.json` prints both multipliers' cold lock (PARAMS.json: a run folder's
mult_params.json or params.json holding "mult").
"""

import json
import sys

import numpy as np

T_MAX_S = 10e-6        # a cold lock that has not locked by then is reported as not locked
HOLD_S = 1e-6          # lock must stay high this long for its rise to count
PIECE_S = 1e-9         # longest piece with a pump current on (vctrl moves about 0.6 mV a ns)
SUB_S = 0.25e-9        # Simpson sub-step of the phase integral (a tenth of a clk period)
MEAN_CYCLES = 10       # reference periods over which f_hz is read
LOCKED_CYCLES = 60     # reference periods run from lock before clock_edges reads its pattern


# ---------------------------------------------------------------- blocks

def vco_f_hz(m, vctrl_v):
    """f(vctrl): linear between the run's points; below the lowest, f0 exp((vctrl - v0) k0 / f0) with
    the lowest point's f0 and the first segment's slope k0; above the highest, straight."""
    vc, f = m["_vc"], m["_f"]
    v = np.asarray(vctrl_v, dtype=float)
    inside = np.interp(v, vc, f)
    k0 = (f[1] - f[0]) / (vc[1] - vc[0])
    low = f[0] * np.exp(np.minimum(v - vc[0], 0.0) * k0 / f[0])
    high = f[-1] + (v - vc[-1]) * (f[-1] - f[-2]) / (vc[-1] - vc[-2])
    return np.maximum(np.where(v < vc[0], low, np.where(v > vc[-1], high, inside)), 0.0)


def pump_a(m, up, dn, vctrl_v):
    """Current into vctrl with UP and/or DN on (the run's tables, flat past their ends)."""
    i = 0.0
    if up:
        i += float(np.interp(vctrl_v, m["_pv"], m["_iup"]))
    if dn:
        i -= float(np.interp(vctrl_v, m["_pv"], m["_idn"]))
    return i


def filter_at(m, v1, v2, i_a, h_s):
    """cp_filter driven by a constant current i_a for h_s (scalar or array): (v1, v2) at h_s."""
    c1, c2, r1 = m["_c1"], m["_c2"], m["_r1"]
    ct = c1 + c2
    tau = r1 * c1 * c2 / ct
    q = c1 * v1 + c2 * v2 + i_a * np.asarray(h_s)
    d_inf = i_a * r1 * c1 / ct
    d = d_inf + (v2 - v1 - d_inf) * np.exp(-np.asarray(h_s) / tau)
    v2_h = (q + c1 * d) / ct
    return v2_h - d, v2_h


def phase_piece(m, v1, v2, i_a, h_s):
    """The VCO's phase gained (cycles) at sub-step nodes over a piece of h_s with current i_a:
    (node times, cumulative phase, f at the nodes), Simpson on each sub-step."""
    n = max(1, int(np.ceil(h_s / SUB_S)))
    nodes = np.linspace(0.0, h_s, n + 1)
    mids = (nodes[:-1] + nodes[1:]) / 2
    f_nodes = vco_f_hz(m, filter_at(m, v1, v2, i_a, nodes)[1])
    f_mids = vco_f_hz(m, filter_at(m, v1, v2, i_a, mids)[1])
    steps = (f_nodes[:-1] + 4 * f_mids + f_nodes[1:]) / 6 * np.diff(nodes)
    return nodes, np.concatenate([[0.0], np.cumsum(steps)]), f_nodes


def crossing_in(nodes, phase, f_nodes, target):
    """Time within a piece at which the phase reaches target (Hermite cubic between the nodes)."""
    k = int(np.searchsorted(phase, target)) - 1
    k = min(max(k, 0), len(nodes) - 2)
    h = nodes[k + 1] - nodes[k]
    p0, p1, m0, m1 = phase[k], phase[k + 1], f_nodes[k] * h, f_nodes[k + 1] * h
    s = (target - p0) / (p1 - p0) if p1 > p0 else 0.5
    for _ in range(6):   # Newton on the cubic
        h00, h10, h01, h11 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s, -2 * s**3 + 3 * s**2, s**3 - s**2
        value = h00 * p0 + h10 * m0 + h01 * p1 + h11 * m1 - target
        slope = (6 * s**2 - 6 * s) * p0 + (3 * s**2 - 4 * s + 1) * m0 + (-6 * s**2 + 6 * s) * p1 + (3 * s**2 - 2 * s) * m1
        if slope <= 0:
            break
        s = min(max(s - value / slope, 0.0), 1.0)
    return nodes[k] + s * h


def start_in(m, v1, v2, i_a, h_s):
    """Time within a piece at which vctrl first reaches vc_start_v, or None (bisection)."""
    target = m["vc_start_v"]
    if filter_at(m, v1, v2, i_a, h_s)[1] < target and i_a <= 0:
        return None
    nodes = np.linspace(0.0, h_s, 33)
    v = filter_at(m, v1, v2, i_a, nodes)[1]
    above = np.nonzero(v >= target)[0]
    if len(above) == 0:
        return None
    k = above[0]
    if k == 0:
        return 0.0
    a, b = nodes[k - 1], nodes[k]
    for _ in range(40):
        c = (a + b) / 2
        if filter_at(m, v1, v2, i_a, c)[1] >= target:
            b = c
        else:
            a = c
    return b


def div_clock(m, k):
    """The clk edge number (1 = the ring's first edge) at which div rises for the k-th time (k from 0)."""
    first = m["div_first_clocks"]
    if k < len(first):
        return first[k]
    return first[-1] + (k - len(first) + 1) * m["ratio"]


def lock_det(m, state, phase_error_s, t_end_s):
    """cp_lock on one PFD event's end; state holds count, lock, last_wide_s, rises, falls."""
    wide = phase_error_s > m["lock_width_s"] or -phase_error_s > m["lock_width_dn_s"]
    if wide:
        state["count"] = 0
        state["last_wide_s"] = t_end_s
        if state["lock"]:
            state["lock"] = False
            state["falls"].append(t_end_s)
        return
    state["count"] += 1
    if state["count"] >= m["lock_count"] and not state["lock"]:
        state["lock"] = True
        state["rises"].append(t_end_s)


# ---------------------------------------------------------------- the loop

def prepared(p, key):
    """The multiplier's parameters with arrays for the blocks above."""
    m = dict(p["mult"][key])
    m["_vc"] = np.asarray(m["vco"]["vc_v"], float)
    m["_f"] = np.asarray(m["vco"]["f_hz"], float)
    m["_pv"] = np.asarray(m["pump"]["vc_v"], float)
    m["_iup"] = np.asarray(m["pump"]["i_up_a"], float)
    m["_idn"] = np.asarray(m["pump"]["i_dn_a"], float)
    m["_r1"], m["_c1"], m["_c2"] = (float(m["filter"][name]) for name in ("r1_ohm", "c1_f", "c2_f"))
    m.setdefault("lock_width_dn_s", m["lock_width_s"])
    return m


def run_loop(m, t_stop_s, state0=None, stop_on_lock=True, record_edges_from_s=None):
    """The loop from en (or from state0) to t_stop_s; returns the final state with its records.
    stop_on_lock: stop once lock has stayed high for HOLD_S."""
    t_ref0, t_ref = m["t_ref25_first_s"], m["t_ref25_s"]
    s = state0 or {"t": 0.0, "v1": m["vc0_v"], "v2": m["vc0_v"], "started": False, "phase": 0.0,
                   "up": False, "dn": False, "t_up": None, "t_dn": None, "t_reset": None,
                   "k_ref": 0, "k_div": 0, "t_div_pending": None,
                   "count": 0, "lock": False, "last_wide_s": 0.0, "rises": [], "falls": [],
                   "events": [], "ref_v2": []}
    edges = []
    while s["t"] < t_stop_s:
        if stop_on_lock and s["lock"] and s["rises"] and s["t"] - s["rises"][-1] >= HOLD_S:
            break
        t = s["t"]
        # the next timed event: ref25 edge, pending div edge, reset release
        t_next_ref = t_ref0 + s["k_ref"] * t_ref
        candidates = [t_next_ref, t_stop_s]
        if s["t_div_pending"] is not None:
            candidates.append(s["t_div_pending"])
        if s["t_reset"] is not None:
            candidates.append(s["t_reset"])
        on = s["up"] or s["dn"]
        i_a = pump_a(m, s["up"], s["dn"], s["v2"])
        t_end = min(candidates)
        if on:
            t_end = min(t_end, t + PIECE_S)
        h = t_end - t
        if h > 0 and not s["started"]:
            t_go = start_in(m, s["v1"], s["v2"], i_a, h)
            if t_go is not None:
                # the ring starts: its first clk edge now, the phase counted from it
                s["v1"], s["v2"] = (float(x) for x in filter_at(m, s["v1"], s["v2"], i_a, t_go))
                s["t"] = t + t_go
                s["started"], s["phase"], s["t_start"] = True, 0.0, s["t"]
                if record_edges_from_s is not None and s["t"] >= record_edges_from_s:
                    edges.append(s["t"])
                continue
        elif h > 0 and s["t_div_pending"] is None:
            nodes, phase, f_nodes = phase_piece(m, s["v1"], s["v2"], i_a, h)
            target = div_clock(m, s["k_div"]) - 1
            if s["phase"] + phase[-1] >= target:
                h = crossing_in(nodes, phase, f_nodes, target - s["phase"])
                t_end = t + h
                s["t_div_pending"] = t_end + m["div_delay_s"]
                s["k_div"] += 1
        if h > 0:
            if s["started"]:
                nodes, phase, f_nodes = phase_piece(m, s["v1"], s["v2"], i_a, h)
                if record_edges_from_s is not None and t_end > record_edges_from_s:
                    whole = np.arange(np.floor(s["phase"]) + 1, s["phase"] + phase[-1] + 1e-12)
                    edges += [t + crossing_in(nodes, phase, f_nodes, w - s["phase"]) for w in whole]
                s["phase"] += phase[-1]
            s["v1"], s["v2"] = (float(x) for x in filter_at(m, s["v1"], s["v2"], i_a, h))
            s["t"] = t_end
        # events at t_end
        if s["t_reset"] is not None and s["t"] >= s["t_reset"] - 1e-18:
            pfd_release(m, s)
        if s["t_div_pending"] is not None and s["t"] >= s["t_div_pending"] - 1e-18:
            s["t_div_pending"] = None
            pfd_edge(m, s, "dn", s["t"])
        if s["t"] >= t_next_ref - 1e-18:
            s["k_ref"] += 1
            s["ref_v2"].append((s["t"], s["v2"]))
            pfd_edge(m, s, "up", s["t"])
    s["edges"] = np.array(edges)
    return s


def pfd_edge(m, s, which, t_edge):
    """A ref25 (which = 'up') or div ('dn') rising edge at the PFD."""
    if s["t_reset"] is not None or s[which]:
        return   # set already, or the reset still holds both flip-flops: the edge is lost
    s[which] = True
    s["t_" + which] = t_edge
    if s["up"] and s["dn"]:
        # both set: they clear reset_delay after the later one. The flip-flops' clock-to-output
        # (pfd_cq_s) delays UP, DN and the release alike, so the pulses' widths and charge are taken
        # from the edges themselves
        s["t_reset"] = max(s["t_up"], s["t_dn"]) + m["reset_delay_s"]


def pfd_release(m, s):
    """Both flip-flops clear: one PFD event ends (cp_lock counts it)."""
    error = s["t_dn"] - s["t_up"]
    s["events"].append((s["t"], error))
    s["up"] = s["dn"] = False
    s["t_reset"] = None
    lock_det(m, s, error, s["t"])


# ---------------------------------------------------------------- API

def cold_lock(p, key, seed=1):
    """The multiplier's cold lock from en (module docstring)."""
    del seed   # the loop is deterministic
    m = prepared(p, key)
    s = run_loop(m, T_MAX_S)
    locked = s["lock"] and s["rises"] and s["t"] - s["rises"][-1] >= HOLD_S - 1e-12
    t_ref = m["t_ref25_s"]
    refs = [t for t, _ in s["ref_v2"]]
    f_hz = mean_frequency(m, s, refs[-1 - MEAN_CYCLES]) if len(refs) > MEAN_CYCLES + 1 else float("nan")
    target = m["ratio"] / t_ref
    last_error = s["events"][-1][1] if s["events"] else float("nan")
    return {"lock_s": float(s["rises"][-1]) if locked else float("inf"),
            "settle_s": float(s["last_wide_s"]), "f_hz": f_hz, "ppm": (f_hz / target - 1) * 1e6,
            "vctrl_v": float(s["ref_v2"][-1][1]) if s["ref_v2"] else float("nan"),
            "phase_s": float(last_error), "t_start_s": float(s.get("t_start", float("nan"))),
            "lock_falls": len(s["falls"]), "events": s["events"]}


def mean_frequency(m, s, t_a):
    """The clock's mean frequency from t_a to the end, from the PFD events' ends (one a reference
    period, ratio clk periods apart)."""
    ev = [t for t, _ in s["events"] if t >= t_a]
    if len(ev) < 2:
        return float("nan")
    return m["ratio"] * (len(ev) - 1) / (ev[-1] - ev[0])


_PATTERN = {}


def locked_pattern(p, key):
    """One reference period of the locked clock: its rising edges' times after ref25's edge, and the
    loop's crossover f_c (for the jitter's correlation)."""
    m = prepared(p, key)
    tag = (key, json.dumps(p["mult"][key], sort_keys=True))
    if tag in _PATTERN:
        return _PATTERN[tag]
    lock = run_loop(m, T_MAX_S)
    if not lock["rises"]:
        raise RuntimeError(f"the x{m['ratio']} model did not lock within {T_MAX_S * 1e6:g} us")
    t_ref = m["t_ref25_s"]
    t_end = lock["t"] + LOCKED_CYCLES * t_ref
    s = run_loop(m, t_end, state0=lock, stop_on_lock=False, record_edges_from_s=t_end - 3 * t_ref)
    k_last = int(np.floor((s["t"] - m["t_ref25_first_s"]) / t_ref))
    t_edge = m["t_ref25_first_s"] + (k_last - 1) * t_ref
    one = s["edges"][(s["edges"] >= t_edge - 0.5 * t_ref / m["ratio"]) &
                     (s["edges"] < t_edge + t_ref - 0.5 * t_ref / m["ratio"])] - t_edge
    if len(one) != m["ratio"]:
        raise RuntimeError(f"the locked x{m['ratio']} model gave {len(one)} clk edges in a reference period")
    v_lock = s["ref_v2"][-1][1]
    dv = 2e-3
    kv = float(vco_f_hz(m, v_lock + dv) - vco_f_hz(m, v_lock - dv)) / (2 * dv)
    i_pump = (pump_a(m, True, False, v_lock) + pump_a(m, False, True, v_lock) * -1) / 2
    f_c = i_pump * m["_r1"] * kv / (2 * np.pi * m["ratio"])
    _PATTERN[tag] = (np.sort(one), f_c, m)
    return _PATTERN[tag]


def clock_edges(p, key, t0_s, t1_s, rng):
    """Rising clk edges in [t0_s, t1_s) in steady lock, with jitter (module docstring)."""
    one, f_c, m = locked_pattern(p, key)
    t_ref = m["t_ref25_s"]
    k0 = int(np.floor(t0_s / t_ref)) - 1
    k1 = int(np.ceil(t1_s / t_ref)) + 1
    ideal = (np.arange(k0, k1)[:, None] * t_ref + one[None, :]).ravel()
    tau = 1 / (2 * np.pi * f_c)
    rho = np.exp(-np.diff(ideal, prepend=ideal[0] - t_ref / m["ratio"]) / tau)
    white = rng.standard_normal(len(ideal))
    wander = np.empty(len(ideal))
    x = white[0] * m["jitter_s"]
    for index in range(len(ideal)):
        if index:
            x = rho[index] * x + np.sqrt(1 - rho[index] ** 2) * m["jitter_s"] * white[index]
        wander[index] = x
    edges = ideal + wander
    return np.sort(edges[(edges >= t0_s) & (edges < t1_s)])


def main():
    if len(sys.argv) != 2:
        print("usage: python3 model/mult.py PARAMS.json", file=sys.stderr)
        sys.exit(2)
    with open(sys.argv[1]) as handle:
        p = json.load(handle)
    for key in ("375", "425"):
        r = cold_lock(p, key)
        print(f"x{p['mult'][key]['ratio']}: lock {r['lock_s'] * 1e6:.3f} us, settled {r['settle_s'] * 1e6:.3f} us "
              f"after en; ring started {r['t_start_s'] * 1e9:.1f} ns; f {r['f_hz'] / 1e6:.4f} MHz "
              f"({r['ppm']:+.1f} ppm); vctrl {r['vctrl_v']:.4f} V; ref25 to div {r['phase_s'] * 1e12:+.1f} ps; "
              f"lock fell {r['lock_falls']} times")


if __name__ == "__main__":
    main()
