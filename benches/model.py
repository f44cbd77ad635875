#!/usr/bin/env python3
"""model: flaxlock's main-loop model bench at one corner: the blocks' runs, then the model; with
--loop, then the whole transistor loop and a 20 ps reference step against the model's.

Run by signoff as two benches (signoff/flaxlock.toml): `model` (python3 benches/model.py, rows
bandwidth, phase_margin, jitter, ripple_jitter and the model's other rows) and `loop` (python3
benches/model.py --loop, rows lock_tt, power, ref_spur, model_match). By hand: `python3
benches/model.py [--loop] --corner tt [--out DIR]`. Nothing passes between the two benches and
nothing is cached: each makes its own block runs at its corner. params.json, written to the run
folder, is the dict p of this run, for the log only.

Steps:
  1. block runs (benches/model_blocks.py, measure): band search, f(vctrl) and S over the drift
     window at each channel's band and its neighbours, Kvdd, ss_pulser's tau_p and supply
     sensitivities, out_buffer's, the ldo's PSR with the real cgm_bias, the sampler's held value
     against the time error, gm_pump's signed Gm at each nsel, loop_filter's R1, C1, C2 at the
     corner (conditions and figures: that module's docstring);
  2. noise runs (benches/model_noise.py, measure): the ring's impulse sensitivity from charge kicks
     and .noise at the cycle's bias points, the ldo's noise with the real cgm_bias, the detector's,
     out_buffer's and ss_pulser's timing noise (that module's docstring);
  3. the model (model/main_loop.py, rows) on that dict p: bandwidth and phase margin, worst over
     the three channels, each channel's band and neighbours, every vctrl of the drift window's
     grid and R1, C1 + C2 at x0.8 / x1 / x1.2 apart; jitter 1-200 MHz at 5.6 GHz by source;
     ripple jitter for 5 mV peak on vdd, 1-100 MHz, at 4.8 and 5.6 GHz (model/main_loop.py's
     docstring);
  (with --loop step 2 is left out and step 3's rows are printed without jitter: the loop bench's
  rows need the block runs and the step only);
  without --loop (the model bench), then the acquisition half, if the main loop's model is stable
  at the corner (pm_deg > 0; on a pump of the wrong sign no cold start can lock, so the acquisition
  half is then not run and its rows have no value):
  3a. the acquisition plant's block runs (benches/model_acq_blocks.py): every band code at five
     vctrl, the trk cells' step and ramps, the oscillator from 0 to 100 C, the standby leakage into
     vctrl, gm_pump's assist currents, vc_monitor's trips; the multipliers' runs and their modelled
     cold lock (benches/model_mult.py, model/mult.py); sa_latch on the multiplier's clock edge as a
     sign sampler (benches/model_latch.py, model/latch.py);
  3b. the cold start (model/acquire.py, rows: model/seq.py, the sequencer's mirror, on the plant
     of model/locked.py, the latches and the multipliers) over every band code x N = 12, 13, 14 x
     vctrl from 0 V, 0.15 V, 0.50 V and vdd: rows cold_start (coldstart_us) and wrong_harmonic
     (wrong_harmonic_locks), the phase at each rise of lock (C5), the handover errors;
  3c. standby, wake, lock-in and the locked sweeps (model/standby.py, rows): row standby_relock
     (relock_us), the wake's least safe quiet count, the lock flag's rise after wake, lock-in per
     channel, the locked 0 -> 100 -> 0 C sweep and the largest trk step;
  with --loop, then
  4. the whole transistor loop at 5.6 GHz (benches/loop.py, measure; its docstring gives the
     conditions): preset band and vctrl, lock from a 40 ps phase error, the phase error from the
     switch's actual opening (W1), the spur, power by block (L5), q400's margin (W8); then, from
     the locked state, a 20 ps reference step at 1 ps steps, RESPONSE_CYCLES sampling instants;
  5. the model's response to the same step (model/main_loop.py, step_response: edge by edge, the
     same channel, this corner's p), compared instant by instant with the transistors'.
Prints (pll.figure, one line each; a name is never printed twice):
  the block runs' and noise runs' figures (their modules' docstrings);
  the model's rows (model/main_loop.py, rows): bw_mhz, bw_min_mhz, bw_max_mhz, pm_deg, jitter_ps,
      jitter_<source>_ps (ring, ldo, detector, ref_path, buffer), ripple_jitter_pp_ps and the
      rest of rows()'s figures; a rows() figure whose name a block run printed already is printed
      as model_<name> (fc_min_mhz and fc_max_mhz: the block runs' are the approximate crossover
      f_ref x the gain product / 2 pi, the model's the exact crossing of its loop gain);
  without --loop: the acquisition runs' figures (acq_, trk_, temp_, leak_, assist_, vcmon_, mult_,
      latch_: those modules' docstrings) and the acquisition model's (model/acquire.py and
      model/standby.py rows(): coldstart_us, wrong_harmonic_locks, relock_us and the rest);
  with --loop: the loop's figures (benches/loop.py's docstring: locked, power_mw and power by
      block, spur_dbc, the step's transistor figures), then
    step_error_pct      the largest |transistors - model| over the step's RESPONSE_CYCLES sampling
                        instants, in % of the step (row model_match)
    model_step_first_ps, model_step_peak_ps, model_step_peak_ns, model_step_settle_ns  the model's
                        first sample after the step, its overshoot (largest value of the sign
                        opposite to the step's) and when, and the time after which it stays within
                        1 ps (the transistors' are step_first_ps ... step_settle_ns)
    step_error_at_ns    when the largest gap comes, after the step
  bench_cpu_s (CPU seconds of this bench and its ngspice processes), sim_time_ns, sim_steps.
The step's traces (transistors and model, per sampling instant) go to step_trace.npz in the run
folder for benches/plot_lock.py.
"""

import json
import resource
import sys

import numpy as np

import model_acq_blocks
import model_blocks
import model_latch
import model_mult
import model_noise
import pll

sys.path.insert(0, str(pll.ROOT / "model"))
import acquire  # noqa: E402  (model/acquire.py)
import main_loop  # noqa: E402  (model/main_loop.py; this file's own name is model)
import standby  # noqa: E402  (model/standby.py)

PRINTED = set()
_figure = pll.figure


def figure(name, value):
    """pll.figure, refusing a name printed already: the block runs, the noise runs, the model and
    the loop print into one list, which signoff reads by name."""
    if name in PRINTED:
        raise pll.BenchError(f"the figure {name} would be printed twice")
    PRINTED.add(name)
    _figure(name, value)


pll.figure = figure


def main():
    setup = pll.Setup(__doc__.split("\n")[0])
    with_loop = "--loop" in setup.extra
    unknown = [word for word in setup.extra if word != "--loop"]
    if unknown:
        raise pll.BenchError(f"unknown arguments {unknown}: --loop adds the whole transistor loop and the step")
    stats = []

    # 1-2: the block runs and the noise runs, at this corner
    p = model_blocks.measure(setup, stats)
    if not with_loop:
        # the noise runs serve the jitter rows, which are the model bench's; the loop bench's step
        # against the model needs the block runs only
        p = model_noise.measure(setup, stats, p)

    # 3: the model's rows
    main = main_loop.rows(p, jitter=not with_loop)
    for name, value in main.items():
        figure(f"model_{name}" if name in PRINTED else name, value)

    # 3a-3c: the acquisition half (the model bench only). On a main loop whose model is unstable
    # at this corner (phase margin at or below 0: a pump of the wrong sign) no detector can lock, so
    # the cold start and the relock are not run and their rows get no value, which fails them
    if not with_loop and not main["pm_deg"] > 0:
        print(f"# the main loop's model is unstable at this corner (pm_deg = {main['pm_deg']:.4g}): "
              "the acquisition half is not run, so cold_start, wrong_harmonic and standby_relock have no value")
    elif not with_loop:
        p = model_acq_blocks.measure(setup, stats, p)
        p = model_mult.measure(setup, stats, p)
        p = model_latch.measure(setup, stats, p)
        for rows in (acquire.rows, standby.rows):
            for name, value in rows(p).items():
                figure(f"model_{name}" if name in PRINTED else name, value)
    (setup.dir / "params.json").write_text(json.dumps(p, indent=1) + "\n")

    # 4-5: the whole transistor loop, and the step against the model's
    if with_loop:
        import loop
        response = loop.measure(setup, stats)
        model = np.asarray(main_loop.step_response(p, loop.N, loop.REF_STEP, len(response)))
        if model.shape != response.shape or not np.all(np.isfinite(model)):
            raise pll.BenchError(f"the model's step response has {model.size} finite values, {response.size} expected")
        gap = np.abs(response - model)
        worst = int(np.argmax(gap))
        figure("step_error_pct", float(gap[worst]) / loop.REF_STEP * 100)
        figure("step_error_at_ns", worst * loop.T_REF * 1e9)
        peak, peak_t, settle = loop.key_points(model)
        figure("model_step_first_ps", float(model[0]) * 1e12)
        figure("model_step_peak_ps", peak * 1e12)
        figure("model_step_peak_ns", peak_t * 1e9)
        if np.isfinite(settle):
            figure("model_step_settle_ns", settle * 1e9)
        np.savez_compressed(setup.dir / "step_trace.npz", transistors=response, model=model,
                            t_s=np.arange(len(response)) * loop.T_REF, step_s=loop.REF_STEP)

    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("bench_cpu_s", sum(one.ru_utime + one.ru_stime for one in used))
    pll.simulation_figures(stats)


if __name__ == "__main__":
    pll.bench_main(main, "model")
