#!/usr/bin/env python3
"""main_loop: flaxlock's main loop, edge by edge and linear, from the block runs of one corner.

The flaxlock architecture (Main loop, Model) and docs/loop.md ("The model") give the equations;
this file is them, one function a block. Everything is in the time error at the detector,
    e = t(rising crossing of smp - smn) - t(sampling instant)            (s)
so a reference delayed by x lowers e by x, and e > 0 means the ring is late.

Blocks (p is the dict of one corner, docs/loop.md "The model" lists its keys and their runs):
  ring            f_hz = f_band(vctrl) + Kvdd (vreg - vreg0): the measured f(vctrl) of the band,
                  interpolated; Kv/f0 = (df/dvctrl) / f from the same table
  reference       the sampling instants t_k = k T_ref + delay_k + pulser_s_per_v (vdd(t) - vdd)
  sampler         v = v(e), the held differential value vsp - vsn of the measured table; near lock
                  v = -S e (S = d(smp - smn)/dt at the rising crossing)
  pump            i = Gm (vsn - vsp) = -Gm v into vctrl for tau_p after each sampling instant
                  (2 tau_p in boost); Gm signed as measured
  loop_filter     R1 from vctrl to C1, C2 on vctrl: exact difference equations for a constant
                  current over an interval (charge Q = C1 v1 + C2 v2 and difference d = v2 - v1,
                  which relaxes with tau = R1 C1 C2 / (C1 + C2))
  ldo             vreg = vreg0 + PSR(f) * ripple on vdd (the measured vreg / vdd, complex)
  out_buffer      the clock edge moves by buffer_s_per_v (vdd(t) - vdd)
The edge loop (edge_loop) runs one step a reference cycle: the ring's phase advanced by its
frequency between sampling instants, the sampler reading e through v(e), the pump's charge into
the filter over tau_p, the filter's state to the next sampling instant.
The linear loop (open_loop_z) is the same cycle made linear: its one-cycle matrices are taken from
loop_filter itself, so L(z) is the exact sampled loop of the edge model at small e. open_loop_s is
the continuous form with the half-cycle sampling delay (model/loop_gain.py's), for comparison.
rows(p) gives the figures of the rows bandwidth, phase_margin, jitter and ripple_jitter, and the
lock-in range and boost margin as figures without rows.

The sampler's table {"dt_s", "v"} is v against the time error e above (dt_s = e): v falls through 0
with slope -S (docs/loop.md: v_s = -S e); a table of the other sign is read as it stands, and the
loop then pushes the wrong way, as a swapped pump would.
Use (from a bench, with the project's root as ROOT):
    sys.path.insert(0, str(ROOT / "model")); import main_loop
    figures = main_loop.rows(p)                       # a dict of floats, names in the unit of the row
    e_s = main_loop.step_response(p, 14, 20e-12, 200) # time error after a 20 ps reference delay
    python3 model/main_loop.py RUN/params.json        # prints the rows' figures and worst points
"""

import numpy as np

BW_LIMITS_MHZ = (7.0, 13.0)       # specification: 10 MHz +-30 %, no trim
RC_FACTORS = (0.8, 1.0, 1.2)      # R and C apart, each +-20 % of nominal (specification, Corners)
JITTER_BAND_HZ = (1e6, 200e6)     # specification: integrated jitter 1-200 MHz at 5.6 GHz
JITTER_N = 14                     # 5.6 GHz
RIPPLE_V = 5e-3                   # specification: 5 mV peak on vdd, 1-100 MHz
RIPPLE_F_HZ = np.logspace(6, 8, 41)   # design review R3: 20 points a decade, 1-100 MHz
RIPPLE_N = (12, 14)               # design review R3: at 4.8 and 5.6 GHz
R_TYPE_FOLLOWS = True             # every resistor of R1's type moves with R1 when R moves apart from C:
                                  # gm_pump's Gm goes as 1/R (its degeneration and cgm_bias's constant-gm
                                  # resistor), ss_pulser's tau_p as R (an R C ln2 delay on MOS capacitors,
                                  # which do not follow cfac): Gm R1 holds (architecture: "rfac cancels"),
                                  # Gm R1 tau_p goes as R


# ---------------------------------------------------------------- blocks

def channel(p, n):
    return p["channels"][str(n)]


def table(x, y):
    """A measured table as arrays sorted by x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    order = np.argsort(x)
    return x[order], y[order]


def ring(p, n, band, vctrl_v, vreg_v=None):
    """Ring frequency (Hz) on `band` at vctrl: the measured f(vctrl) interpolated (straight lines
    beyond the grid's ends), plus Kvdd (vreg - vreg0) when vreg is given."""
    ch = channel(p, n)
    vc, f = table(ch["vc_v"], ch["f_hz"][str(band)])
    v = np.asarray(vctrl_v, float)
    f_hz = np.interp(v, vc, f)
    low_slope = (f[1] - f[0]) / (vc[1] - vc[0])
    high_slope = (f[-1] - f[-2]) / (vc[-1] - vc[-2])
    f_hz = np.where(v < vc[0], f[0] + low_slope * (v - vc[0]), f_hz)
    f_hz = np.where(v > vc[-1], f[-1] + high_slope * (v - vc[-1]), f_hz)
    if vreg_v is not None:
        f_hz = f_hz + ch["kvdd_hz_per_v"] * (vreg_v - p["vreg_v"])
    return f_hz


def kv_over_f0(p, n, band):
    """Kv/f0 (1/V) at each point of the drift window's grid: (df/dvctrl) / f, central differences."""
    vc, f = table(channel(p, n)["vc_v"], channel(p, n)["f_hz"][str(band)])
    return np.gradient(f, vc) / f


def vctrl_for(p, n, band, f_hz):
    """The vctrl at which `band` runs at f_hz (the inverse of ring, by bisection)."""
    low, high = -1.0, 2.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if ring(p, n, band, middle) < f_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def reference(p, k, delay_s, ripple=None):
    """Sampling instant k (s): k T_ref, plus the reference's delay, plus ss_pulser's supply
    sensitivity on vdd's ripple at that time (the sampling instant is in the reference path)."""
    t_s = k / p["f_ref_hz"] + delay_s
    return t_s + p["pulser_s_per_v"] * vdd_ripple(ripple, t_s)


def sampler(p, n, e_s):
    """Held differential value vsp - vsn (V) for a time error e (s): the measured v(e) of the
    channel, periodic with the ring's period where the table spans one; otherwise past its ends
    (+-90 ps; a 4.8 GHz half period is 104 ps) in a straight line to 0 at half a ring period,
    where the tap's falling crossing is."""
    e_tab, v_tab = table(channel(p, n)["sampler"]["dt_s"], channel(p, n)["sampler"]["v"])
    period = 1 / (n * p["f_ref_hz"])
    if e_tab[-1] - e_tab[0] >= period:      # a whole period measured: the characteristic repeats
        return np.interp(e_s, e_tab, v_tab, period=period)
    half = period / 2
    if e_tab[0] > -half:
        e_tab, v_tab = np.concatenate(([-half], e_tab)), np.concatenate(([0.0], v_tab))
    if e_tab[-1] < half:
        e_tab, v_tab = np.concatenate((e_tab, [half])), np.concatenate((v_tab, [0.0]))
    return np.interp(e_s, e_tab, v_tab)


def sampler_zero(p, n):
    """The time error (s) at which the held value falls through 0 nearest e = 0: where the loop
    locks, the sampler's static offset against smp_pulse's fall (its switch opens early, W1)."""
    e_tab, v_tab = table(channel(p, n)["sampler"]["dt_s"], channel(p, n)["sampler"]["v"])
    falls = [k for k in range(len(e_tab) - 1) if v_tab[k] > 0 >= v_tab[k + 1]]
    if not falls:
        raise ValueError(f"sampler N={n}: the table has no falling zero (v = -S e expected)")
    k = min(falls, key=lambda one: abs(e_tab[one]))
    return float(e_tab[k] + v_tab[k] * (e_tab[k + 1] - e_tab[k]) / (v_tab[k] - v_tab[k + 1]))


def sampler_slope(p, n):
    """dv/de (V/s) of the measured table within 10 ps of its zero: -S for the project's sign."""
    e_tab, v_tab = table(channel(p, n)["sampler"]["dt_s"], channel(p, n)["sampler"]["v"])
    near = np.abs(e_tab - sampler_zero(p, n)) <= 10e-12
    return np.polyfit(e_tab[near], v_tab[near], 1)[0]


def pump(v, gm_s, tau_p_s):
    """(current into vctrl in A, its duration in s): i = Gm (vsn - vsp) = -Gm v for tau_p."""
    return -gm_s * v, tau_p_s


def loop_filter(v2, v1, i_a, t_s, r1, c1, c2):
    """R1 from vctrl (v2, across C2) to C1 (v1), a current i into vctrl for t_s.
    Exact for constant i: Q = C1 v1 + C2 v2 grows as i t; d = v2 - v1 relaxes to i R1 C1/(C1 + C2)
    with tau = R1 C1 C2/(C1 + C2). Returns (v2, v1, integral of v2 over t_s in V s)."""
    c_sum = c1 + c2
    tau = r1 * c1 * c2 / c_sum
    q0 = c1 * v1 + c2 * v2
    d0 = v2 - v1
    d_end = i_a * r1 * c1 / c_sum
    decay = np.exp(-t_s / tau)
    q = q0 + i_a * t_s
    d = d_end + (d0 - d_end) * decay
    q_int = q0 * t_s + 0.5 * i_a * t_s ** 2
    d_int = d_end * t_s + (d0 - d_end) * tau * (1 - decay)
    return (q + c1 * d) / c_sum, (q - c2 * d) / c_sum, (q_int + c1 * d_int) / c_sum


def psr(p, f_hz):
    """vreg / vdd (complex) at f_hz: the measured magnitude and phase, interpolated over log f."""
    f_tab, mag = table(p["psr"]["f_hz"], p["psr"]["mag"])
    phase_deg = table(p["psr"]["f_hz"], p["psr"]["phase_deg"])[1]
    f = np.asarray(f_hz, float)
    if np.any(f < f_tab[0] * 0.999) or np.any(f > f_tab[-1] * 1.001):
        raise ValueError(f"PSR asked at {f.min():.3g}-{f.max():.3g} Hz, measured only {f_tab[0]:.3g}-{f_tab[-1]:.3g} Hz")
    magnitude = np.exp(np.interp(np.log(f), np.log(f_tab), np.log(mag)))
    phase = np.radians(np.interp(np.log(f), np.log(f_tab), np.unwrap(phase_deg, period=360)))
    return magnitude * np.exp(1j * phase)


def vdd_ripple(ripple, t_s):
    """vdd - vdd0 (V) at t for ripple = (peak V, f Hz), or 0 without ripple."""
    if ripple is None:
        return 0.0
    amp_v, f_hz = ripple
    return amp_v * np.sin(2 * np.pi * f_hz * t_s)


def ldo(p, ripple, t0_s, t1_s=None):
    """vreg - vreg0 (V): vreg = vreg0 + PSR * ripple on vdd. At t0 alone, or its mean over
    [t0, t1] (exact for a sine: the ring's frequency is straight in vreg)."""
    if ripple is None:
        return 0.0
    amp_v, f_hz = ripple
    h = psr(p, f_hz)
    w = 2 * np.pi * f_hz
    if t1_s is None:
        return abs(h) * amp_v * np.sin(w * t0_s + np.angle(h))
    # the integral of |h| A sin(w t + arg h) is -|h| A cos(w t + arg h) / w
    integral = -abs(h) * amp_v * (np.cos(w * t1_s + np.angle(h)) - np.cos(w * t0_s + np.angle(h))) / w
    return integral / (t1_s - t0_s)


def out_buffer(p, ripple, t_s):
    """The clock edge's move at ckp (s): out_buffer's supply sensitivity on vdd's ripple."""
    return p["buffer_s_per_v"] * vdd_ripple(ripple, t_s)


def passives(p, n, x_r=None, x_c=None, boost=False):
    """Gm, tau_p, R1, C1, C2 with R and C at x_r, x_c of nominal (the corner's own rfac, cfac by
    default). Where the block runs measured Gm and tau_p at rfac 0.8, 1.0 and 1.2 (p["r_apart"])
    they are read there; otherwise the corner's Gm and tau_p are scaled, with R_TYPE_FOLLOWS, Gm as
    1/R and tau_p as R (2 tau_p in boost)."""
    x_r = p["rfac"] if x_r is None else x_r
    x_c = p["cfac"] if x_c is None else x_c
    passive = dict(r1=p["r1_ohm"] / p["rfac"] * x_r, c1=p["c1_f"] / p["cfac"] * x_c, c2=p["c2_f"] / p["cfac"] * x_c)
    if "r_apart" in p:
        # measured: ss_pulser's tau_p and gm_pump's Gm at rfac 0.8, 1.0 and 1.2 at this corner's
        # process, vdd and temperature (the block runs, run 9), read at x_r
        apart = p["r_apart"]
        tau = apart["tau_p_boost_s"] if boost else apart["tau_p_s"]
        return dict(passive, gm=float(np.interp(x_r, apart["rfac"], apart["gm_s"][str(n)])),
                    tau_p=float(np.interp(x_r, apart["rfac"], tau)))
    r_move = x_r / p["rfac"] if R_TYPE_FOLLOWS else 1.0
    return dict(passive, gm=channel(p, n)["gm_s"] / r_move,
                tau_p=(p["tau_p_boost_s"] if boost else p["tau_p_s"]) * r_move)


def ring_white_c(p):
    """The ring's white-FM jitter constant c (s): a free-running ring's edge wanders by c T in
    variance over a time T. From the 1/f^2 part of the measured phase noise: S_phi(f) = 2 c f0^2/f^2
    (one-sided), c = S_phi f^2 / (2 f0^2), taken where S_phi f^2 is least over 1-100 MHz (above the
    flicker corner)."""
    f = np.asarray(p["noise"]["f_hz"], float)
    s_phi = np.asarray(p["noise"]["ring_phase_rad2_per_hz"], float)
    f0 = JITTER_N * p["f_ref_hz"]
    inside = (f >= 1e6) & (f <= 100e6)
    return float(np.min(s_phi[inside] * f[inside] ** 2)) / (2 * f0 ** 2)


# ---------------------------------------------------------------- the loop, edge by edge

def edge_loop(p, n, cycles, band=None, ref_delay_s=None, ripple=None, jitter_seed=None,
              boost=False, x_r=None, x_c=None, e0_s=None, df0_hz=0.0):
    """The main loop edge by edge, one step a reference cycle, from lock on `band` (the channel's
    own by default) at the vctrl where the ring runs at N f_ref.
    ref_delay_s: the reference's delay at each sampling instant (array of `cycles`), or None;
    ripple: (peak V, f Hz) on vdd, or None; jitter_seed: the ring's white-FM jitter (ring_white_c)
    from a numpy generator with this seed, or None for none; e0_s: the time error at the start
    (by default the sampler's zero, where the loop is locked);
    df0_hz: the ring's frequency error at the start (both capacitors at the vctrl that gives it).
    Returns a dict of arrays, one entry a sampling instant:
      e_s      the time error the sampler reads
      vctrl_v  vctrl at the sampling instant
      t_s      the sampling instant
      out_s    the ring's crossing less the ideal instant k T_ref, plus out_buffer's move (the
               clock's time error at ckp; the reference's own delay and the pulser's move included)
    """
    f_ref = p["f_ref_hz"]
    f_lock = n * f_ref
    band = channel(p, n)["band"] if band is None else band
    rc = passives(p, n, x_r, x_c, boost)
    delays = np.zeros(cycles) if ref_delay_s is None else np.asarray(ref_delay_s, float)
    c_white = ring_white_c(p) if jitter_seed is not None else 0.0
    rng = np.random.default_rng(jitter_seed if jitter_seed is not None else 0)

    v2 = v1 = vctrl_for(p, n, band, f_lock + df0_hz)
    t = reference(p, 0, delays[0], ripple)
    e0_s = sampler_zero(p, n) if e0_s is None else e0_s
    phase = -e0_s * f_lock      # ring phase in cycles, 0 at a rising crossing of the tap
    out = {name: np.zeros(cycles) for name in ("e_s", "vctrl_v", "t_s", "out_s")}
    for k in range(cycles):
        f_now = ring(p, n, band, v2, p["vreg_v"] + ldo(p, ripple, t))
        e = -(phase - np.round(phase)) / f_now
        out["e_s"][k], out["vctrl_v"][k], out["t_s"][k] = e, v2, t
        out["out_s"][k] = t + e - k / f_ref + out_buffer(p, ripple, t + e)
        if k == cycles - 1:
            break
        i_a, tau_p = pump(sampler(p, n, e), rc["gm"], rc["tau_p"])
        t_next = reference(p, k + 1, delays[k + 1], ripple)
        for t_len, current in ((tau_p, i_a), (t_next - t - tau_p, 0.0)):
            v2_new, v1_new, v2_int = loop_filter(v2, v1, current, t_len, rc["r1"], rc["c1"], rc["c2"])
            vreg_mean = ldo(p, ripple, t, t + t_len)
            # the ring's phase over the interval, at its mean vctrl (exact where f is straight
            # over the few mV a cycle moves) and its mean vreg
            phase += ring(p, n, band, v2_int / t_len, p["vreg_v"] + vreg_mean) * t_len
            if c_white:
                phase += f_lock * np.sqrt(c_white * t_len) * rng.standard_normal()
            v2, v1, t = v2_new, v1_new, t + t_len
    return out


def step_response(p, n, step_s=20e-12, cycles=200, band=None, x_r=None, x_c=None, boost=False):
    """The time error's change from its locked value at each sampling instant after the reference
    is delayed by step_s from lock (edge by edge): element 0 is the first sampling instant after
    the step (-step_s). The locked value itself (the sampler's zero, sampler_zero) is taken off by
    a run without the step from the same start."""
    delays = np.full(cycles + 1, step_s)
    delays[0] = 0.0
    stepped = edge_loop(p, n, cycles + 1, band, delays, x_r=x_r, x_c=x_c, boost=boost)
    still = edge_loop(p, n, cycles + 1, band, np.zeros(cycles + 1), x_r=x_r, x_c=x_c, boost=boost)
    return stepped["e_s"][1:] - still["e_s"][1:]


# ---------------------------------------------------------------- the loop, linear

def gain(p, n, band=None, vctrl_v=None, x_r=None, x_c=None, boost=False):
    """The linear loop's parameters at one point: Gm, R1, C1, C2, S, tau_p, Kv/f0, f_ref.
    S and Kv/f0 at vctrl (the channel's lock point by default) on `band`. S is the detector's slope
    as the pump sees it: the tap's slope at vctrl times the sampler's held-to-tap ratio at lock (the
    held table's slope over the tap's S at vc_lock). S on a neighbour band is the channel band's at
    the same vctrl times the frequency ratio (the tap's slope is referenced to the ring's period: S
    goes as f0)."""
    ch = channel(p, n)
    band = ch["band"] if band is None else band
    vc, s_tab = table(ch["vc_v"], ch["s_v_per_s"])
    vctrl_v = ch["vc_lock_v"] if vctrl_v is None else vctrl_v
    held_over_tap = -sampler_slope(p, n) / np.interp(ch["vc_lock_v"], vc, s_tab)
    s_slope = np.interp(vctrl_v, vc, s_tab) * held_over_tap
    if int(band) != int(ch["band"]):
        s_slope *= ring(p, n, band, vctrl_v) / ring(p, n, ch["band"], vctrl_v)
    return dict(passives(p, n, x_r, x_c, boost), s_slope=float(s_slope),
                kv_over_f0=float(np.interp(vctrl_v, vc, kv_over_f0(p, n, band))), f_ref=p["f_ref_hz"])


def one_cycle(g):
    """The edge loop's cycle made linear, state x = (v2, v1, y) at a sampling instant, y the ring's
    crossing time (e = y - reference): x_next = A x + B e. Built from loop_filter itself."""
    t_ref = 1 / g["f_ref"]

    def cycle(v2, v1, y, e):
        v2, v1, int1 = loop_filter(v2, v1, g["gm"] * g["s_slope"] * e, g["tau_p"], g["r1"], g["c1"], g["c2"])
        v2, v1, int2 = loop_filter(v2, v1, 0.0, t_ref - g["tau_p"], g["r1"], g["c1"], g["c2"])
        return np.array([v2, v1, y - g["kv_over_f0"] * (int1 + int2)])

    a = np.column_stack([cycle(*unit, 0.0) for unit in np.eye(3)])
    b = cycle(0.0, 0.0, 0.0, 1.0)
    return a, b


def open_loop_z(f_hz, g):
    """L at z = exp(j 2 pi f / f_ref): the exact sampled loop (L = -y/e, H = L / (1 + L))."""
    a, b = one_cycle(g)
    z = np.exp(2j * np.pi * np.asarray(f_hz, float) / g["f_ref"])
    x = np.linalg.solve(z[:, None, None] * np.eye(3) - a, np.broadcast_to(b, (len(z), 3))[..., None])
    return -x[:, 2, 0]


def stable(g):
    """The closed sampled loop's poles all inside the unit circle."""
    a, b = one_cycle(g)
    closed = a + np.outer(b, [0.0, 0.0, 1.0])
    return bool(np.max(np.abs(np.linalg.eigvals(closed))) < 1)


def open_loop_s(f_hz, g):
    """L(s) with the half-cycle sampling delay (model/loop_gain.py's form), for comparison."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    z_filter = (1 + s * g["r1"] * g["c1"]) / (s * (g["c1"] + g["c2"]) * (1 + s * g["r1"] * g["c1"] * g["c2"] / (g["c1"] + g["c2"])))
    return (g["gm"] * g["s_slope"] * g["tau_p"] * g["f_ref"] * g["kv_over_f0"] * z_filter
            * np.exp(-s / (2 * g["f_ref"])) / s)


def closed_loop(loop):
    return loop / (1 + loop)


F_GRID_HZ = np.logspace(5, np.log10(199.9e6), 1500)


def figures(g, open_loop=open_loop_z):
    """(crossover Hz, phase margin deg, closed-loop -3 dB Hz, peaking dB) of the loop at g.
    An unstable loop (a pole on or outside the unit circle) has no bandwidth: it reads 0 Hz, and its
    margin is read from the unwrapped phase (negative for a loop of the wrong sign)."""
    f = F_GRID_HZ
    loop = open_loop(f, g)
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))   # the double integrator: -180 deg at low f
    above = np.nonzero(np.abs(loop) >= 1)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        return np.nan, np.nan, 0.0, np.nan
    i = above[-1]            # |L| falls through 1 between f[i] and f[i + 1] (last crossing)
    w = np.log(np.abs(loop[i])) / (np.log(np.abs(loop[i])) - np.log(np.abs(loop[i + 1])))
    f_c = np.exp(np.log(f[i]) + w * (np.log(f[i + 1]) - np.log(f[i])))
    margin = 180 + np.degrees(phase[i] + w * (phase[i + 1] - phase[i]))
    closed = np.abs(closed_loop(loop))
    peak = 20 * np.log10(closed.max())
    if open_loop is open_loop_z and not stable(g):
        return f_c, min(margin, 0.0), 0.0, peak
    below = np.nonzero(closed < 1 / np.sqrt(2))[0]
    j = below[below > np.argmax(closed)][0]
    w = (closed[j - 1] - 1 / np.sqrt(2)) / (closed[j - 1] - closed[j])
    bw = np.exp(np.log(f[j - 1]) + w * (np.log(f[j]) - np.log(f[j - 1])))
    return f_c, margin, bw, peak


def step_response_linear(p, n, step_s=20e-12, cycles=200, **point):
    """The linear sampled loop's time error after the same reference step (element 0: e = -step_s);
    `point` as gain()'s keywords."""
    a, b = one_cycle(gain(p, n, **point))
    x = np.zeros(3)
    errors = np.zeros(cycles)
    for k in range(cycles):
        errors[k] = x[2] - step_s
        x = a @ x + b * errors[k]
    return errors


# ---------------------------------------------------------------- rows

def gain_set(p, n):
    """Every point the loop may run at for channel n: the channel's band and its neighbours, every
    vctrl of the drift window's grid, R and C at RC_FACTORS of nominal apart."""
    ch = channel(p, n)
    for band in ch["f_hz"]:
        for vctrl in ch["vc_v"]:
            for x_r in RC_FACTORS:
                for x_c in RC_FACTORS:
                    yield dict(band=int(band), vctrl_v=float(vctrl), x_r=x_r, x_c=x_c)


def lock_in_hz(p, n, g):
    """Lock-in: the frequency the proportional path moves at the detector's peak,
    Kv R1 Gm v_peak tau_p f_ref (the architecture's ~1.6 f_c for a peak/slope of about 1.6 rad)."""
    f0 = n * p["f_ref_hz"]
    v_peak = np.max(np.abs(channel(p, n)["sampler"]["v"]))
    return g["kv_over_f0"] * f0 * g["r1"] * abs(g["gm"]) * v_peak * g["tau_p"] * g["f_ref"]


def peak_over_slope_rad(p, n):
    """The sampler characteristic's peak over its slope at lock, in radians of the ring's period."""
    v_peak = np.max(np.abs(channel(p, n)["sampler"]["v"]))
    return 2 * np.pi * n * p["f_ref_hz"] * v_peak / abs(sampler_slope(p, n))


def noise_sources(p, f_hz, loop):
    """Output time-error PSD (s^2/Hz, one-sided) by source at 5.6 GHz, for the loop L at f_hz."""
    nz = p["noise"]
    f0 = JITTER_N * p["f_ref_hz"]
    f_tab = np.asarray(nz["f_hz"], float)

    def at(name):
        psd = np.asarray(nz[name], float)
        if psd.shape != f_tab.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise ValueError(f"noise {name}: not a PSD on noise f_hz ({psd.shape} against {f_tab.shape})")
        return np.exp(np.interp(np.log(f_hz), np.log(f_tab), np.log(np.maximum(psd, 1e-300))))

    h = closed_loop(loop)
    kvdd = channel(p, JITTER_N)["kvdd_hz_per_v"]
    return {
        # the free-running ring, high-passed by the loop: x |1 - H|^2
        "ring": at("ring_phase_rad2_per_hz") / (2 * np.pi * f0) ** 2 * np.abs(1 - h) ** 2,
        # vreg's noise through Kvdd to frequency, integrated to time (Kvdd v / (f0 j 2 pi f)): x |1 - H|^2
        "ldo": (kvdd / f0) ** 2 * at("ldo_v2_per_hz") / (2 * np.pi * f_hz) ** 2 * np.abs(1 - h) ** 2,
        # sampler + pump + R1, referred to the detector's input as time: low-passed, x |H|^2
        "detector": at("detector_s2_per_hz") * np.abs(h) ** 2,
        # ss_pulser's timing noise of the sampling instant: in the reference path, x |H|^2
        "ref_path": at("ref_path_s2_per_hz") * np.abs(h) ** 2,
        # out_buffer's added timing noise: outside the loop, direct
        "buffer": at("buffer_s2_per_hz"),
    }


F_JITTER_HZ = np.logspace(np.log10(JITTER_BAND_HZ[0]), np.log10(JITTER_BAND_HZ[1]), 2000)


def jitter_by_source(p, g):
    """rms jitter (s) of each source and in total over 1-200 MHz at 5.6 GHz, loop at g."""
    psd = noise_sources(p, F_JITTER_HZ, open_loop_z(F_JITTER_HZ, g))
    rms = {name: float(np.sqrt(np.trapezoid(s, F_JITTER_HZ))) for name, s in psd.items()}
    rms["total"] = float(np.sqrt(sum(value ** 2 for value in rms.values())))
    return rms


def phase_noise(p, g, f_hz=None):
    """Output phase noise by source and in total, L(f) in dBc/Hz at 5.6 GHz (L = S_phi / 2)."""
    f_hz = np.logspace(4, np.log10(199.9e6), 400) if f_hz is None else f_hz
    psd = noise_sources(p, f_hz, open_loop_z(f_hz, g))
    psd["total"] = sum(psd.values())
    f0 = JITTER_N * p["f_ref_hz"]
    return f_hz, {name: 10 * np.log10(s * (2 * np.pi * f0) ** 2 / 2) for name, s in psd.items()}


def ripple_pp(p, n, g, f_hz=RIPPLE_F_HZ, amp_v=RIPPLE_V):
    """Peak-to-peak output time error (s) for amp_v peak on vdd at each f_hz, channel n, loop g:
      ring path   Kvdd PSR(f) A / (f0 2 pi f) x |1 - H|   (vdd -> vreg -> frequency -> time)
      pulser      pulser_s_per_v A x |H|                   (the sampling instant: reference path)
      buffer      buffer_s_per_v A                         (outside the loop)
    added by magnitude (the pulser's and buffer's are static sensitivities whose phase at the ripple
    frequency is not measured): the bound the row reads. Also the phasor sum, for information.
    Returns (p-p by magnitude, p-p of the phasor sum, ring path's p-p alone)."""
    f0 = n * p["f_ref_hz"]
    h = closed_loop(open_loop_z(f_hz, g))
    ring_path = -channel(p, n)["kvdd_hz_per_v"] * psr(p, f_hz) * amp_v / (f0 * 2j * np.pi * f_hz) * (1 - h)
    pulser_path = p["pulser_s_per_v"] * amp_v * h
    buffer_path = p["buffer_s_per_v"] * amp_v * np.ones_like(h)
    bound = np.abs(ring_path) + np.abs(pulser_path) + np.abs(buffer_path)
    return 2 * bound, 2 * np.abs(ring_path + pulser_path + buffer_path), 2 * np.abs(ring_path)


def sweep(p):
    """Every point of every channel's gain set with its figures: a list of dicts."""
    table = []
    for n in sorted(int(key) for key in p["channels"]):
        for point in gain_set(p, n):
            g = gain(p, n, **point)
            f_c, pm, bw, peak = figures(g)
            boost = gain(p, n, boost=True, **point)
            table.append(dict(point, n=n, g=g, f_c_hz=f_c, pm_deg=pm, bw_hz=bw, peaking_db=peak,
                              pm_boost_deg=figures(boost)[1], lock_in_hz=lock_in_hz(p, n, g)))
    return table


def describe(row):
    return (f"N={row['n']} band {row['band']} vctrl {row['vctrl_v']:.3f} V R x{row['x_r']:.1f} "
            f"C x{row['x_c']:.1f}")


def rows(p, detail=False, jitter=True):
    """The figures of the rows bandwidth, phase_margin, jitter and ripple_jitter (and lock-in and
    the boost margin, without rows), each worst over its set. A dict of floats; with detail=True
    also (figures, detail) where detail holds the worst points' descriptions, the gain set's table
    and the phase noise by source at the jitter's worst gain (arrays, for plot_phase_noise.py).
    jitter=False leaves the jitter figures out (by hand, on a p without the noise runs)."""
    if jitter and "noise" not in p:
        raise ValueError("p has no 'noise' (benches/model_noise.py): the jitter row cannot be computed")
    table = sweep(p)
    bw = np.array([row["bw_hz"] for row in table]) / 1e6
    low, high = int(np.argmin(bw)), int(np.argmax(bw))
    worst_bw = low if bw[low] - BW_LIMITS_MHZ[0] <= BW_LIMITS_MHZ[1] - bw[high] else high
    pm = np.array([row["pm_deg"] for row in table])
    worst_pm = int(np.nanargmin(pm)) if np.any(np.isfinite(pm)) else 0
    fig = {
        "bw_mhz": bw[worst_bw], "bw_min_mhz": bw[low], "bw_max_mhz": bw[high],
        "pm_deg": float(pm[worst_pm]) if np.isfinite(pm[worst_pm]) else -180.0,
        "bw_nominal_mhz": figures(gain(p, JITTER_N))[2] / 1e6,
        "pm_nominal_deg": figures(gain(p, JITTER_N))[1],
        "unstable_points": float(sum(row["bw_hz"] == 0 for row in table)),
        "gain_points": float(len(table)),
        "fc_min_mhz": min(row["f_c_hz"] for row in table) / 1e6,
        "fc_max_mhz": max(row["f_c_hz"] for row in table) / 1e6,
        "peaking_max_db": max(row["peaking_db"] for row in table),
        "pm_boost_deg": min(row["pm_boost_deg"] for row in table),
        "lock_in_min_mhz": min(row["lock_in_hz"] for row in table) / 1e6,
        "peak_over_slope_rad": min(peak_over_slope_rad(p, int(n)) for n in p["channels"]),
    }
    detail_out = {"bw_min": describe(table[low]), "bw_max": describe(table[high]),
                  "pm": describe(table[worst_pm]), "table": table}

    unstable = [row for row in table if row["n"] == JITTER_N
                and (row["bw_hz"] == 0 or not np.isfinite(row["pm_deg"]) or row["pm_deg"] <= 0)]
    if jitter and unstable:
        # an unstable loop has no closed-loop jitter: the jitter figures are not printed, so the
        # row reads "not measured" and fails, rather than a figure of a loop that does not exist
        fig["jitter_unstable_points"] = float(len(unstable))
        jitter = False
    if jitter:
        # jitter at 5.6 GHz: nominal gain (the channel's band at its lock vctrl, the corner's R
        # and C) and the worst of the gain set
        nominal = jitter_by_source(p, gain(p, JITTER_N))
        over_set = [(jitter_by_source(p, row["g"]), row) for row in table if row["n"] == JITTER_N]
        worst, worst_row = max(over_set, key=lambda item: item[0]["total"])
        fig["jitter_ps"] = worst["total"] * 1e12
        fig["jitter_nominal_ps"] = nominal["total"] * 1e12
        for name in ("ring", "ldo", "detector", "ref_path", "buffer"):
            fig[f"jitter_{name}_ps"] = worst[name] * 1e12
        detail_out["jitter"] = describe(worst_row)

    # ripple: 5 mV peak on vdd, 1-100 MHz, at 4.8 and 5.6 GHz, worst over each channel's gain set
    fig["ripple_jitter_pp_ps"] = 0.0
    for n in RIPPLE_N:
        for row in (row for row in table if row["n"] == n):
            bound, phasor, ring_only = ripple_pp(p, n, row["g"])
            i = int(np.argmax(bound))
            if bound[i] * 1e12 >= fig["ripple_jitter_pp_ps"]:
                fig["ripple_jitter_pp_ps"] = bound[i] * 1e12
                fig["ripple_phasor_pp_ps"] = float(np.max(phasor)) * 1e12
                fig["ripple_ring_pp_ps"] = float(np.max(ring_only)) * 1e12
                fig["ripple_worst_f_mhz"] = RIPPLE_F_HZ[i] / 1e6
                detail_out["ripple"] = describe(row)
    fig = {name: float(value) for name, value in fig.items()}
    if not detail:
        return fig
    if jitter:
        detail_out["phase_noise"] = phase_noise(p, worst_row["g"])
        detail_out["phase_noise_nominal"] = phase_noise(p, gain(p, JITTER_N))
    return fig, detail_out


def breakdown(p, table):
    """The bandwidth and margin over parts of the gain set (by hand, to see what sets the worst)."""
    own = lambda row: row["band"] == int(channel(p, row["n"])["band"])
    corner_rc = lambda row: np.isclose(row["x_r"], p["rfac"]) and np.isclose(row["x_c"], p["cfac"])
    lines = []
    for label, keep in (("own band, the corner's R and C", lambda row: own(row) and corner_rc(row)),
                        ("band and neighbours, the corner's R and C", corner_rc),
                        ("own band, R and C apart", own),
                        ("the whole set", lambda row: True)):
        part = [row for row in table if keep(row)]
        lines.append(f"{label}: -3 dB {min(r['bw_hz'] for r in part) / 1e6:.2f}-"
                     f"{max(r['bw_hz'] for r in part) / 1e6:.2f} MHz, PM >= {min(r['pm_deg'] for r in part):.1f} deg, "
                     f"boost PM >= {min(r['pm_boost_deg'] for r in part):.1f} deg ({len(part)} points)")
    return lines


if __name__ == "__main__":
    import json
    import sys
    if len(sys.argv) != 2:
        sys.exit("use: python3 model/main_loop.py PARAMS_JSON   (prints the rows' figures)")
    with open(sys.argv[1]) as handle:
        params = json.load(handle)
    with_noise = "noise" in params
    if not with_noise:
        print("# no 'noise' in this p: the jitter figures are left out")
    figs, where = rows(params, detail=True, jitter=with_noise)
    for key, value in figs.items():
        print(f"{key} = {value:.6g}")
    for key in ("bw_min", "bw_max", "pm", "jitter", "ripple"):
        if key in where:
            print(f"# {key} at {where[key]}")
    for line in breakdown(params, where["table"]):
        print(f"# {line}")
