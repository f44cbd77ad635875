#!/usr/bin/env python3
"""rtl: the logic bench of flaxlock_ctrl (row logic_bench; no corners: a Verilator run that no corner
bears on).

What it runs, in order, and what counts as a failure:
  1. the SNS table is current: `rtl/gen_sns_table.py --check rtl/sns_table_pkg.sv` (case sns_table)
  2. `verilator --lint-only -Wall` on rtl/*.sv, top flaxlock_ctrl: every warning is a failure of the
     case lint (fixed in the RTL, never waived)
  3. the Verilator bench tests/rtl/tb_main.cpp (a simple plant: band table, vctrl with the pump's
     and the varactor's saturation at 0.50 V, a detector that captures whichever harmonic of
     400 MHz lies within its lock-in, a ring restarted at a seeded phase and delay, ideal latches
     with alias-error and stray-edge options, multipliers with a lock delay, vc_monitor) built with
     the RTL, then every case it lists, one process a case; each prints `case NAME pass|miss ...`
     and, as notes, each ring restart's seed, phase and delay
  4. model/ftl.py --check on the traces the cases wrote: each decision of the RTL (alias counts of
     every decode window, each decode, each band-set step, each FLL pulse and evaluation, each tick
     of the harmonic proof, each q400 toggle while lol is armed) recomputed by the Python mirror;
     every difference is a failure
  5. model/seq.py --check on the sequencer's traces of the same cases (TRACE.seq: its inputs before
     each clk_ref edge and its state, sub-phases and pins after it): the Python mirror of rtl/seq.sv
     that the model's cold start runs, edge by edge; every difference is a failure
  6. the reset test in Icarus (tests/rtl/tb_reset.sv, case reset_icarus): rtl/*.sv with the test
     compiled by `iverilog -g2012`, reset asserted and released with the three clocks running, every
     output of flaxlock_ctrl checked for an x or z bit at every clk_ref edge for 1 us; a compile that
     fails, a run that prints no verdict and any unknown output are each a failure
It builds in $SIGNOFF_DIR when run by signoff, else in build/rtl/. A build that fails, a case that
crashes, exits non-zero or prints no verdict, and a check that cannot run make the bench exit
non-zero (and count as failures): none is a pass.

Prints:
  failures          missed cases + ftl differences + lint warnings (0 to meet logic_bench)
  cases             cases run (lint, table, the bench's cases, the ftl comparison)
  misses            bench cases missed
  ftl_decisions, ftl_differences
  seq_edges, seq_differences
  lint_warnings
  reset_edges, reset_unknown   the reset test's clk_ref edges checked and those with an unknown output
  sim_time_us       simulated time over all cases; sim_cycles: clk_ref cycles
  and each case's figures (tests/rtl/tb_main.cpp), among them:
  lock_us_n12_m6, lock_us_n13_m6, lock_us_n14_m0, lock_us_n14_m4
                    channel write to lock in the cold-start cases (the plant at tt: gm_pump's assist
                    5.56 uA up, 5.74 uA down into 22.3 pF; the later multiplier locking after 6, 6,
                    0.5 and 4 us)
  step_mhz_C, assist_cyc_C, tup_cycles_C, centre_err_mv_C, lock_us_C
                    the decode's assist step (from the plant), its length and T_up, the centring's
                    error and the time to lock on the pump, filter, monitor and Kv of corner C (tt,
                    ss_hot, ss_cold, ff_hot, ff_cold; ss_hot_kv110 and ff_cold_kv176 at the extremes
                    of Kv where the decodes run), from vctrl = 0 V; every case's first step must
                    fall in 12.5-37.5 MHz (the decoder's 9.4-40.6 MHz less a count each side)
  wake_lock_us_2mhz, wake_lock_us_4p5mhz
                    wake to lock after standby with a 2 / 4.5 MHz drift (the flag's rise, W11)
  dec_sweep_read / dec_sweep_vectors, dec_fold_read / dec_fold_vectors
                    decoder vectors read within 8 MHz with ideal latches
  pairs_all_right, pairs_all_refused, pairs_all_wrong, pairs_all_third
                    the C3 pairs under all 64 sign patterns of +-5 MHz alias errors (_third: reads
                    that the third window made, after the two-window read was refused)
  pair_2650_phases_right, _refused, _wrong, _third
                    2650 MHz with all six aliases read 5 MHz high, at 8 sample phases
  dec9575_right, _refused, _wrong, _third, _reads, _step_lo_mhz, _step_hi_mhz
                    9575 MHz with failure note 153's alias errors at assist steps of 13.5-16 MHz,
                    3 sample phases each (case decode_9575_small_step; the steps as the plant made them)
  drift_steps_up, drift_steps_dn, drift_past_mv_up, drift_past_mv_dn, drift_rate_mhz_us_up/_dn
                    drift tracking at design review R5's fastest drift (one cell per 100 us): the
                    steps, and how far vctrl ran past the window's edge before trk ran out
  drift_exh_to_lol_us, drift_vctrl_at_lol_mv, drift_df_at_lol_mhz, drift_relock_us, drift_relock_band_step
                    drift_up after trk ran out, the drift going on (design review L2, L3): time to
                    lol, vctrl and the ring's offset without the detector's part on the cycle before,
                    the re-acquisition's time to lock and its band change
  lol_us_beat_0p05mhz, _0p2mhz, _0p4mhz
                    a locked ring forced to slip at 0.05, 0.2, 0.4 MHz: time to lol (one beat
                    period at most: 20, 5, 2.5 us; L2)
  nb_lock_us_plus, nb_lock_us_minus
                    channel write to lock when the ring reaches the detector near (N +- 1) x 400 MHz
                    (the proof refuses it, DET's 20 us ends in lol, the re-acquisition locks on N)
  stray1_*, stray2_*  one and two stray 375 MHz latch edges during the proof: restarts after the
                    first stray (0 to pass) and the time to lock (L4)
  wake_random_lock_us_max, wake_random_restarts
                    six wakes at seeded random phases and delays: the longest wake to lock
  centre_err_mv_v0, _v150, _v500, _v700   vctrl at the first decode minus the window's middle, by start vctrl
Run: python3 benches/rtl.py [--jobs 1] [--k K] [--only CASE ...]
(--k: the ring's trk cell count, flaxlock_ctrl's parameter K, 3-16; default 12, the ring as built)
"""

import argparse
import glob
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(glob.glob(str(ROOT / "rtl" / "*.sv")))
TB = ROOT / "tests" / "rtl" / "tb_main.cpp"
TB_RESET = ROOT / "tests" / "rtl" / "tb_reset.sv"
# Icarus elaborates a package before the modules that import it: the packages first
RTL_PKG_FIRST = [f for f in RTL if f.endswith("_pkg.sv")] + [f for f in RTL if not f.endswith("_pkg.sv")]


def run(cmd, cwd=None, timeout=600):
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       timeout=timeout)
    return p.returncode, p.stdout


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=1, help="make jobs for the Verilator build")
    ap.add_argument("--only", nargs="*", help="run only these cases")
    ap.add_argument("--k", type=int, default=12, help="trk cells (flaxlock_ctrl's K, 3-16)")
    args = ap.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "rtl"
    work.mkdir(parents=True, exist_ok=True)
    trdir = work / "traces"
    trdir.mkdir(exist_ok=True)
    for old in trdir.glob("*.txt*"):
        old.unlink()

    failures = 0
    cases = 0
    broken = False
    verdicts = []

    # 1. table
    cases += 1
    rc, out = run([sys.executable, str(ROOT / "rtl" / "gen_sns_table.py"), "--check",
                   str(ROOT / "rtl" / "sns_table_pkg.sv")])
    ok = rc == 0
    verdicts.append(("sns_table", ok, out.strip().replace("=", ":")))
    failures += 0 if ok else 1

    # 2. lint
    cases += 1
    if not 3 <= args.k <= 16:
        print("rtl: --k must be 3-16", file=sys.stderr)
        return 2
    kpar = [f"-GK={args.k}"]
    rc, out = run(["verilator", "--lint-only", "-Wall", "--top-module", "flaxlock_ctrl"] + kpar + RTL)
    lint_warn = len(re.findall(r"^%(Warning|Error)", out, re.M))
    if rc != 0 and lint_warn == 0:
        lint_warn = 1                       # verilator failed without a message: not a pass
    verdicts.append(("lint", lint_warn == 0, f"{lint_warn} warnings" if lint_warn else ""))
    failures += lint_warn
    if lint_warn:
        sys.stdout.write(out)

    # 3. build and cases
    obj = work / "obj"
    cmd = ["verilator", "--cc", "--exe", "--build", "-j", str(args.jobs), "--public-flat-rw",
           "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "flaxlock_ctrl",
           "-Mdir", str(obj), "-CFLAGS", f"-O1 -std=c++17 -DTB_K={args.k}", "-o", "tb"] + kpar + RTL + [str(TB)]
    rc, out = run(cmd, timeout=1200)
    tb = obj / "tb"
    if rc != 0 or not tb.exists():
        sys.stdout.write(out)
        print("rtl: the Verilator build failed", file=sys.stderr)
        print("failures = 1")
        print("cases = 0")
        return 1
    rc, out = run([str(tb), "--list"])
    names = out.split()
    if rc != 0 or not names:
        print("rtl: the bench lists no cases", file=sys.stderr)
        return 1
    if args.only:
        names = [n for n in names if n in args.only]
    figs = {}
    sim_us = 0.0
    misses = 0
    for name in names:
        cases += 1
        try:
            rc, out = run([str(tb), "--case", name, "--trace", str(trdir / f"{name}.txt")], timeout=600)
        except subprocess.TimeoutExpired:
            rc, out = -1, "timeout"
        m = re.search(rf"^case {re.escape(name)} (pass|miss) ?(.*)$", out, re.M)
        if rc != 0 or not m:
            broken = True
            misses += 1
            verdicts.append((name, False, f"crashed or gave no verdict (exit {rc})"))
            sys.stdout.write(out[-2000:])
            continue
        ok = m.group(1) == "pass"
        verdicts.append((name, ok, m.group(2).replace("=", ":")))
        misses += 0 if ok else 1
        for fm in re.finditer(r"^fig (\S+) (\S+)$", out, re.M):
            figs[fm.group(1)] = float(fm.group(2))
        sm = re.search(r"^sim_us \S+ (\S+)$", out, re.M)
        if sm:
            sim_us += float(sm.group(1))
        for note in re.findall(r"^note .*$", out, re.M)[:8]:
            print("# " + note.replace("=", ":"))
    failures += misses

    # 4. the Python mirror on the traces
    cases += 1
    traces = sorted(str(p) for p in trdir.glob("*.txt"))
    rc, out = run([sys.executable, str(ROOT / "model" / "ftl.py"), "--check"] + traces)
    md = re.search(r"^ftl_decisions = (\d+)$", out, re.M)
    mf = re.search(r"^ftl_differences = (\d+)$", out, re.M)
    if rc != 0 or not md or not mf:
        broken = True
        failures += 1
        verdicts.append(("ftl_mirror", False, "model/ftl.py --check did not run"))
        sys.stdout.write(out[-2000:])
        ftl_dec, ftl_diff = 0, 1
    else:
        ftl_dec, ftl_diff = int(md.group(1)), int(mf.group(1))
        failures += ftl_diff
        verdicts.append(("ftl_mirror", ftl_diff == 0 and ftl_dec > 0,
                         f"{ftl_diff} differences in {ftl_dec} decisions"))
        if ftl_dec == 0:
            failures += 1                     # nothing compared is not a pass
        for line in re.findall(r"^difference .*$", out, re.M)[:20]:
            print("# " + line.replace("=", ":"))

    # 5. the sequencer's mirror (model/seq.py) on the same cases: state, sub-phases and pins at every
    #    clk_ref edge, replayed from each case's recorded inputs; every difference is a failure
    cases += 1
    rc, out = run([sys.executable, str(ROOT / "model" / "seq.py"), "--check"] +
                  sorted(str(p) for p in trdir.glob("*.txt.seq")))
    me = re.search(r"^seq_edges = (\d+)$", out, re.M)
    ms = re.search(r"^seq_differences = (\d+)$", out, re.M)
    if rc != 0 or not me or not ms or int(me.group(1)) == 0:
        broken = True
        failures += 1
        verdicts.append(("seq_mirror", False, "model/seq.py --check did not run or compared nothing"))
        sys.stdout.write(out[-2000:])
        seq_edges, seq_diff = 0, 1
    else:
        seq_edges, seq_diff = int(me.group(1)), int(ms.group(1))
        failures += seq_diff
        verdicts.append(("seq_mirror", seq_diff == 0, f"{seq_diff} differences in {seq_edges} edges"))
        for line in re.findall(r"^difference .*$", out, re.M)[:20]:
            print("# " + line.replace("=", ":"))

    # 6. the reset test in Icarus: a compile that fails, no verdict or an unknown output fails it
    cases += 1
    vvp_out = work / "tb_reset.vvp"
    try:
        rc, out = run(["iverilog", "-g2012", "-o", str(vvp_out), "-s", "tb_reset", f"-Ptb_reset.K={args.k}",
                       str(TB_RESET)] + RTL_PKG_FIRST)
    except FileNotFoundError:
        rc, out = -1, "iverilog is not on PATH"
    reset_edges, reset_unknown = 0, -1
    if rc != 0 or not vvp_out.exists():
        broken = True
        failures += 1
        first = [ln for ln in out.splitlines() if ln.strip()][:6]
        verdicts.append(("reset_icarus", False, "the Icarus compile failed: " + " | ".join(first)))
        sys.stdout.write(out[-3000:])
    else:
        try:
            rc, out = run(["vvp", "-n", str(vvp_out)], timeout=300)
        except (FileNotFoundError, subprocess.TimeoutExpired) as exc:
            rc, out = -1, str(exc)
        m = re.search(r"^case reset_icarus (pass|miss)$", out, re.M)
        me = re.search(r"^reset_edges (\d+)$", out, re.M)
        mu = re.search(r"^reset_unknown (\d+)$", out, re.M)
        if rc != 0 or not m or not me or not mu:
            broken = True
            failures += 1
            verdicts.append(("reset_icarus", False, f"the Icarus run gave no verdict (exit {rc})"))
            sys.stdout.write(out[-2000:])
        else:
            reset_edges, reset_unknown = int(me.group(1)), int(mu.group(1))
            ok = m.group(1) == "pass" and reset_unknown == 0 and reset_edges > 0
            failures += 0 if ok else 1
            verdicts.append(("reset_icarus", ok, f"{reset_unknown} of {reset_edges} edges with an unknown output"))
            for line in re.findall(r"^unknown .*$", out, re.M)[:8]:
                print("# " + line.replace("=", ":"))

    for name, ok, why in verdicts:
        print(f"case {name}: {'pass' if ok else 'MISS'}{(' - ' + why) if (why and not ok) else ''}")
    print(f"trk_cells = {args.k}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"misses = {misses}")
    print(f"ftl_decisions = {ftl_dec}")
    print(f"ftl_differences = {ftl_diff}")
    print(f"seq_edges = {seq_edges}")
    print(f"seq_differences = {seq_diff}")
    print(f"lint_warnings = {lint_warn}")
    print(f"reset_edges = {reset_edges}")
    print(f"reset_unknown = {reset_unknown}")
    print(f"sim_time_us = {sim_us:.1f}")
    print(f"sim_cycles = {int(round(sim_us * 400))}")
    for key in sorted(figs):
        print(f"{key} = {figs[key]:.4g}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
