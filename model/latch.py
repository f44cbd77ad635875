#!/usr/bin/env python3
"""latch: sa_latch as a sign sampler of the ring's latch tap, for the acquisition model.

The flaxlock architecture (Model) takes the three latches as sign samplers with the offset, noise
and aperture measured with the multiplier's own clock edge (design review L4). The parameters come
from benches/model_latch.py at the corner (p["latch"], its docstring has the schema and how each
figure is measured); the keys read here:
  delay_s             the sampling instant after clk's vdd/2 rise (s)
  sigma_t_s           Gaussian time noise of the sampling instant that stands for the aperture and
                      the latch's noise (s)
  offset_nom_v        input offset of the nominal latch, as inp - inn at the decision (V)
  offset_sigma_v      the offset's sigma over mismatch seeds (V)
  tap_slope_v_per_s   d(inp - inn)/dt of the latch tap at its crossing (V/s)
  stray_per_crossing  extra q changes, in pairs, per crossing of the decisions (1/crossing)
  tap_duty            (optional, 0.5 if absent) share of the tap's period with inp - inn > 0: the
                      falling crossing's phase

Tap and offset. Phase phi in ring cycles; the tap's rising crossing lies at integer phi and the tap
(inp - inn) is positive for frac(phi) in (0, D), D = tap_duty (0.5 for an ideal tap). Near its
crossings the tap is a ramp of slope +-a = tap_slope_v_per_s. The latch gives q = 1 when
inp - inn > V_os at its sampling instant, so an offset V_os is a time
    d_s = V_os / a
by which the rising crossing comes later and the falling crossing earlier:
    q = 1  <=>  frac(phi_s) in (d, D - d),   d = d_s f_ring (cycles)
with phi_s the tap's phase at the sampling instant t_clk + delay_s + n, n ~ N(0, sigma_t_s):
    phi_s = phi(t_clk + delay_s) + n f_ring.
The caller gives phi at t_clk + delay_s (delay_s(p) below) and the ring's frequency there.

Stray edges. q of a real latch may chatter near a crossing: with probability stray_per_crossing at
each crossing of the decisions (a change of q between consecutive samples), the sample after the
first one of the new value takes back the old value (q: 0 0 1 0 1 1), so q changes three times at
that crossing: one extra rising edge (an extra count of alias_cnt) and one extra falling edge. This
term needs the samples in time order (one latch's stream, 1-D); the rest is per sample.

Measured by benches/model_latch.py by hand at the five corners (build/latchm/<corner>): delay_s
14.7-26.5 ps, sigma_t_s 0.88-1.49 ps, offset_nom_v under 0.06 mV, offset_sigma_v 7.1-7.9 mV (0.12-0.28
ps on the tap's 28-62 mV/ps), tap_duty 0.495-0.498, and no stray edge in 16 crossings a corner
(stray_per_crossing 0; stray_bound_per_crossing, 0.19, is the one-sided 95 % bound that a worst-case
run may pass here in its place). Checks: tests/model/test_latch.py (hand-built p["latch"]); the
bench's latch_unlike_sampler (this sampler against the transistor decisions of its L4 streams: 2 of
48 at every corner, where the sampler's time noise alone leads one to expect 1.3-2.0).

Vectorised: one call decides a whole stream (the acquisition model's 3 x 10^6 samples a corner) with
numpy arrays; the draws come from the caller's numpy Generator, so a seed repeats the stream.
"""

import numpy as np


def delay_s(p):
    """The sampling instant after the clock's vdd/2 rise (s): the caller samples the tap's phase there."""
    return p["latch"]["delay_s"]


def offset_s(p, rng):
    """One latch's offset as a time on the tap (s): V_os ~ N(offset_nom_v, offset_sigma_v), d_s = V_os / a."""
    lat = p["latch"]
    v_os = lat["offset_nom_v"] + lat["offset_sigma_v"] * rng.standard_normal()
    return v_os / lat["tap_slope_v_per_s"]


def sign_of_tap(phase_cycles, offset_cycles, duty=0.5):
    """q = 1 when frac(phase) lies in (d, D - d), d the offset in cycles (|d| < D / 2)."""
    return (np.mod(phase_cycles - offset_cycles, 1.0) < duty - 2.0 * offset_cycles).astype(np.int8)


def add_stray_edges(q, stray_per_crossing, rng):
    """At each change of q (in time order), with probability stray_per_crossing the sample after the
    first new one takes back the old value (only where that sample is not itself past a next change)."""
    q = q.copy()
    if stray_per_crossing <= 0.0 or q.size < 3:
        return q
    change = np.flatnonzero(q[1:] != q[:-1]) + 1        # first sample of each new value
    change = change[change + 1 < q.size]
    hit = change[rng.random(change.size) < stray_per_crossing]
    hit = hit[q[hit + 1] == q[hit]]                      # the next sample still holds the new value
    q[hit + 1] = 1 - q[hit]
    return q


def decide(p, tap_phase_cycles, f_ring_hz, offset_s, rng):
    """The latch's q (numpy int8 array of 0/1) for the tap's phase (cycles) at each sampling instant
    t_clk + delay_s, the ring's frequency there (Hz, scalar or array), and this latch's offset (s,
    from offset_s()). Gaussian time noise sigma_t_s on each sample, then stray edges at crossings."""
    lat = p["latch"]
    phase = np.asarray(tap_phase_cycles, dtype=float)
    f_hz = np.asarray(f_ring_hz, dtype=float)
    noise_s = lat["sigma_t_s"] * rng.standard_normal(phase.shape)
    q = sign_of_tap(phase + noise_s * f_hz, offset_s * f_hz, lat.get("tap_duty", 0.5))
    if phase.ndim == 1:
        q = add_stray_edges(q, lat["stray_per_crossing"], rng)
    return q
