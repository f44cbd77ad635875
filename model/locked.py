#!/usr/bin/env python3
"""locked: flaxlock's main loop one reference cycle at a time, from any state.

The edge loop of model/main_loop.py (edge_loop) runs from lock to a fixed count; acquisition,
standby and drift need the same loop stepped by a caller that switches the pump, boost, the assist,
the band, trk, the temperature and the ring itself between cycles. Loop is that loop, on
main_loop's blocks (imported, not copied):
  ring         main_loop.ring on the channel band and its neighbours (p["channels"][N]["f_hz"]);
               every other band code from p["bands_acq"] read by the same function
  sampler      main_loop.sampler: v(e), nonlinear and periodic in the ring's period; where the
               measured table is shorter than a period, closed across the gap by a straight
               line between its ends (sampler_gap; main_loop.sampler's lines to 0 at +-T/2 make
               a false zero there, docs/failures/293)
  pump         main_loop.pump: i = -Gm v for tau_p after the sampling instant (2 tau_p in boost)
  loop_filter  main_loop.loop_filter: exact for a constant current over an interval
  passives     main_loop.passives: Gm, tau_p, R1, C1, C2 at R and C of x_r, x_c
  jitter       main_loop.ring_white_c: the ring's white-FM constant c (s), from p["noise"]
In the time error of main_loop,
    e = t(rising crossing of the smp tap) - t(sampling instant),    e_k = -frac(phi_k) / f_k
with phi_k the ring's phase in cycles at sampling instant k (integer phi: the tap's rising
crossing) and frac taken to the nearest integer. One cycle, k to k + 1 (T_ref = 1 / f_ref):
    i_1 = -Gm v(e_k) [pump_en] + i_assist(vctrl) [assist] - i_leak(vctrl) [ring off]   over tau_p
    i_2 =                        i_assist(vctrl) [assist] - i_leak(vctrl) [ring off]   over T_ref - tau_p
    (v2, v1) through loop_filter over each piece; the ring's phase advanced over each piece by
    f(band, trk, mean vctrl over the piece, T) times its length (main_loop's rule: exact where f
    is straight over the few mV a cycle moves), plus f_N sqrt(c T_ref) n_k, n_k ~ N(0, 1) from the
    seed (none without a seed); phase frozen while the ring is off.
The filter's two pieces are linear in (v2, v1, i), so their maps are taken once from loop_filter
itself (as main_loop.one_cycle does) and each cycle is a few products of floats.

The ring's frequency:
    f = (f_band(vctrl) + df_trk (f_band(vctrl) / f_N)) r_T(T)
  f_band   main_loop.ring on the channel's measured grid (band, band +- 1), else p["bands_acq"]
           ({"vc_v": [...], "f_hz": {"<code>": [...]}}), each tabulated once on a 0.1 mV grid of
           vctrl at set_band (straight lines past the grids' ends, as main_loop.ring)
  df_trk   trk cells from mid-travel: the measured f with 0..K cells on less f at mid-travel
           (p["trk"]["f_hz"][N]; else p["trk"]["df_hz"][N] a cell), each switch passing through
           the cell's ramp: fast (trk_fast: 1 - exp(-ln(100) t / fast_settle_s), within 1 % at
           fast_settle_s) or slow (the measured
           ramp, p["trk"]["slow"] {"t_s", "frac"} for a cell on, "slow_dn" for a cell off); the
           tables of f were taken with trk at mid-travel, so df_trk = 0 there; scaled by f_band / f_N;
           read once a cycle, at its middle (the ramps take microseconds)
  r_T      f_T(T) / f_T(T_corner) of p["temp"] ({"t_c", "f_hz": {"<N>": [...]}}, measured at the
           channel band and vc_lock), taken as a relative change on every band and vctrl
Standby: set_ring(False) freezes the phase; vctrl then drifts with the current out of it in standby,
p["leak"] ({"vc_v", "i_a"}, positive out of vctrl, the channel's own curve under "channels" where
p has it; "i_hot_a", its 100 C figure, where set_ring is told hot=True and p has it), read at vctrl
once a cycle, or over a long hold by hold().

q400. lat400 rises lat400_s after the sampling instant (smp_pulse's vdd/2 fall: ss_pulser's
lat400, the model bench's run 4, which prints it as lat400_ps; p["lat400_s"]) and the latch
samples latch.delay_s(p) after its clock's vdd/2 rise (p["latch"], measured on cp_mult's slower
clock edge: later than on lat400's own edge, docs/failures/294), so the q400 latch samples the
tap at
    t_q = t_k + lat400_s + delay_s,  at a distance  d = lat400_s + delay_s - e_k  after the crossing
(e_k is negative in lock: the sampler's zero, the switch's early opening, W1). The latch tap is
taken to cross with the smp tap (out_buffer puts its rising edge within -6..+19 ps of the smp
tap's crossing at 5.6 GHz; that offset is not in p), so q400 = latch.decide on the ring's phase at
t_q. In lock q400 stays 1 while d lies inside (0, T_ring / 2) by more than the latch's noise:
q400_distance_s() prints d; q400_margin_s() the nearer of d and T_ring / 2 - d, less the latch's
offset as a time.

The last cycle, for callers that decide latches on streams: loop._last = (t0 s, phase at t0, f over
the pump piece, tau_p, f over the rest, the cycle's jitter step), phase_at's arithmetic.

Use:
    import locked
    loop = locked.Loop(p, 14, band=None, vctrl_v=None)     # locked at the channel band
    loop.cycle(); loop.e_s, loop.vctrl_v, loop.f_hz, loop.t_s, loop.phase_cycles
    python3 model/locked.py RUN/params.json                 # prints q400's distance and a lock check
"""

import copy
import math

import numpy as np

import latch
import main_loop

V_GRID = (-0.2, 1.0, 0.1e-3)        # vctrl grid of the ring's tables (V): start, stop, step
E_GRID_S = 0.01e-12                 # step of the sampler's table (s)
FAST_SETTLE_TAUS = math.log(100.0)  # trk_fast: 1 - exp(-4.6 t / fast_settle_s), within 1 % at fast_settle_s
                                    # (the block runs' fast_settle_s: the step to within 1 %)


def lat400_s(p):
    """lat400's rise after the sampling instant (s): ss_pulser's figure, as the block runs write it
    ("lat400_s", or "lat400_ps"), at p's top level or in p["latch"]."""
    for where in (p, p.get("latch", {})):
        if "lat400_s" in where:
            return float(where["lat400_s"])
        if "lat400_ps" in where:
            return float(where["lat400_ps"]) * 1e-12
    raise KeyError("p has no lat400_s / lat400_ps (ss_pulser's lat400 after the sampling instant)")


def latch_delay_s(p):
    return latch.delay_s(p)


def temp_ratio(p, n, temp_c):
    """r_T = f_T(T) / f_T(T_corner) at channel n (p["temp"]; straight past its ends; 1 without
    p["temp"]). T a float or an array."""
    if "temp" not in p:
        return 1.0 if np.ndim(temp_c) == 0 else np.ones(np.shape(temp_c))
    t_tab = np.asarray(p["temp"]["t_c"], float)
    f_tab = np.asarray(p["temp"]["f_hz"][str(n)], float)

    def f_at(t):
        t = np.asarray(t, float)
        low = f_tab[0] + (f_tab[1] - f_tab[0]) / (t_tab[1] - t_tab[0]) * (t - t_tab[0])
        high = f_tab[-1] + (f_tab[-1] - f_tab[-2]) / (t_tab[-1] - t_tab[-2]) * (t - t_tab[-1])
        return np.where(t < t_tab[0], low, np.where(t > t_tab[-1], high, np.interp(t, t_tab, f_tab)))
    ratio = f_at(temp_c) / f_at(float(p["temp_c"]))
    return float(ratio) if np.ndim(temp_c) == 0 else ratio


def trk_table_hz(p, n):
    """F[c]: the ring's frequency change (Hz, at the channel) with c trk cells on, settled, against
    mid-travel. From the measured f with 0..K cells on (p["trk"]["f_hz"][N]) where p has it;
    otherwise from p["trk"]["df_hz"][N], one step for every cell."""
    trk = p["trk"]
    cells, mid = int(trk["cells"]), int(trk["mid"])
    if str(n) in trk.get("f_hz", {}):
        f = np.asarray(trk["f_hz"][str(n)], float)
        return f - f[mid]
    df = trk["df_hz"][str(n)] if isinstance(trk["df_hz"], dict) else trk["df_hz"]
    total = np.concatenate(([0.0], np.cumsum(np.full(cells, float(df)))))
    return total - total[mid]


def trk_ramp(p, up):
    """One cell's slow ramp while locked (t_s from the pin's edge, frac 0 -> 1): p["trk"]["slow"]
    for a cell on, "slow_dn" for a cell off (the up ramp where p has no down ramp)."""
    trk = p["trk"]
    slow = trk["slow"] if up else trk.get("slow_dn", trk["slow"])
    return np.asarray(slow["t_s"], float), np.asarray(slow["frac"], float)


def sampler_gap(p, n, e_s):
    """The held value v(e) (V): main_loop.sampler where the measured table spans e (mod the ring's
    period); where the table is shorter than a period, across the gap between its ends the
    straight line from its last point to its first one a period later. main_loop.sampler runs
    each end down to 0 at +-half a period instead, which the held value is not: the sampler's own
    offset (W1, e at v = 0 is -4 to -10 ps) moves the tap's falling crossing, the characteristic's
    unstable zero, to T/2 + that offset, so at +-T/2 v is S x the offset, 20-45 mV, and the
    straight lines to 0 make a false double zero there (docs/failures/293)."""
    e_tab, v_tab = main_loop.table(main_loop.channel(p, n)["sampler"]["dt_s"], main_loop.channel(p, n)["sampler"]["v"])
    period = 1.0 / (n * p["f_ref_hz"])
    e = np.asarray(e_s, float)
    if e_tab[-1] - e_tab[0] >= period:
        return main_loop.sampler(p, n, e)
    folded = e_tab[0] + np.mod(e - e_tab[0], period)          # into [e_first, e_first + T)
    inside = folded <= e_tab[-1]
    across = v_tab[-1] + (v_tab[0] - v_tab[-1]) * (folded - e_tab[-1]) / (e_tab[0] + period - e_tab[-1])
    return np.where(inside, main_loop.sampler(p, n, folded), across)


def table_at(v0, inv_h, values, x):
    """Linear interpolation on a uniform table, straight past its ends (floats only)."""
    u = (x - v0) * inv_h
    i = int(u)
    if i < 0:
        i = 0
    elif i > len(values) - 2:
        i = len(values) - 2
    w = u - i
    return values[i] + w * (values[i + 1] - values[i])


class Loop:
    """The main loop at one channel, one reference cycle a call (module docstring)."""

    def __init__(self, p, n, band=None, vctrl_v=None, v1_v=None, phase_cycles=None, trk=None,
                 temp_c=None, seed=None, x_r=None, x_c=None):
        """band: the channel's own by default. vctrl_v: by default where the ring runs at N f_ref
        (lock_vctrl); v1_v (C1's voltage) = vctrl_v by default. phase_cycles: the ring's phase at
        sampling instant 0, by default -e_lock f_N, where the loop is locked (e = the sampler's zero).
        trk: cells on, settled (mid-travel by default). temp_c: the corner's by default. seed: the
        ring's white-FM jitter from numpy's default_rng(seed) (p["noise"] needed), or None for none.
        x_r, x_c: R and C against nominal (the corner's by default), as main_loop.passives."""
        self.p, self.n = p, int(n)
        ch = main_loop.channel(p, n)
        self.f_ref = float(p["f_ref_hz"])
        self.t_ref = 1.0 / self.f_ref
        self.f_n = self.n * self.f_ref
        self.e_lock_s = main_loop.sampler_zero(p, n)
        self.rc = {boost: main_loop.passives(p, n, x_r, x_c, boost) for boost in (False, True)}
        self.maps = {boost: (self._piece_map(rc["tau_p"], rc), self._piece_map(self.t_ref - rc["tau_p"], rc))
                     for boost, rc in self.rc.items()}
        self._sampler_table()
        self._band_tables = {}
        # trk: settled offset at the command, ramps in progress (t0, delta_hz, up, fast)
        self.trk_df = trk_table_hz(p, n) if "trk" in p else None
        self.trk_cells = int(p["trk"]["mid"]) if trk is None and "trk" in p else (trk or 0)
        self.trk_fast = False
        self._trk_base_hz = 0.0 if self.trk_df is None else float(self.trk_df[self.trk_cells])
        self._ramps = []
        self._ramp_tabs = {up: trk_ramp(p, up) for up in (True, False)} if "trk" in p else {}
        self._ramp_uniform = {}
        for up, (t_tab, frac) in self._ramp_tabs.items():   # resampled once: 4000 steps over the ramp
            t_u = np.linspace(0.0, t_tab[-1], 4001)
            self._ramp_uniform[up] = (0.0, 4000 / t_tab[-1], np.interp(t_u, t_tab, frac).tolist())
        self.temp_c = float(p["temp_c"]) if temp_c is None else float(temp_c)
        self._r_t = temp_ratio(p, n, self.temp_c)
        self.set_band(ch["band"] if band is None else band)
        # ring's white FM: variance c T_ref a cycle
        self.c_white = main_loop.ring_white_c(p) if seed is not None else 0.0
        self.sigma_phase = self.f_n * math.sqrt(self.c_white * self.t_ref)
        self.rng = np.random.default_rng(seed if seed is not None else 0)
        self._normals, self._normal_i = np.zeros(0), 0
        # the state at sampling instant 0
        self.k, self.t_s = 0, 0.0
        self.ring_on, self.leak_hot = True, False
        self._has_leak = "leak" in p
        self.vctrl_v = self.lock_vctrl() if vctrl_v is None else float(vctrl_v)
        self.v1_v = self.vctrl_v if v1_v is None else float(v1_v)
        self.phase_cycles = -self.e_lock_s * self.f_n if phase_cycles is None else float(phase_cycles)
        self._extra_s = 0.0
        self._at_instant()
        self._last = (self.t_s - self.t_ref, self.phase_cycles - self.f_hz * self.t_ref, self.f_hz,
                      self.t_ref, self.f_hz, 0.0)
        self.q400_offset_s = (p["latch"]["offset_nom_v"] / p["latch"]["tap_slope_v_per_s"]
                              if "latch" in p else 0.0)
        self._q_delay_s = lat400_s(p) + latch_delay_s(p) if "latch" in p else None

    # ------------------------------------------------------------ blocks, tabulated once
    @staticmethod
    def _piece_map(t_len, rc):
        """loop_filter's map over one piece of t_len: rows give (v2, v1, integral of v2) from
        (v2, v1, i), taken from loop_filter on unit inputs (it is linear in them)."""
        cols = [main_loop.loop_filter(v2, v1, i, t_len, rc["r1"], rc["c1"], rc["c2"])
                for v2, v1, i in ((1.0, 0.0, 0.0), (0.0, 1.0, 0.0), (0.0, 0.0, 1.0))]
        return tuple(tuple(float(col[row]) for col in cols) for row in range(3))

    def _filter(self, v2, v1, i_a, t_len, rc, table=None):
        """(v2, v1, integral of v2) after t_len with i_a: the precomputed map, or loop_filter itself."""
        if table is None:
            out = main_loop.loop_filter(v2, v1, i_a, t_len, rc["r1"], rc["c1"], rc["c2"])
            return float(out[0]), float(out[1]), float(out[2])
        a, b, c = table
        return (a[0] * v2 + a[1] * v1 + a[2] * i_a, b[0] * v2 + b[1] * v1 + b[2] * i_a,
                c[0] * v2 + c[1] * v1 + c[2] * i_a)

    def _sampler_table(self):
        """v(e) on a fine grid over +-0.75 of the channel's period: main_loop.sampler over the
        measured table's span; across the gap that a table shorter than a period leaves, the
        straight line between its two ends, one period apart (sampler_gap)."""
        period = 1.0 / self.f_n
        e = np.arange(-0.75 * period, 0.75 * period + E_GRID_S, E_GRID_S)
        self._smp = (float(e[0]), 1.0 / E_GRID_S, sampler_gap(self.p, self.n, e).tolist())

    def _band_table(self, band):
        if band not in self._band_tables:
            v = np.arange(V_GRID[0], V_GRID[1] + V_GRID[2] / 2, V_GRID[2])
            ch = main_loop.channel(self.p, self.n)
            if str(band) in ch["f_hz"]:
                f = main_loop.ring(self.p, self.n, band, v)
            elif "bands_acq" in self.p:
                acq = self.p["bands_acq"]
                view = {"channels": {str(self.n): {"vc_v": acq["vc_v"], "f_hz": acq["f_hz"]}}}
                f = main_loop.ring(view, self.n, band, v)
            else:
                raise KeyError(f"band {band}: not on channel {self.n}'s grid and p has no bands_acq")
            self._band_tables[band] = (float(v[0]), 1.0 / V_GRID[2], f.tolist())
        return self._band_tables[band]

    # ------------------------------------------------------------ the ring's frequency
    def trk_offset_hz(self, t_s):
        """df_trk at the channel (Hz) at time t_s: the settled part and the ramps in progress."""
        df = self._trk_base_hz
        if not self._ramps:
            return df
        keep = []
        for t0, delta, up, fast in self._ramps:
            age = t_s - t0
            if fast:
                settle = self.p["trk"]["fast_settle_s"]
                if age >= 2 * settle:
                    self._trk_base_hz += delta
                    df += delta
                    continue
                df += delta * (1.0 - math.exp(-FAST_SETTLE_TAUS * max(age, 0.0) / settle))
            else:
                t0_u, inv_h, frac = self._ramp_uniform[up]
                if age * inv_h >= len(frac) - 1:      # the measured ramp's end: settled
                    self._trk_base_hz += delta
                    df += delta
                    continue
                df += delta * table_at(t0_u, inv_h, frac, max(age, 0.0))
            keep.append((t0, delta, up, fast))
        self._ramps = keep
        return df

    def f_at(self, vctrl_v, t_s=None):
        """f(band, trk, vctrl, T) (Hz) at time t_s (the last sampling instant by default)."""
        df = self.trk_offset_hz(self.t_s if t_s is None else t_s) if self.trk_df is not None else 0.0
        return self._f(vctrl_v, df)

    def _f(self, vctrl_v, df_trk_hz):
        f_band = table_at(*self._ring, vctrl_v)
        return (f_band + df_trk_hz * f_band / self.f_n) * self._r_t

    def lock_vctrl(self, f_hz=None):
        """The vctrl at which the ring runs at f_hz (N f_ref by default) now, by bisection."""
        target = self.f_n if f_hz is None else f_hz
        low, high = V_GRID[0], V_GRID[1]
        for _ in range(50):
            middle = 0.5 * (low + high)
            if self.f_at(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # ------------------------------------------------------------ controls
    def set_band(self, band):
        self.band = int(band)
        self._ring = self._band_table(self.band)
        if hasattr(self, "phase_cycles"):
            self._at_instant()

    def set_trk(self, cells, fast):
        """trk to `cells` cells on at the last sampling instant, through the fast or slow ramp."""
        cells = int(cells)
        if cells != self.trk_cells:
            delta = float(self.trk_df[cells] - self.trk_df[self.trk_cells])
            self._ramps.append((self.t_s, delta, cells > self.trk_cells, bool(fast)))
            self.trk_cells = cells
        self.trk_fast = bool(fast)

    def set_temp(self, temp_c):
        self.temp_c = float(temp_c)
        self._r_t = temp_ratio(self.p, self.n, self.temp_c)

    def set_ring(self, on, phase_cycles=None, hot=False):
        """Ring on or off. Off: the phase is frozen and vctrl drifts with p["leak"] (its 100 C figure
        "i_hot_a" with hot=True, where p has it). On with phase_cycles: the ring restarts with that
        phase at the last sampling instant."""
        self.ring_on = bool(on)
        self.leak_hot = bool(hot)
        if on and phase_cycles is not None:
            self.phase_cycles = float(phase_cycles)
        self._at_instant()

    def delay_ref(self, delay_s):
        """The reference moves by delay_s from the next sampling instant on (a phase step)."""
        self._extra_s += float(delay_s)

    # ------------------------------------------------------------ currents besides the pump
    def assist_a(self, assist, vctrl_v):
        """gm_pump's assist into vctrl (A): +1 up, -1 down (p["assist"] at vctrl), 0 none."""
        if assist == 0:
            return 0.0
        a = self.p["assist"]
        if assist > 0:
            return float(np.interp(vctrl_v, a["vc_v"], a["i_up_a"]))
        return -abs(float(np.interp(vctrl_v, a["vc_v"], a["i_dn_a"])))

    def leak_a(self, vctrl_v):
        """The current out of vctrl in standby (A), p["leak"] at vctrl: the channel's own curve
        where p has it (p["leak"]["channels"][N]), else the worst of the channels."""
        leak = self.p["leak"]
        curves = leak.get("channels", {}).get(str(self.n), leak)
        key = "i_hot_a" if self.leak_hot and "i_hot_a" in curves else "i_a"
        return float(np.interp(vctrl_v, leak["vc_v"], curves[key]))

    # ------------------------------------------------------------ one cycle
    def _at_instant(self):
        self.f_hz = self.f_at(self.vctrl_v)
        frac = self.phase_cycles - round(self.phase_cycles)
        self.e_s = -frac / self.f_hz

    def e_unstable_s(self):
        """The detector's unstable point (s): the rising zero of v(e) (main_loop.sampler) half a
        ring period from the locked one, where a restart hangs longest."""
        period = 1.0 / self.f_n
        e = self.e_lock_s + np.linspace(0.0, 1.0, 4001) * period      # one period from the lock
        v = sampler_gap(self.p, self.n, e)
        rising = np.flatnonzero((v[:-1] < 0.0) & (v[1:] >= 0.0))
        if len(rising) == 0:
            return self.e_lock_s + 0.5 * period
        i = rising[np.argmin(np.abs(e[rising] - self.e_lock_s - 0.5 * period))]
        e_u = e[i] + (e[i + 1] - e[i]) * (-v[i]) / (v[i + 1] - v[i])
        return float((e_u + 0.5 * period) % period - 0.5 * period)

    def v_sampler(self, e_s):
        """The sampler's v(e) (V), main_loop.sampler as tabulated."""
        return table_at(*self._smp, e_s)

    def _normal(self):
        if self._normal_i >= len(self._normals):
            self._normals, self._normal_i = self.rng.standard_normal(4096).tolist(), 0
        self._normal_i += 1
        return self._normals[self._normal_i - 1]

    def cycle(self, pump_en=True, boost=False, assist=0):
        """One reference cycle from the last sampling instant to the next (module docstring)."""
        boost = bool(boost)
        rc = self.rc[boost]
        tau_p = rc["tau_p"]
        v2, v1 = self.vctrl_v, self.v1_v
        i_side = self.assist_a(assist, v2) if assist else 0.0
        if not self.ring_on and self._has_leak:
            i_side -= self.leak_a(v2)
        i_pump = main_loop.pump(table_at(*self._smp, self.e_s), rc["gm"], tau_p)[0] if pump_en else 0.0
        t_rest = self.t_ref - tau_p + self._extra_s
        pump_map, rest_map = self.maps[boost]
        v2a, v1a, int1 = self._filter(v2, v1, i_pump + i_side, tau_p, rc, pump_map)
        v2b, v1b, int2 = self._filter(v2a, v1a, i_side, t_rest, rc, None if self._extra_s else rest_map)
        self._extra_s = 0.0
        t0, phase0 = self.t_s, self.phase_cycles
        # trk's ramps move f over microseconds: read once a cycle, at its middle
        df = self.trk_offset_hz(t0 + 0.5 * self.t_ref) if self.trk_df is not None else 0.0
        if self.ring_on:
            f1 = self._f(int1 / tau_p, df)
            f2 = self._f(int2 / t_rest, df)
            jump = self.sigma_phase * self._normal() if self.c_white else 0.0
            self.phase_cycles = phase0 + f1 * tau_p + f2 * t_rest + jump
        else:
            f1 = f2 = jump = 0.0
        self._last = (t0, phase0, f1, tau_p, f2, jump)
        self.vctrl_v, self.v1_v = v2b, v1b
        self.t_s = t0 + tau_p + t_rest
        self.k += 1
        self.f_hz = f_now = self._f(v2b, df)
        self.e_s = -(self.phase_cycles - round(self.phase_cycles)) / f_now

    def hold(self, t_s, steps=200):
        """Standby for t_s (a whole number of cycles is taken): ring off, pump high-Z, vctrl drifting
        with p["leak"] read at vctrl at each of `steps` intervals (set_ring(False) first)."""
        cycles = int(round(t_s / self.t_ref))
        rc = self.rc[False]
        done = 0
        for j in range(steps):
            now = (cycles * (j + 1)) // steps - done
            if now == 0:
                continue
            i_a = -self.leak_a(self.vctrl_v) if "leak" in self.p else 0.0
            self.vctrl_v, self.v1_v, _ = self._filter(self.vctrl_v, self.v1_v, i_a, now * self.t_ref, rc)
            done += now
        self.t_s += cycles * self.t_ref
        self.k += cycles
        self._last = (self.t_s, self.phase_cycles, 0.0, self.t_ref, 0.0, 0.0)
        self._at_instant()

    def at_state(self, vctrl_v, v1_v=None, phase_cycles=None, temp_c=None, seed=None):
        """A copy (copy()) put at vctrl_v, v1_v (= vctrl_v by default), the ring's phase (locked
        by default) and temperature (this loop's by default), at this loop's time."""
        twin = self.copy(seed)
        if temp_c is not None:
            twin.set_temp(temp_c)
        twin.vctrl_v = float(vctrl_v)
        twin.v1_v = twin.vctrl_v if v1_v is None else float(v1_v)
        twin.phase_cycles = -self.e_lock_s * self.f_n if phase_cycles is None else float(phase_cycles)
        twin._at_instant()
        return twin

    def q400_locked(self):
        """q400's bit in lock: 1 while its sample falls in the tap's positive half (0, T_ring / 2)."""
        d = self._q_delay_s - self.e_lock_s
        return 1 if 0.0 < d * self.f_n % 1.0 < 0.5 else 0

    def copy(self, seed=None):
        """An independent copy of this loop's state (the tables shared), with its own jitter
        generator from `seed` (jitter as this loop's: on only where this loop has it)."""
        twin = copy.copy(self)
        twin._ramps = list(self._ramps)
        twin.rng = np.random.default_rng(seed if seed is not None else 0)
        twin._normals, twin._normal_i = np.zeros(0), 0
        return twin

    # ------------------------------------------------------------ the latch
    def phase_at(self, t_s):
        """The ring's phase (cycles) at t_s inside the last cycle (each piece at its mean frequency;
        the cycle's jitter step spread over it); past the last sampling instant, at f_hz."""
        t0, phase0, f1, tau_p, f2, jump = self._last
        if t_s >= self.t_s:
            return self.phase_cycles + (self.f_hz if self.ring_on else 0.0) * (t_s - self.t_s)
        dt = t_s - t0
        if dt <= tau_p:
            base = phase0 + f1 * dt
        else:
            base = phase0 + f1 * tau_p + f2 * (dt - tau_p)
        return base + jump * dt / (self.t_s - t0)

    def q400_instant_s(self):
        """q400's sampling instant after the last cycle's first sampling instant (s)."""
        return self._last[0] + self._q_delay_s

    def q400_phase(self):
        """(the tap's phase at q400's sampling instant in the last cycle, the ring's frequency)."""
        return self.phase_at(self.q400_instant_s()), self.f_hz

    def q400(self, rng):
        """The q400 latch's bit in the last cycle: latch.decide at its sampling instant, with this
        loop's latch offset q400_offset_s (the nominal latch's by default; a caller may draw one
        with latch.offset_s)."""
        phase, f_hz = self.q400_phase()
        return int(latch.decide(self.p, phase, f_hz, self.q400_offset_s, rng))

    def q400_distance_s(self):
        """d = lat400_s + delay_s - e (s): q400's sample after the tap's rising crossing, now."""
        return self._q_delay_s - self.e_s

    def q400_margin_s(self):
        """The nearer of q400's distances to the tap's rising and falling crossings (s), less the
        latch's offset as a time."""
        d = self.q400_distance_s()
        half = 0.5 / self.f_hz
        return min(d - self.q400_offset_s, half - d - self.q400_offset_s)


def main(path):
    import json
    with open(path) as handle:
        p = json.load(handle)
    for n in sorted(int(key) for key in p["channels"]):
        loop = Loop(p, n)
        for _ in range(400):
            loop.cycle()
        print(f"N={n}: locked e {loop.e_s * 1e12:+.3f} ps (sampler's zero {loop.e_lock_s * 1e12:+.3f} ps), "
              f"vctrl {loop.vctrl_v:.4f} V, f {loop.f_hz / 1e9:.6f} GHz")
        if "latch" in p:
            print(f"      q400: lat400 {lat400_s(p) * 1e12:.1f} ps + latch delay {latch_delay_s(p) * 1e12:.1f} ps"
                  f" - e {loop.e_s * 1e12:+.1f} ps = {loop.q400_distance_s() * 1e12:.1f} ps after the crossing;"
                  f" margin {loop.q400_margin_s() * 1e12:.1f} ps of the half period {0.5e12 / loop.f_hz:.1f} ps")


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 2:
        sys.exit("use: python3 model/locked.py PARAMS_JSON")
    main(sys.argv[1])
