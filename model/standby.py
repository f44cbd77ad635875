#!/usr/bin/env python3
"""standby: standby relock, the wake's quiet count, lock-in, the locked 0-100-0 C sweep and the
largest trk step, on the main loop per reference cycle (model/locked.py) at one corner.

The flaxlock architecture (Main loop: lock-in, boost, temperature, standby relock; Logic: Drift,
Standby) and the design review (R4, R5, R7, R8, C2, C5, W2, W4, W11, L2, L3) set what is run:

Standby relock (row standby_relock: 100 us of standby and a 5 C drift, relocked within +-10 ps in
1 us). At each channel, locked (band, trk at mid-travel, vctrl where the ring runs at N f_ref):
    standby   ring off (phase frozen), pump high-Z: vctrl drifts for STANDBY_S with the current
              out of it, p["leak"] at vctrl (its 100 C figure "i_hot_a" where p has it: the
              architecture's droop case; otherwise the corner's own "i_a", said in the print),
              through R1 into C1 and C2 (main_loop.loop_filter, 200 steps);
              droop = vctrl before - after; the droop is also taken the other way (wake error
              |drift| + |droop| either sign, a bound on the leakage's sign)
    drift     +5 C and -5 C from the corner's temperature, p["temp"] as a relative change of f;
              where T +- 5 C leaves 0..100 C, the 5 C inside the range ending at the corner's
              temperature (95 -> 100 C, 5 -> 0 C)
    wake      on a reference edge, the ring restarting at WAKE_PHASES seeded phases (stratified:
              (j + u_j) / WAKE_PHASES) after a seeded delay of 0-2 reference cycles (the logic
              bench's plant, L3): the delay's whole cycles with the ring frozen and the pump on
              (it reads the frozen phase), its fraction in the phase; and UNSTABLE_STARTS more,
              evenly over +-UNSTABLE_SPAN cycles about the detector's unstable point (the rising
              zero of v(e) half a period from lock), without delay and without the ring's jitter:
              the worst starts, from which the loop leaves only by the wake's frequency error and
              the characteristic's slope there; the pump with boost for
              BOOST_CYC cycles, then normal; the detector alone (no assist, no FLL)
    relock    the time from the wake edge to the first sampling instant after which
              |e - e_lock| <= 10 ps at every instant to the run's end (WAKE_CYCLES cycles);
              e_lock the sampler's zero (the locked time error, W1)
  wake_error_mhz: |f at wake - N f_ref| (drift + droop); droop_mv and droop_mhz (the ring's
  frequency change it makes; the architecture's budget: 0.8 MHz).
  The ring's white-FM jitter rides on the seeded starts (seeded) where p has the noise runs.
Lock flag after wake (W11, C5; rtl/lock_det.sv, rtl/seq.sv's WAKE). q400 every cycle from
latch.decide (model/latch.py) at q400's sampling instant (locked.Loop.q400_phase), each wake with a
seeded latch offset; a toggle is q400 != the value before (at the first cycle, the locked value
held from before standby); the quiet count restarts at each toggle and at the wake edge; lock rises at
the first cycle whose quiet run reaches quiet_wake (the flops' 2-3 cycles of latency are not
added; they only delay it).
  wake_quiet_min: the least count >= 200 (regs takes any count 200..1023) that never raises lock
  with |e - e_lock| > 10 ps at or after the rise, over every wake run: one more than the longest
  quiet run that ends before its wake's relock; lockflag_us: the latest rise at that count;
  lockflag_reset_us at the reset value QUIET_WAKE_RESET (rtl/regs.sv). wake_lol: wakes that end in
  lol (two toggles LOL_WIN cycles apart after WAKE_MASK); wake_slips: cycles slipped, over all wakes.
Lock-in (R8): per channel, the largest |f - N f_ref| from which the detector alone, boost for
BOOST_CYC cycles, pulls in without a cycle slip and ends within +-10 ps, from every one of
LOCKIN_PHASES start phases between the characteristic's peaks (|e - e_lock| <= T_ring / 4, where
the detector already pulls towards lock; from beyond a peak, moving away, a loop slips at any
offset), both signs; by bisection to LOCKIN_RES_HZ; at the corner's R and C (lockin_nNN_mhz)
and at R and C x0.8 and x1.2 of nominal apart (LOCKIN_RC; lockin_weak_nNN_mhz the least of the
five, lockin_min_mhz the least over the channels). Against main_loop.lock_in_hz at the same points and the architecture's 5 MHz
handover (handover_margin_mhz = lockin_min_mhz - 5; wake_margin_mhz = lockin_min_mhz - wake error).
Locked sweep 0 -> 100 -> 0 C (C2, W4, R5), 1 ms each way, at each channel, and the other way
(100 -> 0 -> 100 C): locked at the start temperature (the channel's grid band nearest N f_ref at
the window's middle, trk at mid-travel); drift_trk mirrored from rtl/drift_trk.sv (vc_hi / vc_lo
for FILT_WIN ticks of 40 ns in a row -> one cell towards the window's middle, then HOLD_CYC cycles
of nothing; at the end of travel the exhausted bit); the L2 rule (one q400 toggle while locked is a
lol). Event-driven:
    between trk steps the loop is settled: vctrl is where the ring runs at N f_ref at T(t) and the
    settled trk (quasi-static), at every 40 ns tick, which is what vc_monitor and drift_trk see;
    from each trk step (and for WINDOW0_S at the start) the loop runs cycle by cycle (locked.Loop)
    from that settled state, with T(t) moving and drift_trk on its vctrl at every tick, until every
    cell's slow ramp has settled RAMP_TAIL_S ago; its |e - e_lock| and its q400 (latch.decide on
    the stream) are the sweep's phase and lol.
  Why it holds: the temperature ramp moves f by at most 0.1 C/us x 150 ppm/C x 5.6 GHz = 0.08
  MHz/us, a phase acceleration that the type-II loop (bandwidth about 10 MHz) follows with a
  static error of about (0.08 MHz/us) / (2 pi 6 MHz)^2, below 1e-4 cycles (0.02 ps); the start
  window (cycle by cycle on the same ramp) prints that error (window0); a trk step's ramp is the
  only fast event, and it runs cycle by cycle. By hand on the test fixture with the 5.6 GHz drift
  raised to 400 ppm/C (five steps), the whole 2 ms cycle by cycle gave the same steps, cells and
  largest phase error (0.850 ps) as this (build/stby/full_sweep.py, 25 against 7 CPU-s). Loss of
  hold: vctrl's settled value past the pump's compliance (0 .. V_SAT) counts as a lol and ends the
  sweep.
  sweep_lol, sweep_phase_max_ps, sweep_trk_min / sweep_trk_max, sweep_trk_exhausted.
trk step (R4): the largest cell's step at each channel (the cells' measured steps, p["trk"]),
on and, apart, off, locked at the corner's temperature, each through its slow ramp:
trk_step_phase_ps (largest |e - e_lock|), trk_step_lol (q400 toggles), trk_step_nNN_mhz. No ring jitter in the sweep and the trk steps (the jitter row's), so that the
phase figures are the loop's response alone.
Seeds: rows(p, seed) derives every generator from `seed` (printed); the same seed repeats the
figures.

Use (from a bench, with the project's root as ROOT):
    sys.path.insert(0, str(ROOT / "model")); import standby
    figures = standby.rows(p, seed=1)             # a dict of floats
    python3 model/standby.py RUN/params.json [MORE.json ...] [--seed S]   # merged p, prints the figures
"""

import math
import time

import numpy as np

import latch
import locked
import main_loop

STANDBY_S = 100e-6         # specification: 100 us of standby
TEMP_MOVE_C = 5.0          # specification: a 5 C drift
HOT_C = 100.0              # architecture: the droop case at 100 C
LOCK_S = 10e-12            # specification: within +-10 ps
BOOST_CYC = 120            # rtl/seq.sv: 0.3 us of 2 tau_p after wake and the FTL handover
WAKE_MASK = 800            # rtl/seq.sv: lol masked 2 us after wake
LOL_WIN = 400              # rtl/lock_det.sv: two toggles this close are a lol after the mask
QUIET_MIN, QUIET_MAX = 200, 1023   # rtl/regs.sv: WAKEQ writes below 200 taken as 200; 10 bits
QUIET_WAKE_RESET = 400     # rtl/regs.sv: WAKEQ's reset value
WAKE_PHASES = 32           # seeded restart phases a case (L3: at least 16)
UNSTABLE_STARTS = 9        # starts without jitter over the detector's unstable point +- UNSTABLE_SPAN
UNSTABLE_SPAN = 0.125      # cycles: a quarter of the characteristic's unstable half
WAKE_CYCLES = 2400         # 6 us a wake: past the 2 us mask and the largest quiet count (1023)
HANDOVER_HZ = 5e6          # architecture: every handover <= 5 MHz (0.65 of the weakest lock-in)
LOCKIN_PHASES = 9          # start phases between the peaks
LOCKIN_CYCLES = 1600       # 4 us a pull-in try
LOCKIN_RES_HZ = 0.25e6
LOCKIN_TOP_HZ = 32e6
LOCKIN_RC = ((None, None), (0.8, 0.8), (0.8, 1.2), (1.2, 0.8), (1.2, 1.2))   # the corner's R, C; then apart
FILT_WIN = 8               # rtl/drift_trk.sv: ticks in a row
TICK_CYC = 16              # 40 ns
HOLD_CYC = 36000           # rtl/drift_trk.sv: 90 us after a step
SWEEP_S = 1e-3             # design review R5: 0 -> 100 -> 0 C over 1 ms each way
WINDOW0_S = 5e-6           # cycle by cycle at the sweep's start: the ramp-tracking error
RAMP_TAIL_S = 2e-6         # cycle by cycle past a slow ramp's end
TEMP_EVERY = 40            # cycles between temperature updates in a cycle-by-cycle window (0.1 us)
V_SAT = 0.50               # gm_pump's compliance: no up current past 0.50 V (the plant's, L3)


def thresholds(p):
    """vc_monitor's trip points (V): p["vcmon"]'s thresholds plus their offsets (trip - threshold)
    where p has them, else the drift window's edges."""
    mon = p.get("vcmon", {})
    if "vth_lo_v" in mon and "vth_hi_v" in mon:
        return (float(mon["vth_lo_v"]) + float(mon.get("offset_lo_v", 0.0)),
                float(mon["vth_hi_v"]) + float(mon.get("offset_hi_v", 0.0)))
    return float(p["vc_lo_v"]), float(p["vc_hi_v"])


def temp_pairs(p):
    """(temperature locked, temperature at wake) for +5 C and -5 C, kept inside 0..100 C."""
    t0 = float(p["temp_c"])
    pairs = []
    for move in (TEMP_MOVE_C, -TEMP_MOVE_C):
        a, b = t0, t0 + move
        if not 0.0 <= b <= 100.0:
            a, b = t0 - move, t0
        pairs.append((a, b))
    return pairs


def err_s(loop):
    return loop.e_s - loop.e_lock_s


def unwrapped(loop):
    """The ring's phase against the reference, zero at lock (cycles): phi - N k + e_lock f_N."""
    return loop.phase_cycles - loop.n * loop.k + loop.e_lock_s * loop.f_n


def q400_stream(p, phases, f_hz, rng):
    """q400 decisions of one latch (a seeded offset) on a stream of tap phases at its instants."""
    return latch.decide(p, np.asarray(phases), np.asarray(f_hz), latch.offset_s(p, rng), rng)


# ------------------------------------------------------------------ wake
def wake(loop, phase0, delay_cycles, cycles, rng):
    """One wake of `loop` (ring off, its state as standby left it): the ring frozen for the delay's
    whole cycles with the pump on, then restarted at phase0 (+ the delay's fraction), boost for
    BOOST_CYC cycles. Returns (errors s, q400 bits, ring-running flags, slips)."""
    errors, phases, f_q, running = np.zeros(cycles), np.zeros(cycles), np.zeros(cycles), np.zeros(cycles, bool)
    frozen = int(delay_cycles)
    loop.set_ring(False, phase_cycles=None)
    loop.phase_cycles = float(phase0)
    u_start = None
    for j in range(cycles):
        if j == frozen:
            fraction = delay_cycles - frozen
            loop.set_ring(True, phase_cycles=phase0 - fraction * loop.f_hz * loop.t_ref)
            u_start = unwrapped(loop)
        loop.cycle(pump_en=True, boost=j < BOOST_CYC)
        errors[j], running[j] = err_s(loop), loop.ring_on
        phases[j], f_q[j] = loop.q400_phase()
    q = q400_stream(loop.p, phases, f_q, rng)
    slips = abs(round(unwrapped(loop)) - round(u_start))
    return errors, q, running, slips


def settle_index(errors, running):
    """The first cycle index after which |error| <= LOCK_S to the end (len if never)."""
    bad = np.flatnonzero((np.abs(errors) > LOCK_S) | ~running)
    return 0 if len(bad) == 0 else int(bad[-1]) + 1


def quiet_runs(q, q_before=1):
    """The quiet run (cycles without a toggle, counted from the wake edge) at each cycle."""
    toggles = np.flatnonzero(np.diff(np.concatenate(([q_before], q))) != 0)
    last = np.zeros(len(q), int) - 1
    last[toggles] = toggles
    last = np.maximum.accumulate(last)
    return np.arange(len(q)) - last


def wake_lol(q, q_before=1):
    """lol after wake's mask (rtl/seq.sv, lock_det.sv): two q400 toggles LOL_WIN cycles or less
    apart, both after WAKE_MASK cycles."""
    toggles = np.flatnonzero(np.diff(np.concatenate(([q_before], q))) != 0)
    late = toggles[toggles >= WAKE_MASK]
    return bool(np.any(np.diff(late) <= LOL_WIN))


def lock_rise(runs, count):
    """The cycle index at which the quiet run first reaches `count` (None if never)."""
    hit = np.flatnonzero(runs >= count)
    return int(hit[0]) if len(hit) else None


def wake_case(p, n, df_hz=None, vctrl_v=None, v1_v=None, temp_c=None, phases=WAKE_PHASES, seed=0,
              cycles=WAKE_CYCLES, loop=None):
    """Wakes at `phases` seeded restart phases from one standby state: `loop` (ring off) as standby
    left it, or a loop built at vctrl_v (or where the ring runs at N f_ref + df_hz). Returns the
    worst relock time (s), the cycle index of each run's settling, its quiet runs, slips, and the
    frequency error at wake (Hz)."""
    if loop is None:
        base = locked.Loop(p, n, temp_c=temp_c, seed=None)
        v = base.lock_vctrl(base.f_n + (df_hz or 0.0)) if vctrl_v is None else vctrl_v
        loop = locked.Loop(p, n, vctrl_v=v, v1_v=v1_v, temp_c=temp_c, seed=None)
        loop.set_ring(False)
    rng = np.random.default_rng(seed)
    starts = (np.arange(phases) + rng.random(phases)) / phases
    delays = 2.0 * rng.random(phases)
    # and the worst starts: around the detector's unstable point, at once, without jitter
    scan = -loop.e_unstable_s() * loop.f_n + np.linspace(-UNSTABLE_SPAN, UNSTABLE_SPAN, UNSTABLE_STARTS)
    starts = np.append(starts, scan)
    delays = np.append(delays, np.zeros(UNSTABLE_STARTS))
    jitter = "noise" in p
    out = {"settle": [], "runs": [], "slips": 0, "lol": 0, "df_hz": loop.f_hz - loop.f_n}
    for j in range(len(starts)):
        unstable = j >= phases                   # run without jitter: the deterministic worst
        twin = loop.copy(seed=int(rng.integers(2 ** 31)) if jitter else None)
        if jitter and not unstable:
            twin.c_white = main_loop.ring_white_c(p)
            twin.sigma_phase = twin.f_n * math.sqrt(twin.c_white * twin.t_ref)
        errors, q, running, slips = wake(twin, starts[j], delays[j], cycles, rng)
        out["settle"].append(settle_index(errors, running))
        out["runs"].append(quiet_runs(q, loop.q400_locked()))
        out["lol"] += int(wake_lol(q, loop.q400_locked()))
        out["slips"] += slips
    worst = max(out["settle"])
    out["relock_s"] = math.inf if worst >= cycles else (worst + 1) / p["f_ref_hz"]
    return out


def standby_cases(p, n, seed):
    """Every standby of channel n (temperature pairs x droop as measured and reversed): wake runs."""
    results = []
    for a_c, b_c in temp_pairs(p):
        for sign in (1.0, -1.0):
            loop = locked.Loop(p, n, temp_c=a_c)
            v_hold = loop.vctrl_v
            loop.set_ring(False, hot=True)
            loop.hold(STANDBY_S)
            droop_v = v_hold - loop.vctrl_v
            droop_hz = loop.f_at(v_hold) - loop.f_at(loop.vctrl_v)
            if sign < 0:   # the same droop the other way
                loop.vctrl_v = loop.v1_v = v_hold + droop_v
            loop.set_temp(b_c)
            loop._at_instant()
            case = wake_case(p, n, loop=loop, seed=seed + len(results))
            case.update(n=n, temp=(a_c, b_c), droop_v=droop_v * sign, droop_hz=droop_hz * sign, v_hold=v_hold)
            results.append(case)
    return results


def quiet_count(cases):
    """(least safe count, its latest lock rise in cycles, the reset count's latest rise)."""
    need = QUIET_MIN
    for case in cases:
        for settle, runs in zip(case["settle"], case["runs"]):
            if settle > 0:
                need = max(need, int(np.max(runs[:settle])) + 1)
    rises = lambda count: [lock_rise(runs, count) for case in cases for runs in case["runs"]]
    latest = lambda count: max((r for r in rises(count) if r is not None), default=None)
    return need, latest(min(need, QUIET_MAX)), latest(QUIET_WAKE_RESET)


# ------------------------------------------------------------------ lock-in
def pulls_in(p, n, df_hz, e_offsets_s, x_r=None, x_c=None):
    """True if the detector alone (boost BOOST_CYC cycles) pulls in from df_hz without a slip from
    every start time error e_lock + offset, ending within LOCK_S (R and C at x_r, x_c)."""
    base = locked.Loop(p, n, x_r=x_r, x_c=x_c)
    v = base.lock_vctrl(base.f_n + df_hz)
    for offset in e_offsets_s:
        loop = base.at_state(v, phase_cycles=-(base.e_lock_s + offset) * base.f_n)
        u0 = unwrapped(loop)
        for j in range(LOCKIN_CYCLES):
            loop.cycle(pump_en=True, boost=j < BOOST_CYC)
            if abs(unwrapped(loop) - round(u0)) > 0.75:
                return False
        if abs(err_s(loop)) > LOCK_S or round(unwrapped(loop)) != round(u0):
            return False
    return True


def lock_in(p, n, x_r=None, x_c=None):
    """The largest |df| (Hz) that pulls in from every start phase between the peaks, both signs."""
    period = 1 / (n * p["f_ref_hz"])
    offsets = np.linspace(-0.25, 0.25, LOCKIN_PHASES) * period
    ok = lambda df: pulls_in(p, n, df, offsets, x_r, x_c) and pulls_in(p, n, -df, offsets, x_r, x_c)
    low, high = 0.0, LOCKIN_TOP_HZ
    if ok(high):
        return high
    while high - low > LOCKIN_RES_HZ:
        middle = 0.5 * (low + high)
        low, high = (middle, high) if ok(middle) else (low, middle)
    return low


# ------------------------------------------------------------------ the locked sweep
def temp_at(t_s, start_c, far_c, leg_s=SWEEP_S):
    """start -> far -> start, straight over leg_s each way."""
    x = np.minimum(t_s / leg_s, 2.0 - t_s / leg_s)
    return start_c + (far_c - start_c) * np.clip(x, 0.0, 1.0)


def settled_vctrl(loop, cells, temps_c):
    """vctrl (V) at which the ring runs at N f_ref with `cells` trk cells settled, at each T
    (vectorised on the band's table: f_band(v) = f_N / (r_T (1 + df_trk / f_N)))."""
    v0, inv_h, f_tab = loop._ring
    f_tab = np.asarray(f_tab)
    v_tab = v0 + np.arange(len(f_tab)) / inv_h
    r_t = locked.temp_ratio(loop.p, loop.n, np.atleast_1d(temps_c))
    need = loop.f_n / (r_t * (1 + loop.trk_df[cells] / loop.f_n))
    if np.any(np.diff(f_tab) <= 0):
        raise ValueError(f"N={loop.n} band {loop.band}: f(vctrl) not rising on the table")
    return np.interp(need, f_tab, v_tab, left=-np.inf, right=np.inf)


class DriftTrk:
    """rtl/drift_trk.sv at one 40 ns tick a call: vc_hi (vc_lo) for FILT_WIN ticks in a row -> one
    cell on (off), then HOLD_CYC cycles (HOLD_CYC / TICK_CYC ticks) of nothing; at the end of travel
    the exhausted bit, no step."""

    def __init__(self, cells, cells_total, vth_lo, vth_hi):
        self.cells, self.total = cells, cells_total
        self.vth_lo, self.vth_hi = vth_lo, vth_hi
        self.hold, self.hi_run, self.lo_run, self.exhausted = 0, 0, 0, 0
        self.steps, self.low, self.high = 0, cells, cells

    def tick(self, vctrl_v):
        """vctrl as vc_monitor sees it at this tick; returns the step made (+1, -1 or 0)."""
        if self.hold:
            self.hold -= 1
            self.hi_run = self.lo_run = 0
            return 0
        self.hi_run = self.hi_run + 1 if vctrl_v > self.vth_hi else 0
        self.lo_run = self.lo_run + 1 if vctrl_v < self.vth_lo else 0
        step = 0
        if self.hi_run == FILT_WIN:
            self.hi_run = 0
            step = 1 if self.cells < self.total else 0
            self.exhausted |= int(not step)
        elif self.lo_run == FILT_WIN:
            self.lo_run = 0
            step = -1 if self.cells > 0 else 0
            self.exhausted |= int(not step)
        if step:
            self.cells += step
            self.hold = HOLD_CYC // TICK_CYC
            self.steps += 1
            self.low, self.high = min(self.low, self.cells), max(self.high, self.cells)
        return step


def exact_segment(loop, tick0, temp_of, drift, rng, min_cycles=0, max_cycles=None):
    """The loop cycle by cycle from its state at tick tick0 (its t_s): T(t) updated every TEMP_EVERY
    cycles, drift_trk (drift) on vctrl at every tick (a step starts the cell's slow ramp), until
    min_cycles have run and trk's ramps have settled RAMP_TAIL_S ago (or max_cycles). Returns (the
    tick it ends on, largest |e - e_lock| (s), q400 toggles, cycles run)."""
    errors, phases, f_q = [], [], []
    tail = int(round(RAMP_TAIL_S * loop.f_ref))
    settled_for, c = 0, 0
    while True:
        if c % TEMP_EVERY == 0:
            loop.set_temp(temp_of(loop.t_s))
        loop.cycle()
        c += 1
        errors.append(err_s(loop))
        phase, f_hz = loop.q400_phase()
        phases.append(phase)
        f_q.append(f_hz)
        if c % TICK_CYC == 0:
            step = drift.tick(loop.vctrl_v)
            if step:
                loop.set_trk(drift.cells, fast=False)
        settled_for = 0 if loop._ramps else settled_for + 1
        if (c >= min_cycles and settled_for >= tail) or (max_cycles is not None and c >= max_cycles):
            break
    q = q400_stream(loop.p, phases, f_q, rng)
    toggles = int(np.sum(np.diff(np.concatenate(([loop.q400_locked()], q))) != 0))   # L2: each is a lol
    return tick0 + c // TICK_CYC, float(np.max(np.abs(errors))), toggles, c


def start_band(p, n, temp_c, v_mid):
    """The channel grid's band whose frequency at the window's middle lies nearest N f_ref at T."""
    ch = main_loop.channel(p, n)
    r_t = locked.temp_ratio(p, n, temp_c)
    return min((int(b) for b in ch["f_hz"]),
               key=lambda b: abs(float(main_loop.ring(p, n, b, v_mid)) * r_t - n * p["f_ref_hz"]))


def sweep(p, n, start_c, far_c, rng):
    """The locked sweep start -> far -> start (module docstring). Returns a dict of its figures."""
    vth_lo, vth_hi = thresholds(p)
    band = start_band(p, n, start_c, 0.5 * (vth_lo + vth_hi))
    ref = locked.Loop(p, n, band=band, temp_c=start_c)
    drift = DriftTrk(int(p["trk"]["mid"]), int(p["trk"]["cells"]), vth_lo, vth_hi)
    temp_of = lambda t: float(temp_at(t, start_c, far_c))
    tick_s = TICK_CYC / p["f_ref_hz"]
    ticks = np.arange(int(round(2 * SWEEP_S / tick_s)) + 1) * tick_s
    temps = temp_at(ticks, start_c, far_c)
    out = dict(lol=0, phase_max_s=0.0, vc_min=math.inf, vc_max=-math.inf, band=band, exact_cycles=0)
    # the start: cycle by cycle for WINDOW0_S (the ramp-tracking error), drift_trk on
    loop = locked.Loop(p, n, band=band, temp_c=start_c, trk=drift.cells)
    j, phase_max, toggles, cycles = exact_segment(loop, 0, temp_of, drift, rng,
                                                  min_cycles=int(round(WINDOW0_S * p["f_ref_hz"])))
    out.update(window0_phase_ps=phase_max * 1e12, phase_max_s=phase_max, lol=toggles, exact_cycles=cycles)
    v_all = settled_vctrl(ref, drift.cells, temps)
    while j < len(ticks):
        v = v_all[j]
        out["vc_min"], out["vc_max"] = min(out["vc_min"], v), max(out["vc_max"], v)
        if not 0.0 <= v <= V_SAT:
            out["lol"] += 1          # loss of hold: the loop slips, q400 toggles
            break
        before = drift.cells
        if not drift.tick(v):
            j += 1
            continue
        # a trk step: cycle by cycle from the settled state until every ramp has settled
        loop = locked.Loop(p, n, band=band, vctrl_v=v, temp_c=temps[j], trk=before)
        loop.t_s = float(ticks[j])
        loop.set_trk(drift.cells, fast=False)
        j_end, phase_max, toggles, cycles = exact_segment(loop, j, temp_of, drift, rng)
        out["phase_max_s"] = max(out["phase_max_s"], phase_max)
        out["lol"] += toggles
        out["exact_cycles"] += cycles
        j = max(j_end, j + 1)
        v_all = np.concatenate((v_all[:j], settled_vctrl(ref, drift.cells, temps[j:])))
    out.update(exhausted=drift.exhausted, steps=drift.steps, trk_min=drift.low, trk_max=drift.high)
    return out


def exact_window(loop, length_s, rng):
    """The loop cycle by cycle for length_s at its temperature: (largest |e - e_lock| s, q400
    toggles)."""
    cycles = int(round(length_s * loop.f_ref))
    errors, phases, f_q = np.zeros(cycles), np.zeros(cycles), np.zeros(cycles)
    for j in range(cycles):
        loop.cycle()
        errors[j] = err_s(loop)
        phases[j], f_q[j] = loop.q400_phase()
    q = q400_stream(loop.p, phases, f_q, rng)
    toggles = int(np.sum(np.diff(np.concatenate(([loop.q400_locked()], q))) != 0))   # L2: each is a lol
    return float(np.max(np.abs(errors))), toggles


# ------------------------------------------------------------------ the largest trk step
def trk_step(p, n, rng):
    """The largest cell's step (the c -> c + 1 of p["trk"] with the largest frequency step at this
    channel), on and then, apart, off, locked at the corner's temperature, each through its slow
    ramp: (largest |e - e_lock| s, q400 toggles, the cell c, its step Hz)."""
    steps = np.diff(locked.trk_table_hz(p, n))
    c = int(np.argmax(np.abs(steps)))
    worst, toggles = 0.0, 0
    for start, end in ((c, c + 1), (c + 1, c)):
        loop = locked.Loop(p, n, trk=start)
        loop.set_trk(end, fast=False)
        length = float(loop._ramp_tabs[end > start][0][-1]) + RAMP_TAIL_S
        phase_max, tog = exact_window(loop, length, rng)
        worst, toggles = max(worst, phase_max), toggles + tog
    return worst, toggles, c, float(steps[c])


# ------------------------------------------------------------------ rows
def rows(p, seed=1, detail=False):
    """The figures at p's corner (module docstring), a dict of floats; with detail=True also a list
    of printed lines (per channel)."""
    cpu0 = time.process_time()
    fig, lines = {}, [f"seed {seed}"]
    channels = sorted(int(key) for key in p["channels"])
    leak_key = "i_hot_a" if "i_hot_a" in p["leak"] else "i_a"
    lines.append(f"standby leakage: p['leak'] '{leak_key}'"
                 + (" (100 C)" if leak_key == "i_hot_a" or p["temp_c"] >= HOT_C else f" (the corner's {p['temp_c']:.0f} C: no 100 C figure in p)")
                 + (", each channel's own curve" if "channels" in p["leak"] else ", one curve for the channels"))
    all_cases = []
    relock, wake_err, droop = [], [], []
    for n in channels:
        cases = standby_cases(p, n, seed=seed * 1000 + n * 10)
        all_cases += cases
        worst = max(case["relock_s"] for case in cases)
        err = max(abs(case["df_hz"]) for case in cases)
        fig[f"relock_n{n}_us"] = worst * 1e6
        fig[f"wake_error_n{n}_mhz"] = err / 1e6
        relock.append(worst)
        wake_err.append(err)
        droop.append(max(abs(case["droop_v"]) for case in cases))
        for case in cases:
            lines.append(f"N={n} {case['temp'][0]:.0f}->{case['temp'][1]:.0f} C, droop {case['droop_v'] * 1e3:+.3f} mV "
                         f"(hold {case['v_hold']:.4f} V): wake error {case['df_hz'] / 1e6:+.3f} MHz, relock "
                         f"{case['relock_s'] * 1e6:.3f} us, slips {case['slips']}, lol {case['lol']} over {len(case['settle'])} phases")
    fig["relock_us"] = max(relock) * 1e6
    fig["wake_lol"] = float(sum(case["lol"] for case in all_cases))
    fig["wake_slips"] = float(sum(case["slips"] for case in all_cases))
    fig["wake_runs"] = float(sum(len(case["settle"]) for case in all_cases))
    fig["wake_error_mhz"] = max(wake_err) / 1e6
    fig["droop_mv"] = max(droop) * 1e3
    fig["droop_mhz"] = max(abs(case["droop_hz"]) for case in all_cases) / 1e6
    need, rise, rise_reset = quiet_count(all_cases)
    fig["wake_quiet_min"] = float(need)
    fig["wake_quiet_reset"] = float(QUIET_WAKE_RESET)
    fig["wake_quiet_reset_safe"] = float(QUIET_WAKE_RESET >= need)
    fig["lockflag_us"] = math.inf if rise is None else (rise + 1) / p["f_ref_hz"] * 1e6
    fig["lockflag_reset_us"] = math.inf if rise_reset is None else (rise_reset + 1) / p["f_ref_hz"] * 1e6

    rng = np.random.default_rng(seed)
    lockins = []
    for n in channels:
        found = []
        for x_r, x_c in LOCKIN_RC:
            x_r = p["rfac"] if x_r is None else x_r
            x_c = p["cfac"] if x_c is None else x_c
            edge = lock_in(p, n, x_r, x_c)
            linear = main_loop.lock_in_hz(p, n, main_loop.gain(p, n, x_r=x_r, x_c=x_c))
            found.append((edge, linear, x_r, x_c))
            lines.append(f"N={n} lock-in at R x{x_r:.2f}, C x{x_c:.2f}: {edge / 1e6:.2f} MHz edge by edge, "
                         f"main_loop.lock_in_hz {linear / 1e6:.2f} MHz")
        fig[f"lockin_n{n}_mhz"] = found[0][0] / 1e6
        fig[f"lockin_main_n{n}_mhz"] = found[0][1] / 1e6
        weakest = min(found)
        fig[f"lockin_weak_n{n}_mhz"] = weakest[0] / 1e6
        fig[f"lockin_main_weak_n{n}_mhz"] = min(item[1] for item in found) / 1e6
        lockins.append(weakest[0])
    fig["lockin_min_mhz"] = min(lockins) / 1e6
    fig["handover_margin_mhz"] = (min(lockins) - HANDOVER_HZ) / 1e6
    fig["wake_margin_mhz"] = (min(lockins) - max(wake_err)) / 1e6

    sweeps = []
    for n in channels:
        for start_c, far_c in ((0.0, 100.0), (100.0, 0.0)):
            result = sweep(p, n, start_c, far_c, rng)
            sweeps.append(result)
            lines.append(f"N={n} sweep {start_c:.0f}->{far_c:.0f}->{start_c:.0f} C on band {result['band']}: "
                         f"{result['steps']} trk steps, cells {result['trk_min']}-{result['trk_max']}, exhausted "
                         f"{result['exhausted']}, lol {result['lol']}, phase max {result['phase_max_s'] * 1e12:.2f} ps "
                         f"(ramp alone {result['window0_phase_ps']:.3f} ps), vctrl {result['vc_min']:.3f}-{result['vc_max']:.3f} V")
    fig["sweep_lol"] = float(sum(r["lol"] for r in sweeps))
    fig["sweep_phase_max_ps"] = max(r["phase_max_s"] for r in sweeps) * 1e12
    fig["sweep_trk_min"] = float(min(r["trk_min"] for r in sweeps))
    fig["sweep_trk_max"] = float(max(r["trk_max"] for r in sweeps))
    fig["sweep_trk_exhausted"] = float(max(r["exhausted"] for r in sweeps))
    fig["sweep_vc_min_v"] = min(r["vc_min"] for r in sweeps)
    fig["sweep_vc_max_v"] = max(r["vc_max"] for r in sweeps)

    step_phase, step_lol = 0.0, 0
    for n in channels:
        phase_max, toggles, cell, step_hz = trk_step(p, n, rng)
        fig[f"trk_step_n{n}_phase_ps"] = phase_max * 1e12
        fig[f"trk_step_n{n}_mhz"] = step_hz / 1e6
        lines.append(f"N={n} trk step: cell {cell} -> {cell + 1} and back, {step_hz / 1e6:.2f} MHz, "
                     f"|e - e_lock| up to {phase_max * 1e12:.2f} ps, q400 toggles {toggles}")
        step_phase, step_lol = max(step_phase, phase_max), step_lol + toggles
    fig["trk_step_phase_ps"] = step_phase * 1e12
    fig["trk_step_lol"] = float(step_lol)

    loop = locked.Loop(p, channels[-1])
    fig["model_q400_distance_ps"] = loop.q400_distance_s() * 1e12
    fig["model_q400_margin_ps"] = loop.q400_margin_s() * 1e12
    fig["standby_seed"] = float(seed)
    fig["standby_cpu_s"] = time.process_time() - cpu0
    fig = {name: float(value) for name, value in fig.items()}
    return (fig, lines) if detail else fig


def load(paths):
    """p merged from JSON files, later files adding (or replacing) keys."""
    import json
    p = {}
    for path in paths:
        with open(path) as handle:
            p.update(json.load(handle))
    return p


if __name__ == "__main__":
    import sys
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    seed = int(sys.argv[sys.argv.index("--seed") + 1]) if "--seed" in sys.argv else 1
    if "--seed" in sys.argv:
        args.remove(str(seed))
    if not args:
        sys.exit("use: python3 model/standby.py PARAMS_JSON [MORE_JSON ...] [--seed S]")
    figures, printed = rows(load(args), seed=seed, detail=True)
    for line in printed:
        print(f"# {line}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
