#!/usr/bin/env python3
"""ftlread: the frequency read of the tracking loop on transistors, at one corner (row ftl_read).

Holds on transistors ref_div16, both cp_mult multipliers (x15 and x17, preset near lock) and
sa_latch (three a test frequency, and parallel copies with threshold mismatch); the decoder is the
product's RTL (ftl_front, the module flaxlock_ctrl holds, and sns_decode) in Verilator, fed the latches'
decisions and the multipliers' clock edges and lock ports from the same bench run. The ring is an
ideal source per case (the latch tap: complementary 0/vdd trapezoids with 25 ps 10-90 % edges, as
out_buffer's latn/latp, flaxlock blocks table), off until both lock ports have risen, stepping
between the two decode windows by the assist step (a linear frequency ramp over the step's
T_up x 31/256 reference cycles, as the assist current ramps vctrl; T_up of the corner from
blk_centring). One window pair at m = 1 (two 320 ns windows),
as the flaxlock architecture's coarse decode; a refusal (the decoder would ask for longer windows)
counts as a read error as much as a wrong read.

Stages, each a transistor run at the corner that signoff sets ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):
  1. vco: four cp_vco copies with vctrl from sources (0.15/0.18/0.21/0.24 V): f(vctrl); the lock
     voltages for 375 and 425 MHz by a cubic through the four; then cp_vco + cp_div at those
     voltages, enabled from rest: each frequency (the voltage corrected once by the local slope)
     and the time from en to the divider's first full-length cycle (its first three cycles are two
     clocks long while the cleared chain fills: docs/failures/100)
  2. ref_div16: 400 MHz ideal reference (0/vdd, 20 ps edges), vdd from 0 (as blk_ref_div16); ref25's
     edge times, rise and fall times and width; the multipliers get ref25 as measured there (a
     pulse source of those edges, 40 ns apart: the divider's output is periodic once running)
  3. trim375, trim425, then mult375, mult425; each pair one ngspice run each, side by side (the bench
     uses two cores at once). Each cp_mult runs from a cold supply with en low for T_PRE (the VCO's
     bias filter charges, the cold-start plan's 0.3 us), its loop filter (vctrl and C1's node)
     held at the lock voltage by an ideal switch (preset, design review R10).
     trim: en as stage 1's divider start would align it, the PFD's reference input driven by the
     multiplier's own divider (an ideal buffer) all the run, so that the pump makes only lock's
     narrow, balanced pulses (docs/failures/142), and the filter held at stage 1's voltage until
     1.5 times stage 1's divider start after en, then free: the divider's first full-length cycle's
     time after en, and the clock's frequency over TRIM_MEASURE from TRIM_SETTLE after the release,
     as the VCO runs in lock (held, it runs about 4000 ppm slower at the same mean vctrl:
     docs/failures/144). The preset is corrected once by cp_vco's local slope (stage 1's cubic),
     en's lead by the clock periods it spans at the corrected rate.
     mult: the corrected preset, held until HOLD_AFTER past the ref25 edge that meets the
     divider's first full-length cycle (en rises so that this happens); the PFD's reference input
     the divider itself, as in the trim run, until REF_FROM before that edge, then ref25 (bench-only
     ideal switches, inside ref25's low half), so that the divider's short cycles make no wide PFD
     pulse whose pump current would kick the VCO (docs/failures/143); cp_lock's ripple counter
     held at LOCK_PRESET of its 32 (bench-only ideal switches on each TSPC stage's q, a and b,
     released COUNT_REL after that edge, between two PFD events; blocks/ unchanged), so the lock
     port rises on its own after 32 - LOCK_PRESET more narrow PFD events of the released loop, and
     any wide one clears the count to 0 (docs/failures/111 and 113 for why the filter is held past
     en and why the preset must be the multiplier's own). ngspice runs through its pipe: each run
     stops when its lock port rises (at most 32 reference cycles after the aligned edge plus
     LOCK_ALLOW plus PAIR_SPAN), then both go on to the end of window 2 for those lock times (the
     harness on ideal clocks: the windows follow clk_ref and the synchronised lock ports) plus
     SPAN_AFTER and 10 ns. Prints each lock port's rise after en (lock375_us, lock425_us); a port
     that has not risen, or falls afterwards, ends the bench with an error
  4. the decode's timing: the RTL harness on the recorded clocks and lock ports (latch outputs 0)
     gives the clk_ref edges of window 1, the assist step and window 2; the ring sources' frequency
     steps there. The latch sampling point (one sa_latch, loop bench's latch sweep) for q400's margin
  5. latches: the decisions that can reach a window count are each window's clock edges from 20 ns
     before it to 5 ns after it (about 290 a clock). First a sampling sweep: one sa_latch without
     mismatch a clock, in the slots below, its input one ring-like edge a slot crossing -20 to +40
     ps from the clock's vdd/2 rise in 0.5 ps steps, rising then falling: each clock's sampling
     point for a rising and for a falling input (their half difference must stay within NEAR_W / 2).
     A decision whose sampling point (the clock's vdd/2 edge plus the mean of the two) lies within
     NEAR_W = 8 ps of a ring crossing runs on transistors; every other decision is taken by the rule,
     the ring's level at that sampling point. 8 ps holds: the sweep's rising/falling spread; the
     mismatch's input offset (the input pair's 20 fins give 4.5 mV a device, the other decision
     devices 10-14 mV at 2-4 fins; even 60 mV is under 3 ps of the ring's 0.56 V in 25 ps edge); the
     aperture (<= 5 ps, blk_sa_latch); the slots of docs/failures/110 differed from an ideal sign
     sampler only within 0.5 ps of a crossing. To keep that premise honest, a fixed, seeded one in
     FAR_EVERY of the far decisions runs on transistors too (numpy default_rng(FAR_SEED + case index x
     10 + clock index) picks the first, then every FAR_EVERY-th): one that differs from the rule ends
     the bench with an error. On transistors, one decision a slot of at least 200 ps (longer for
     slow clock edges: 360 ps on the multipliers' 84 ps 10-90 % edges at tt): each slot holds one
     rising edge of each latch clock (an ideal ramp with the median 10-90 % rise time of that
     multiplier's recorded edges after lock; lat400 an ideal 20 ps ramp) and, from 30 ps before to
     50 ps after it, the ring of that case exactly as it is around that real clock edge
     (piecewise-linear sources); between two slots the input makes at most one ring-like edge. The
     StrongARM precharges in every slot, so its decision depends on the clock edge and the input
     around it, which the slot holds; what the slots leave out is the idle time between decisions,
     which in real time made the run cost about 40 core-minutes a case (docs/failures/110). Copies:
     seed 0 without mismatch, and each seed of SEEDS with delvtrand on the decision devices of
     sa_latch (its sal_dvt_* parameters), 20 mV/sqrt(nfin) times a standard normal from numpy's
     default_rng(seed x 1000 + latch index), each value printed in the log; every copy of a latch
     decides in the same slots. Solver: gear with trtol 1 (at tt both trap and gear stopped
     the first latch deck at 1.13 ns: docs/failures/146, open), 1 ps maximum step (docs/failures/080), chgtol 1e-19 (docs/failures/057,
     140); the sampling sweep the same. The
     cases are split over two ngspice runs side by side; each decision that differs from the rule
     is listed in the log ('# differs')
  6. the RTL harness per case and seed on those decisions: read (f_q), accepted or refused, scores
Prints (rows: ftl_read reads read_errors):
  read_errors     read_wrong + read_refused over every case and seed
  read_wrong      accepted reads more than READ_TOL_MHZ from window 1's true frequency
  read_refused    refused decodes (not decisive in one window pair)
  cases, seeds    test frequencies, and latch copies of each (seed 0 = no mismatch, then SEEDS)
  unresolved      transistor decisions whose q was not within 20 % of a rail at the end of its slot
  decisions_spice, decisions_rule   latch decisions (every case, clock and seed) run on transistors,
                  and taken by the rule
  far_checked, far_differ   far decisions run on transistors as the rule's check, and those of them
                  that differ from it (any: the bench fails)
  near_differ, differ_max_ps   near decisions whose transistor result differs from the rule, and the
                  largest distance from a ring crossing of any decision that differs
  lock375_us, lock425_us   lock port's rise after en, each multiplier (preset near lock)
  fclk375_err_ppm, fclk425_err_ppm   mean clock frequency over the window pair against 15 and
                  17 x 25 MHz
  q400_margin_ps  the least distance from q400's sampling point (lat400's vdd/2 rise + the latch's
                  sampling point of stage 4) to the nearest ring edge, over window 1 of the three
                  channel cases at exactly N x 400 MHz, whose ring crosses rising LAT400_AFTER before
                  lat400 (the architecture's lat400 about 25 ps after the sampling instant, W8);
                  q400_toggles: q400's changes there (0 in lock)
  sim_time_ns, sim_steps   simulated time and accepted time points over every transient (the latch
                  runs count their slots' time, 200 ps or more a decision)
  cpu_s           CPU seconds of every child process (ngspice, Verilator build, harness); each
                  stage's share: cpu_vco_s, cpu_div_s, cpu_trim_s, cpu_mult_s, cpu_timing_s (the
                  Verilator build, the timing and q400's latch sweep), cpu_latch_s, cpu_harness_s
                  (the log has each run's share, lines '# cpu')
Every case and seed's counts, read, true value and verdict go to the log (stdout, lines '# case').
Conditions: the corner's vdd, temperature and models; ideal supplies; 10 uA ideal ib per
multiplier; clk of each multiplier loaded by 10 fF (as blk_cp_mult); ref25 by 4 fF (as
blk_ref_div16); each latch q by 1 fF (as blk_sa_latch).
Run: signoff sim signoff/flaxlock.toml ftlread --corner C. By hand (development only):
  --cases NAME,... --seeds 0,1 restrict the set, --stop-after vco|div|trim|mult ends early, and
  --mult-from DIR takes stages 1-3 from an earlier run's folder (plans.json, mult375.dat,
  mult425.dat); each such run exits 1 (not a measurement of the row). --latch-jobs N splits stage
  5's cases over N ngspice runs instead of LATCH_JOBS (the same slots; N cores at once).
"""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll   # noqa: E402
import loop  # noqa: E402  (the q400 latch's sampling point: loop.latch_run)

ROOT = Path(__file__).resolve().parent.parent
RTL = ["sns_table_pkg.sv", "sync_rst.sv", "sync_2ff.sv", "alias_cnt.sv", "gray_sync.sv", "ftl_front.sv",
       "sns_decode.sv"]
HARNESS = ROOT / "tests" / "ftlread"

F_REF = 400e6
T_REF = 1 / F_REF
F25 = F_REF / 16
REF_T0 = 5.5e-9           # first reference ramp start (as blk_ref_div16)
REF_EDGE = 20e-12         # reference ramps, 0-100 %
T_PRE = 300e-9            # en low while the VCO's bias filter charges (cold-start plan: bias 0.3 us)
VCO_SCAN_V = (0.15, 0.18, 0.21, 0.24)   # cover 375 and 425 MHz at every corner (blk_cp_vco)
VCO_SCAN_STOP = 60e-9
VCO_START_EN = 2e-9
VCO_START_STOP = 75e-9   # the slower VCO's clock starts 27 ns after en at tt; its 4th divider edge at 48 ns
DIV_STOP = 130e-9
HOLD_AFTER = 1e-9         # the preset switch opens this long after the first aligned ref25 edge (its PFD event is
                          # over in 0.13 ns; the VCO runs about 4000 ppm slow while held: docs/failures/144)
TRIM_MEASURE = 60e-9      # the trim run measures the free multiplier's clock over this long,
TRIM_SETTLE = 15e-9       # from this long after the filter's release
LOCK_PRESET = 24          # cp_lock's count held at 24 of 32 until COUNT_REL after the aligned edge: the
                          # lock port then rises after 8 more narrow PFD events of the released loop
COUNT_REL = 20e-9         # half a ref25 period: between two PFD events
REF_FROM = 2e-9           # the PFD's reference input turns from the divider to ref25 this long before the
                          # aligned edge: after the divider's short cycles (5.3 ns apart at 375 MHz, 4.7 at
                          # 425), inside ref25's low half
LOCK_CYCLES = 32          # cp_lock's count
LOCK_ALLOW = 800e-9       # the lock port may rise this much later than 32 cycles after alignment:
                          # mult375 at tt rose 0.60 us later (build/ftlread/tt_mult), 150 ns was too short
PAIR_SPAN = 960e-9        # lock to the end of window 2: sync, align, 320 + 240 + 320 ns, margin
MULT_STEP = 50e-12        # as blk_cp_mult
# the decode's assist step, T_up x ASSIST / 256 clk_ref cycles (seq; ASSIST's reset value 31), with the
# centring's T_up at each corner from blk_centring (docs/blocks.md, gm_pump and the centring)
T_UP = {"tt": 384, "ss_hot": 480, "ss_cold": 624, "ff_hot": 192, "ff_cold": 256}
ASSIST_K = 31
READ_TOL_MHZ = 8.0        # a read within 8 MHz is right (the logic bench's decoder vectors)
TAP_EDGE = 25e-12 / 0.8   # ring (latch tap) edges, 0-100 % (25 ps 10-90 %)
LAT400_EDGE = 20e-12      # lat400 ramp, 0-100 %
LAT400_AFTER = 25e-12     # lat400's rise after the ring's locked crossing (flaxlock architecture, W8)
SPAN_BEFORE = 20e-9       # decisions simulated before a window's first snapshot (latency < 11 ns)
SPAN_AFTER = 5e-9
SLOT = 200e-12            # decision slot (300 ps gave the same decisions at 1.5 times the points)
SLOT_RISE = 40e-12        # clock's vdd/2 rise inside the slot
SLOT_HIGH = 100e-12       # clock high (the latch resolves in 43-75 ps at 1 mV: blk_sa_latch)
WIN_BEFORE = 30e-12       # ring as it is from this long before the clock's vdd/2 rise
WIN_AFTER = 50e-12        # to this long after (sampling point 11-16 ps, aperture <= 5 ps)
Q_READ = 190e-12          # q read this far into the slot
LATCH_STEP = 1e-12        # as the loop bench's latch run (docs/failures/080)
LATCH_OPTIONS = "method=gear rshunt=1e12 chgtol=1e-19 trtol=1"   # chgtol: docs/failures/140; gear: 146
LATCH_JOBS = 2
NEAR_W = 8e-12            # a decision runs on transistors when its sampling point lies within this of a
                          # ring crossing (the sampling sweep's rising/falling spread, the mismatch's
                          # offset over the ring's 22 mV/ps and the aperture: see sampling_stage)
FAR_EVERY = 20            # and one in this many of the others (a fixed, seeded sample): the rule's check
FAR_SEED = 4242           # numpy default_rng(FAR_SEED + case index x 10 + clock index) picks the sample
SWEEP = (-20e-12, 0.5e-12, 121)   # sampling sweep: input crossing -20 to +40 ps from the clock's vdd/2 rise
SEEDS = (1, 2)            # mismatch seeds; seed 0 is the latch without mismatch
# sa_latch's decision devices and fins, in the order of its sal_dvt_* parameters
DVT_PARAMS = [("in1", 20), ("in2", 20), ("xn1", 4), ("xn2", 4), ("xp1", 4), ("xp2", 4),
              ("pr1", 2), ("pr2", 2), ("pi1", 2), ("pi2", 2)]
SIGMA_1FIN = 0.020

# name, frequency in window 1 (MHz), assist step (MHz): the channels +-60 MHz, folds near the
# channels' aliases (an alias within 2.5-5 MHz of 0 or fs/2 in window 1), the four pairs of the
# flaxlock architecture (Frequency plan) and design review C3, and the channels themselves (locked:
# q400's margin). Steps: 20 MHz nominal; 10 and 40 MHz, the ends of the spread the decoder takes
# (sns_decode's DELTA window 9.4-40.6 MHz), on the channel and fold cases.
CASES = [
    ("ch12_m60", 4740.0, 10.0), ("ch12_p60", 4860.0, 40.0),
    ("ch13_m60", 5140.0, 10.0), ("ch13_p60", 5260.0, 40.0),
    ("ch14_m60", 5540.0, 10.0), ("ch14_p60", 5660.0, 40.0),
    ("fold_4880", 4880.0, 20.0), ("fold_4890", 4890.0, 40.0), ("fold_5095", 5095.0, 10.0),
    ("fold_5245", 5245.0, 20.0), ("fold_5520", 5520.0, 40.0), ("fold_5630", 5630.0, 10.0),
    ("pair_5575", 5575.0, 20.0), ("pair_6425", 6425.0, 20.0),
    ("pair_2650", 2650.0, 20.0), ("pair_4150", 4150.0, 20.0),
    ("pair_6175", 6175.0, 20.0), ("pair_6575", 6575.0, 20.0),
    ("pair_2987", 2987.5, 20.0), ("pair_3387", 3387.5, 20.0),
    ("lock_4800", 4800.0, 20.0), ("lock_5200", 5200.0, 20.0), ("lock_5600", 5600.0, 20.0),
]
CLOCKS = (375, 400, 425)
# the stages as the CPU figures name them (cpu_KEY_s): 1 vco, 2 div, 3 trim and mult, 4 timing,
# 5 latch, 6 harness
STAGES = ("vco", "div", "trim", "mult", "timing", "latch", "harness")


class Run:
    """ngspice runs of this bench: decks in the run folder, their points and simulated time."""

    def __init__(self, setup):
        self.setup = setup
        self.stats = []
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = usage.ru_utime + usage.ru_stime
        self.stage = "vco"        # the stage that the CPU of the next ended children is booked to
        self.stage_cpu = {}

    def book(self, name):
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = now.ru_utime + now.ru_stime
        print(f"# cpu {name}: {cpu - self.cpu:.1f} s")
        self.stage_cpu[self.stage] = self.stage_cpu.get(self.stage, 0.0) + cpu - self.cpu
        self.cpu = cpu

    def deck(self, name, body, options, save, tran, data_vectors):
        deck = self.setup.dir / f"{name}.sp"
        control = "\n".join([
            ".control",
            "save " + " ".join(save),
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            tran,
            f"wrdata {name}.dat " + " ".join(data_vectors),
            "rusage totiter traniter tranpoints trancuriters",
            ".endc",
        ])
        deck.write_text(f"* ftlread {name} at {self.setup.corner}\n{self.setup.header}{body}\n"
                        f".options {options}\n{control}\n.end\n")
        return deck

    def start(self, deck):
        log = open(deck.with_suffix(".log"), "w")
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.setup.dir, env=self.setup.env,
                                stdout=log, stderr=subprocess.STDOUT, text=True), log

    def finish(self, deck, proc, log, sim_s):
        proc.wait()
        self.book(deck.stem)
        log.close()
        text = deck.with_suffix(".log").read_text(errors="replace")
        bad = [line for line in text.split("\n")
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                            r"is not a valid|Unable to open|Too (few|many) parameters|non-increasing", line)]
        data = deck.with_suffix(".dat")
        if proc.returncode != 0 or bad:
            raise pll.BenchError(f"ngspice failed in {deck}: {(bad or ['exit code %d' % proc.returncode])[0].strip()}")
        if not data.exists():
            raise pll.BenchError(f"ngspice wrote no data for {deck}")
        names = data.read_text().split("\n", 1)[0].split()
        table = np.loadtxt(data, skiprows=1)
        if table.ndim != 2 or table.shape[0] < 10:
            raise pll.BenchError(f"{data} holds too few points")
        points = re.search(r"(?i)Transient timepoints\s*=\s*(\d+)", text)
        if not points:
            raise pll.BenchError(f"no time point count in {deck.with_suffix('.log')}")
        self.stats.append({"points": int(points[1]), "sim_ns": sim_s * 1e9})
        return {key: table[:, index] for index, key in enumerate(names)}

    def mark(self, name):
        """CPU of the children ended since the last mark or run (Verilator, the harness, a sweep)."""
        self.book(name)

    def run(self, deck, sim_s):
        proc, log = self.start(deck)
        return self.finish(deck, proc, log, sim_s)


MULT_OPTIONS = "method=trap klu chgtol=1e-19 trtol=1"   # as blk_cp_mult (docs/failures/057, 100)
VCO_OPTIONS = "method=gear reltol=1e-3 abstol=1e-9 chgtol=1e-16 trtol=1"   # as blk_cp_vco


def cp_mult_top():
    """cp_mult's top level, as blocks/cp_mult.sp writes it (its leaves come from the netlist)."""
    text = (ROOT / "blocks" / "cp_mult.sp").read_text()
    found = re.search(r"^\.subckt cp_mult .*?^\.ends cp_mult\s*$", text, re.M | re.S)
    if not found:
        raise pll.BenchError("blocks/cp_mult.sp holds no cp_mult subcircuit")
    return found[0] + "\n"


def rising(t, v, level):
    return pll.crossings(t, v, level, rising=True)


def falling(t, v, level):
    return pll.crossings(t, v, level, rising=False)


# ------------------------------------------------------------------------------------ stage 1
def vco_stage(run, setup):
    cells = "".join(f"x{i} en c{i} vdd vcell vc={v}\n" for i, v in enumerate(VCO_SCAN_V))
    body = setup.netlist + f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
.subckt vcell en clk vdd vc=0.2
vib vibs 0 {{vdd}}
iib vibs ib 10u
Nib1 ib ib nib 0 nmos_rvt nfin=8   $ copy of cp_pump's ib diode, as blk_cp_vco
Nib2 nib ib 0 0 nmos_rvt nfin=8
Cib ib 0 0.5p
vv vctrl 0 {{vc}}
xv en vctrl ib clk vdd 0 cp_vco
cl clk 0 10f
.ends
{cells}.ic {' '.join(f'v(x{i}.xv.r1)=0' for i in range(len(VCO_SCAN_V)))}
"""
    deck = run.deck("vco_scan", body, VCO_OPTIONS, [f"v(c{i})" for i in range(len(VCO_SCAN_V))],
                    f"tran 1p {VCO_SCAN_STOP:.6g} 0 50p", [f"v(c{i})" for i in range(len(VCO_SCAN_V))])
    d = run.run(deck, VCO_SCAN_STOP)
    f = np.array([pll.frequency(d["time"], d[f"v(c{i})"], setup.vdd / 2, 20e-9, VCO_SCAN_STOP)
                  for i in range(len(VCO_SCAN_V))])
    poly = np.polyfit(VCO_SCAN_V, f, 3)
    print("# vco scan: " + ", ".join(f"{v:.2f} V {x / 1e6:.2f} MHz" for v, x in zip(VCO_SCAN_V, f)))
    volts = {}
    for n in (15, 17):
        target = n * F25
        grid = np.linspace(VCO_SCAN_V[0], VCO_SCAN_V[-1], 2001)
        fg = np.polyval(poly, grid)
        if not (fg.min() < target < fg.max()) or np.any(np.diff(fg) <= 0):
            raise pll.BenchError(f"the VCO scan does not cover {target / 1e6:.0f} MHz monotonically")
        volts[n] = float(np.interp(target, fg, grid))
    # the lock voltages enabled from rest, with the divider: frequency and the divider's start
    body = setup.netlist + f"""Vdd vdd 0 {{vdd}}
Ven en 0 pwl(0 0 {VCO_START_EN:.6g} 0 {VCO_START_EN + 20e-12:.6g} {{vdd}})
.subckt vdcell en clk div vdd vc=0.2 r17=0
vib vibs 0 {{vdd}}
iib vibs ib 10u
Nib1 ib ib nib 0 nmos_rvt nfin=8
Nib2 nib ib 0 0 nmos_rvt nfin=8
Cib ib 0 0.5p
vv vctrl 0 {{vc}}
vr ratio 0 {{r17*vdd}}
xv en vctrl ib clk vdd 0 cp_vco
xd en clk ratio div vdd 0 cp_div
cl clk 0 10f
Cwd div 0 {{cw}}
.ends
x15 en k15 d15 vdd vdcell vc={volts[15]:.6f} r17=0
x17 en k17 d17 vdd vdcell vc={volts[17]:.6f} r17=1
"""
    deck = run.deck("vco_start", body, MULT_OPTIONS, ["v(k15)", "v(d15)", "v(k17)", "v(d17)"],
                    f"tran 1p {VCO_START_STOP:.6g} 0 50p", ["v(k15)", "v(d15)", "v(k17)", "v(d17)"])
    d = run.run(deck, VCO_START_STOP)
    out = {}
    t_en = VCO_START_EN + 10e-12
    for n, k, dv in ((15, "v(k15)", "v(d15)"), (17, "v(k17)", "v(d17)")):
        f_meas = pll.frequency(d["time"], d[k], setup.vdd / 2, VCO_START_STOP - 25e-9, VCO_START_STOP)
        div = rising(d["time"], d[dv], setup.vdd / 2)
        div = div[div > t_en]
        if len(div) < 4:
            raise pll.BenchError(f"cp_div /{n} gave {len(div)} edges within {VCO_START_STOP * 1e9:.0f} ns of en")
        slope = np.polyval(np.polyder(poly), volts[n])
        v_pre = volts[n] + (n * F25 - f_meas) / slope
        out[n] = {"v_pre": v_pre, "offset": div[3] - t_en, "f_start": f_meas}
        print(f"# vco start /{n}: {volts[n]:.5f} V gave {f_meas / 1e6:.3f} MHz, preset {v_pre:.5f} V; "
              f"divider's first full cycle {1e9 * (div[3] - t_en):.3f} ns after en")
    out["poly"] = poly
    return out


# ------------------------------------------------------------------------------------ stage 2
def div_stage(run, setup):
    body = setup.netlist + f"""Vdd vdd 0 exp(0 {{vdd}} 0 0.5n 1 1)
Vref ref 0 pulse(0 {{vdd}} {REF_T0:.6g} {REF_EDGE:.6g} {REF_EDGE:.6g} {T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})
x1 ref ref25 vdd 0 ref_div16
cl ref25 0 4f
"""
    deck = run.deck("ref_div16", body, "method=trap klu chgtol=1e-19", ["v(ref25)"],
                    f"tran 1p {DIV_STOP:.6g} 0 50p", ["v(ref25)"])
    d = run.run(deck, DIV_STOP)
    t, v, vdd = d["time"], d["v(ref25)"], setup.vdd
    r50, f50 = rising(t, v, vdd / 2), falling(t, v, vdd / 2)
    r50, f50 = r50[r50 > 50e-9], f50[f50 > 50e-9]
    if len(r50) < 2 or len(f50) < 1:
        raise pll.BenchError("ref_div16 gave no steady ref25")
    period = r50[1] - r50[0]
    if abs(period - 1 / F25) > 5e-12:
        raise pll.BenchError(f"ref25's period is {period * 1e9:.4f} ns")
    r10, r90 = rising(t, v, 0.1 * vdd), rising(t, v, 0.9 * vdd)
    f90, f10 = falling(t, v, 0.9 * vdd), falling(t, v, 0.1 * vdd)
    rise = float(np.median(r90[r90 > 50e-9][:2] - r10[r10 > 50e-9][:2])) / 0.8
    fall = float(np.median(f10[f10 > 50e-9][:2] - f90[f90 > 50e-9][:2])) / 0.8
    width = float(f50[f50 > r50[0]][0] - r50[0])
    first = float(r50[0] - np.floor((r50[0] - 10e-9) / (1 / F25)) * (1 / F25))   # earliest edge after 10 ns
    print(f"# ref_div16: ref25 rises at {1e9 * first:.4f} ns (+ k x 40 ns), "
          f"edges {rise * 1e12:.1f}/{fall * 1e12:.1f} ps (0-100 %), high {width * 1e9:.3f} ns")
    return {"first": first, "rise": rise, "fall": fall, "width": width}


# ------------------------------------------------------------------------------------ stage 3
def mult_body(setup, n, r25, v_pre, t_en, t_rel, count_rel=None, ref_from=None):
    """One cp_mult from a cold supply, its filter held at v_pre until t_rel; with count_rel, cp_lock's
    counter held at LOCK_PRESET until then (bench-only ideal switches on its TSPC nodes). The PFD's
    reference input is the multiplier's own divider output (an ideal buffer) until ref_from (all
    the run if None), then ref25 (ideal switches, while ref25 is low): both PFD inputs switch
    together, so the pump makes only lock's narrow pulses while the cleared divider's short cycles
    pass (docs/failures/143)."""
    td = r25["first"] - r25["rise"] / 2
    src = (f"pulse(0 {{vdd}} {td:.12g} {r25['rise']:.6g} {r25['fall']:.6g} "
           f"{r25['width'] - (r25['rise'] + r25['fall']) / 2:.12g} {1 / F25:.12g})")
    if ref_from is None:
        ref = "Eref ref25 0 x1.div 0 1   $ the PFD sees its own divider on both inputs\n"
    else:
        # two ideal switches: a behavioural crossfade had not finished 560 ns after 40 CPU minutes, against 14 with
        # the switches (build/ftl2/scr/diag, b.sp and c.sp)
        ref = (f"Vrs refs 0 {src}\n"
               "Erd refd 0 x1.div 0 1\n"
               f"Vrw refw 0 pwl(0 0 {ref_from:.12g} 0 {ref_from + 200e-12:.12g} 1)\n"
               f"Vrv refv 0 pwl(0 1 {ref_from:.12g} 1 {ref_from + 200e-12:.12g} 0)\n"
               "Srs ref25 refs refw 0 swref   $ ref25 from ref_from on\n"
               "Srd ref25 refd refv 0 swref   $ the divider before\n"
               ".model swref sw vt=0.5 vh=0.1 ron=1 roff=1e12\n")
    body = setup.netlist + cp_mult_top() + f"""Vdd vdd 0 exp(0 {{vdd}} 0 0.5n 1 1)   $ supply from 0 V (docs/failures/058)
Vib vibs 0 {{vdd}}
Iib vibs ib 10u
Ven en 0 pwl(0 0 {t_en - 10e-12:.12g} 0 {t_en + 10e-12:.12g} {{vdd}})
{ref}Vr r17 0 exp(0 {{{1 if n == 17 else 0}*vdd}} 0 0.5n 1 1)
x1 en ref25 r17 ib clk lock vdd 0 cp_mult
Cl clk 0 10f
* preset (design review R10): the loop filter, vctrl and C1's node, held at the lock voltage until t_rel
Vpre vpre 0 {v_pre:.6f}
Vhold hold 0 pwl(0 1 {t_rel:.12g} 1 {t_rel + 100e-12:.12g} 0)
Spre1 x1.vctrl vpre hold 0 swpre
Spre2 x1.xlf.nz vpre hold 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e15
"""
    if count_rel is not None:
        body += (f"* preset: cp_lock's ripple counter held at {LOCK_PRESET} (of {LOCK_CYCLES}) until {count_rel * 1e9:.3f} ns, "
                 "between two PFD events; each TSPC stage's q, a and b as that count leaves them\n"
                 f"Vchold chold 0 pwl(0 1 {count_rel:.12g} 1 {count_rel + 100e-12:.12g} 0)\n"
                 ".model swcnt sw vt=0.5 vh=0.1 ron=10 roff=1e15\n")
        for i, (q, a, b) in enumerate(count_states(LOCK_PRESET)):
            for tag, node, level in (("q", f"x1.xlock.q{i}", q), ("a", f"x1.xlock.x{i}.a", a), ("b", f"x1.xlock.x{i}.b", b)):
                body += f"Scnt{i}{tag} {node} {'vdd' if level else '0'} chold 0 swcnt\n"
    return body


def count_states(count):
    """(q, a, b) of cp_lock's five cpl_tff stages holding count, between PFD events (k0 high): stage
    i's clock is k0 (i = 0) or stage i-1's qb; with its clock high a is low and b = not q (b
    discharged when q rose), with it low a = not q and b precharged."""
    states = []
    for i in range(5):
        q = (count >> i) & 1
        clk = 1 if i == 0 else 1 - ((count >> (i - 1)) & 1)
        states.append((q, 0, 1 - q) if clk else (q, 1 - q, 1))
    return states


def align_plan(vco, r25, n):
    """en's time so that the divider's first full-length cycle meets a ref25 rise after T_PRE."""
    offset = vco[n]["offset"]
    k = int(np.ceil((T_PRE + offset - r25["first"]) * F25))
    t_align = r25["first"] + k / F25
    return t_align, t_align - offset


def trim_stage(run, setup, vco, r25):
    """The multipliers themselves, en as stage 1's divider start would align it, the PFD fed its own
    divider on both inputs all the run (so the pump makes only lock's narrow pulses), the filter held
    at stage 1's preset until 1.5 times stage 1's divider start after en (past the divider's first
    full-length cycle) and then free: that cycle's time after en, and the clock's frequency over
    TRIM_MEASURE after TRIM_SETTLE past the release (free, the loop filter rides the VCO's ripple as
    in lock: docs/failures/144). The main run's preset is corrected once by cp_vco's local slope
    (stage 1's cubic), en's lead by the clock periods it spans at the corrected rate."""
    decks = {}
    for n in (15, 17):
        t_align, t_en = align_plan(vco, r25, n)
        t_hold = t_en + 1.5 * vco[n]["offset"] + 5e-9
        stop = t_hold + TRIM_SETTLE + TRIM_MEASURE + 2e-9
        body = mult_body(setup, n, r25, vco[n]["v_pre"], t_en, t_hold)
        save = ["v(clk)", "v(x1.div)", "v(x1.vctrl)"]
        deck = run.deck(f"trim{n * 25}", body, MULT_OPTIONS, save, f"tran 1p {stop:.12g} 0 {MULT_STEP:.6g}", save)
        decks[n] = (deck, t_en, t_hold, stop, run.start(deck))
    out = {}
    for n, (deck, t_en, t_hold, stop, (proc, log)) in decks.items():
        d = run.finish(deck, proc, log, stop)
        t, vdd = d["time"], setup.vdd
        clk = rising(t, d["v(clk)"], vdd / 2)
        clk = clk[clk > t_en]
        div = rising(t, d["v(x1.div)"], vdd / 2)
        div = div[div > t_en]
        if len(clk) < 20 or len(div) < 3:
            raise pll.BenchError(f"trim/{n}: {len(clk)} clk and {len(div)} divider edges after en")
        per = np.median(np.diff(clk[-20:]))
        full = [i for i in range(len(div) - 1) if div[i + 1] - div[i] > (n - 1) * per]
        if not full or div[full[0]] > t_hold - 1e-9:
            raise pll.BenchError(f"trim/{n}: the divider's first full-length cycle did not start while the filter "
                                 f"was held (to {1e9 * (t_hold - t_en):.1f} ns after en)")
        t_div = div[full[0]]
        held = clk[(clk > t_div) & (clk < t_hold)]
        f_held = (len(held) - 1) / (held[-1] - held[0])
        free = clk[clk > t_hold + TRIM_SETTLE]
        f_meas = (len(free) - 1) / (free[-1] - free[0])
        v_free = float(np.mean(d["v(x1.vctrl)"][t > t_hold + TRIM_SETTLE]))
        slope = np.polyval(np.polyder(vco["poly"]), vco[n]["v_pre"])
        v_pre = vco[n]["v_pre"] + (n * F25 - f_meas) / slope
        offset = (clk[0] - t_en) + (t_div - clk[0]) * f_held / (n * F25 + f_held - f_meas)
        out[n] = {"v_pre": v_pre, "offset": offset}
        print(f"# trim /{n}: at {vco[n]['v_pre']:.5f} V the multiplier ran at {f_held / 1e6:.4f} MHz with its filter "
              f"held, {f_meas / 1e6:.4f} MHz free (vctrl's mean {v_free:.5f} V); divider's first full cycle "
              f"{1e9 * (t_div - t_en):.3f} ns after en; preset {v_pre:.5f} V, en {1e9 * offset:.3f} ns before the aligned edge")
    return out


def mult_decks(run, setup, vco, r25, trim):
    plans = {}
    for n in (15, 17):
        t_align, _ = align_plan(vco, r25, n)
        t_en = t_align - trim[n]["offset"]
        t_rel = t_align + HOLD_AFTER
        count_rel = t_align + COUNT_REL
        stop = t_align + (LOCK_CYCLES + 1) / F25 + LOCK_ALLOW + PAIR_SPAN
        body = mult_body(setup, n, r25, trim[n]["v_pre"], t_en, t_rel, count_rel, ref_from=t_align - REF_FROM)
        deck = setup.dir / f"mult{n * 25}.sp"
        deck.write_text(f"* ftlread mult{n * 25} at {setup.corner}: run through ngspice's pipe by the bench "
                        f"(stop at lock, then at window 2's end)\n{setup.header}{body}\n.options {MULT_OPTIONS}\n.end\n")
        plans[n] = {"deck": deck, "t_en": t_en, "t_align": t_align, "t_rel": t_rel, "count_rel": count_rel,
                    "stop": stop, "v_pre": trim[n]["v_pre"]}
        print(f"# mult/{n}: en at {t_en * 1e9:.3f} ns, aligned ref25 edge {t_align * 1e9:.3f} ns, "
              f"preset {trim[n]['v_pre']:.5f} V released at {t_rel * 1e9:.3f} ns, cp_lock's count {LOCK_PRESET} "
              f"released at {count_rel * 1e9:.3f} ns; runs until both lock ports rise (at most {stop * 1e9:.1f} ns), "
              "then to window 2's end")
    return plans


class Piped:
    """One ngspice in pipe mode (-p): commands in, the transcript to the deck's log."""

    def __init__(self, setup, deck):
        self.deck = deck
        self.log = open(deck.with_suffix(".log"), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", deck.name], cwd=setup.dir, env=setup.env, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0

    def cmd(self, *lines):
        self.marks += 1
        mark = f"@@ftlread{self.marks}"
        for line in lines:
            self.proc.stdin.write(line + "\n")
        self.proc.stdin.write(f"echo {mark}\n")
        self.proc.stdin.flush()
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == mark:
                self.log.flush()
                return "".join(out)
            out.append(line)
        self.log.flush()
        raise pll.BenchError(f"ngspice ended during '{lines[-1]}' on {self.deck}")

    def now(self):
        found = re.search(r"^tnow\s*=\s*(\S+)", self.cmd("let tnow = time[length(time)-1]", "print tnow"), re.M)
        if not found:
            raise pll.BenchError(f"ngspice gave no time on {self.deck}")
        return float(found[1])

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.proc.stdout:
            self.log.write(line)
        self.proc.wait()
        self.log.close()


def mult_stage(run, setup, plans, tb, assist, resume=None):
    """Both multipliers side by side, each until its lock port rises (or its longest run), then both
    on to window 2's end for those lock times (the harness on ideal clocks: the windows' timing
    follows clk_ref and the lock ports alone) plus SPAN_AFTER and 10 ns."""
    import threading
    data = {}
    if resume is None:
        pipes = {n: Piped(setup, plans[n]["deck"]) for n in (15, 17)}
        vectors = "v(clk) v(lock) v(x1.vctrl) v(x1.xlock.rst)"   # rst: cp_lock's clear (a wide PFD pulse, or en low)
        first = {}

        def to_lock(n):
            try:
                pipes[n].cmd(f"save {vectors}", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                             f"stop when v(lock) > {setup.vdd / 2:.4f}",
                             f"tran 1p {plans[n]['stop']:.12g} 0 {MULT_STEP:.6g}")
                first[n] = pipes[n].now()
            except (pll.BenchError, OSError, ValueError) as error:
                first[n] = pll.BenchError(str(error))

        threads = [threading.Thread(target=to_lock, args=(n,)) for n in (15, 17)]
        for th in threads:
            th.start()
        for th in threads:
            th.join()
        t_end = None
        if all(isinstance(first[n], float) and first[n] < plans[n]["stop"] - 1e-12 for n in (15, 17)):
            t_end = pair_end(tb, first[15], first[17], assist) + SPAN_AFTER + 10e-9
            print(f"# mult: lock ports up near {first[15] * 1e9:.2f} and {first[17] * 1e9:.2f} ns; window 2 ends at "
                  f"{(t_end - SPAN_AFTER - 10e-9) * 1e9:.2f} ns: both run to {t_end * 1e9:.2f} ns")

        def to_end(n):
            try:
                if t_end is not None and t_end > first[n]:
                    pipes[n].cmd("delete all", f"stop when time > {t_end:.12g}", "resume")
                pipes[n].cmd(f"wrdata mult{n * 25}.dat {vectors}", "rusage totiter traniter tranpoints trancuriters")
            except pll.BenchError:
                pass

        threads = [threading.Thread(target=to_end, args=(n,)) for n in (15, 17) if not isinstance(first[n], Exception)]
        for th in threads:
            th.start()
        for th in threads:
            th.join()
        for n in (15, 17):
            pipes[n].close()
            run.book(f"mult{n * 25}")
            text = plans[n]["deck"].with_suffix(".log").read_text(errors="replace")
            bad = [line for line in text.split("\n")
                   if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                                r"is not a valid|Unable to open|Too (few|many) parameters|non-increasing", line)]
            if isinstance(first[n], Exception) or bad:
                raise pll.BenchError(f"ngspice failed in {plans[n]['deck']}: {(bad or [str(first[n])])[0].strip()}")
            path = setup.dir / f"mult{n * 25}.dat"
            if not path.exists():
                raise pll.BenchError(f"ngspice wrote no data for {plans[n]['deck']}")
            points = re.findall(r"(?i)Transient timepoints\s*=\s*(\d+)", text)
            if not points:
                raise pll.BenchError(f"no time point count in {plans[n]['deck'].with_suffix('.log')}")
            names = path.read_text().split("\n", 1)[0].split()
            table = np.loadtxt(path, skiprows=1)
            data[n] = {key: table[:, index] for index, key in enumerate(names)}
            run.stats.append({"points": int(points[-1]), "sim_ns": float(table[-1, 0]) * 1e9})
    else:
        for n in (15, 17):
            path = Path(resume) / f"mult{n * 25}.dat"
            names = path.read_text().split("\n", 1)[0].split()
            table = np.loadtxt(path, skiprows=1)
            data[n] = {key: table[:, index] for index, key in enumerate(names)}
            print(f"# mult/{n}: taken from {path} (development run by hand)")
    out = {}
    for n in (15, 17):
        d = data[n]
        t, vdd = d["time"], setup.vdd
        lock_up = rising(t, d["v(lock)"], vdd / 2)
        lock_dn = falling(t, d["v(lock)"], vdd / 2)
        lock_up = lock_up[lock_up > plans[n]["t_en"]]
        if len(lock_up) == 0:
            raise pll.BenchError(f"mult/{n}: lock did not rise within {1e6 * (t[-1] - plans[n]['t_en']):.2f} us of en "
                                 f"(vctrl {d['v(x1.vctrl)'][-1]:.4f} V at the end)")
        t_lock = float(lock_up[0])
        if np.any(lock_dn > t_lock):
            raise pll.BenchError(f"mult/{n}: lock fell at {lock_dn[lock_dn > t_lock][0] * 1e9:.1f} ns after rising at {t_lock * 1e9:.1f} ns")
        edges = rising(t, d["v(clk)"], vdd / 2)
        e10, e90 = rising(t, d["v(clk)"], 0.1 * vdd), rising(t, d["v(clk)"], 0.9 * vdd)
        late = e10 > t_lock
        m = min(np.sum(late), np.sum(e90 > t_lock))
        rise = float(np.median(e90[e90 > t_lock][:m] - e10[late][:m])) / 0.8
        ref = plans[n].get("count_rel", plans[n]["t_align"])
        events = (t_lock - plans[n]["t_align"]) * F25
        if "v(x1.xlock.rst)" in d:
            clears = rising(t, d["v(x1.xlock.rst)"], vdd / 2)
            clears = clears[clears > ref]
            print(f"# mult/{n}: cp_lock's count cleared {len(clears)} times after its release (wide PFD pulses)"
                  + (f", the last at {clears[-1] * 1e9:.2f} ns" if len(clears) else ""))
        out[n] = {"t_lock": t_lock, "edges": edges[edges > plans[n]["t_en"]], "rise": rise,
                  "end": float(t[-1]), "t_en": plans[n]["t_en"]}
        print(f"# mult/{n}: lock rose at {t_lock * 1e9:.2f} ns ({1e6 * (t_lock - plans[n]['t_en']):.3f} us after en, "
              f"{events:.2f} reference cycles after the aligned edge"
              + (f", {1e9 * (t_lock - ref):.1f} ns after the count's release); " if "count_rel" in plans[n] else "); ")
              + f"clk edges 10-90 % {rise * 0.8e12:.1f} ps; run to {t[-1] * 1e9:.1f} ns")
    return out


def pair_end(tb, t_lock15, t_lock17, assist):
    """clk_ref's edge that ends window 2 when the lock ports rise at these times."""
    top = max(t_lock15, t_lock17) + PAIR_SPAN + 1e-6
    refs = ref_edges(top)
    fake = {n: {"t_lock": t, "edges": np.arange(int(top * n * F25)) / (n * F25) + 0.1e-9}
            for n, t in ((15, t_lock15), (17, t_lock17))}
    phases, _ = harness(tb, tb.parent.parent / "pair_end.txt", refs, fake, assist)
    if 7 not in phases:
        raise pll.BenchError(f"the harness on ideal clocks did not reach window 2's end: phases {sorted(phases)}")
    return phases[7]


# ------------------------------------------------------------------------------------ harness
def build_harness(setup):
    obj = setup.dir / "vl"
    cmd = (["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
            "--top-module", "ftlread_top", "-Mdir", str(obj), "-CFLAGS", "-O1 -std=c++17", "-o", "tb_ftlread",
            str(HARNESS / "ftlread_top.sv")] + [str(ROOT / "rtl" / name) for name in RTL]
           + [str(HARNESS / "tb_ftlread.cpp")])
    done = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (setup.dir / "verilator.log").write_text(done.stdout)
    tb = obj / "tb_ftlread"
    if done.returncode != 0 or not tb.exists():
        raise pll.BenchError(f"the Verilator build of the harness failed; see {setup.dir / 'verilator.log'}")
    return tb


def ref_edges(stop):
    """clk_ref (and lat400) rising vdd/2 times from the first after REF_T0 to stop."""
    n = int((stop - REF_T0) / T_REF)
    return REF_T0 + REF_EDGE / 2 + np.arange(n) * T_REF


def harness(tb, path, refs, mults, assist, q=None):
    """Write one case's input and run the harness; return (phases {P: t}, result tuple)."""
    q = q or {}
    lines = [f"ref {refs[0]:.12e} {T_REF:.12e} {len(refs)}", f"assist {assist}",
             f"lock375 {mults[15]['t_lock']:.12e}", f"lock425 {mults[17]['t_lock']:.12e}"]
    for key, n in (("clk375", 15), ("clk425", 17)):
        edges = mults[n]["edges"]
        bits = q.get(key, np.zeros(len(edges), dtype=int))
        lines.append(f"{key} {len(edges)}")
        lines += [f"{t:.12e} {int(b)}" for t, b in zip(edges, bits)]
    q400 = q.get("q400", [])
    lines.append(f"q400 {len(q400)}")
    lines += [f"{t:.12e} {int(b)}" for t, b in q400]
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run([str(tb), str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise pll.BenchError(f"the harness failed on {path}: {done.stdout.strip()[-300:]}")
    phases = {}
    for m in re.finditer(r"^phase (\d+) (\S+)$", done.stdout, re.M):
        phases.setdefault(int(m[1]), float(m[2]))
    res = re.search(r"^result (.*)$", done.stdout, re.M)
    if not res:
        raise pll.BenchError(f"the harness gave no result on {path}")
    return phases, [int(x) for x in res[1].split()]


# ------------------------------------------------------------------------------------ ring
class Ring:
    """The ideal ring (latch tap) of one case: phase in cycles, f1 to f1 + step over the assist."""

    def __init__(self, f1, step, ts0, ts1, phase0):
        self.f1, self.df, self.ts0, self.ts1, self.p0 = f1, step, ts0, ts1, phase0

    def phase(self, t):
        t = np.asarray(t, dtype=float)
        tr = self.ts1 - self.ts0
        a = np.clip(t - self.ts0, 0, tr)
        b = np.clip(t - self.ts1, 0, None)
        return self.p0 + self.f1 * t + self.df * a * a / (2 * tr) + self.df * b

    def freq(self, t):
        return self.f1 + self.df * np.clip((t - self.ts0) / (self.ts1 - self.ts0), 0, 1)

    def crossings(self, ta, tb):
        """Rising (+1) and falling (-1) crossings in [ta, tb]: phase through k/2."""
        out = []
        pa, pb = self.phase(ta), self.phase(tb)
        for k in range(int(np.floor(2 * pa)) + 1, int(np.floor(2 * pb)) + 1):
            t = ta + (k / 2 - pa) / self.freq(ta)
            for _ in range(3):
                t -= (self.phase(t) - k / 2) / self.freq(t)
            out.append((float(t), 1 if k % 2 == 0 else -1))
        return out

    def value(self, t):
        """Trapezoid in [-1, 1]: +1 in the first half cycle, linear edges of TAP_EDGE."""
        best = None
        for tc, sign in self.crossings(t - TAP_EDGE, t + TAP_EDGE):
            if best is None or abs(tc - t) < abs(best[0] - t):
                best = (tc, sign)
        if best is not None and abs(best[0] - t) < TAP_EDGE / 2:
            return best[1] * 2 * (t - best[0]) / TAP_EDGE
        frac = self.phase(t) % 1.0
        return 1.0 if frac < 0.5 else -1.0


def ring_for(case, index, timing):
    name, f_mhz, step_mhz = case
    f1 = f_mhz * 1e6
    if name.startswith("lock_"):
        # rising crossing LAT400_AFTER before lat400's vdd/2 rise at the reference edges
        phase0 = -f1 * (REF_T0 + REF_EDGE / 2 - LAT400_AFTER)
    else:
        phase0 = (0.1234 + 0.37 * index) % 1.0
    return Ring(f1, step_mhz * 1e6, timing["step0"], timing["step1"], phase0)


# ------------------------------------------------------------------------------------ stage 5
def slot_geometry(rises):
    """Slot length, the clocks' vdd/2 rise in it, their 50 %-to-50 % high time and q's reading
    point, for the slowest clock edge (0-100 %) of the run: at least SLOT, SLOT_RISE, SLOT_HIGH;
    longer for slow edges, keeping 60 ps at vdd and 60 ps of precharge after the fall."""
    tr = max(rises.values())
    rise_at = max(SLOT_RISE, WIN_BEFORE, tr / 2) + 5e-12
    high = max(SLOT_HIGH, tr + 60e-12)
    slot = max(SLOT, rise_at + high + tr / 2 + 60e-12 + max(0.0, tr / 2 - rise_at + WIN_BEFORE))
    return slot, rise_at, high, slot - 10e-12


def slot_pwl(ring, edges, n_slots, vdd, geometry=(SLOT, SLOT_RISE, SLOT_HIGH, Q_READ)):
    """Points of inp for one latch: slot j holds the ring around edges[j] (real time)."""
    pts = []
    last = None
    for j in range(n_slots):
        base = j * geometry[0] + geometry[1]        # clock's vdd/2 rise in the slot
        if j >= len(edges):
            continue
        te = edges[j]
        ta, tb = te - WIN_BEFORE, te + WIN_AFTER
        va = ring.value(ta)
        seg = [(base - WIN_BEFORE, va)]
        for tc, sign in ring.crossings(ta - TAP_EDGE, tb + TAP_EDGE):
            for tt, vv in ((tc - TAP_EDGE / 2, -sign), (tc + TAP_EDGE / 2, sign)):
                if ta < tt < tb:
                    seg.append((base + tt - te, vv))
        seg.append((base + WIN_AFTER, ring.value(tb)))
        if last is not None and abs(last[1] - seg[0][1]) > 1e-9:
            mid = (last[0] + seg[0][0]) / 2       # one ring-like edge in the idle time
            pts += [(mid - TAP_EDGE / 2, last[1]), (mid + TAP_EDGE / 2, seg[0][1])]
        elif last is None:
            pts.append((0.0, seg[0][1]))
        pts += seg
        last = seg[-1]
    clean = []
    for t, v in pts:
        if clean and t <= clean[-1][0] + 1e-15:
            t = clean[-1][0] + 1e-15
        clean.append((t, vdd / 2 * (1 + v)))
    return clean


def pwl_line(name, node, pts, vdd, invert=False):
    vals = " ".join(f"{t:.12e} {(vdd - v) if invert else v:.6g}" for t, v in pts)
    return f"{name} {node} 0 pwl({vals})\n"


def dvt_values(seed, latch_index):
    if seed == 0:
        return [0.0] * len(DVT_PARAMS)
    rng = np.random.default_rng(seed * 1000 + latch_index)
    return [SIGMA_1FIN / np.sqrt(fins) * rng.standard_normal() for _, fins in DVT_PARAMS]


def latch_stage(run, setup, cases, seeds, rings, edges, rises, chosen):
    """The chosen latch decisions in slots; returns ({(case, clock, seed): q bits of chosen[(case,
    clock)]}, unresolved). Slot j of a latch holds its j-th chosen decision."""
    geometry = slot_geometry(rises)
    slot, rise_at, high, q_read = geometry
    vdd = setup.vdd
    groups = [cases[i::run.latch_jobs] for i in range(run.latch_jobs)]
    jobs = []
    for g, group in enumerate(groups):
        if not group:
            continue
        n_slots = max(max(len(chosen[(case[0], c)]) for c in CLOCKS) for case in group)
        stop = n_slots * slot + slot
        print(f"# latch slots, run {g}: {n_slots} of {slot * 1e12:.0f} ps, clocks' vdd/2 rise at {rise_at * 1e12:.1f} ps, "
              f"high {high * 1e12:.0f} ps, q read at {q_read * 1e12:.0f} ps")
        body = [setup.netlist, "Vdd vdd 0 {vdd}\n"]
        for c in CLOCKS:
            tr = rises[c]
            body.append(f"Vclk{c} clk{c} 0 pulse(0 {{vdd}} {rise_at - tr / 2:.6g} {tr:.6g} {tr:.6g} "
                        f"{high - tr:.6g} {slot:.6g})\n")
        save, names = [], []
        for case in group:
            ci = cases.index(case)
            for c in CLOCKS:
                pts = slot_pwl(rings[case[0]], edges[c][chosen[(case[0], c)]], n_slots, vdd, geometry)
                body.append(pwl_line(f"Vp{ci}_{c}", f"p{ci}_{c}", pts, vdd))
                body.append(pwl_line(f"Vn{ci}_{c}", f"n{ci}_{c}", pts, vdd, invert=True))
                for s in seeds:
                    li = ci * 10 + CLOCKS.index(c)
                    dv = dvt_values(s, li)
                    par = " ".join(f"sal_dvt_{p}={x:.6g}" for (p, _), x in zip(DVT_PARAMS, dv))
                    q = f"q{ci}_{c}_{s}"
                    body.append(f"x{ci}_{c}_{s} clk{c} p{ci}_{c} n{ci}_{c} {q} vdd 0 sa_latch {par}\n")
                    body.append(f"Cq{ci}_{c}_{s} {q} 0 1f\n")
                    save.append(f"v({q})")
                    names.append((case[0], c, s))
                    if s != 0:
                        print(f"# dvt {case[0]} {c} seed {s}: " + " ".join(f"{p} {x * 1e3:.2f} mV" for (p, _), x in zip(DVT_PARAMS, dv)))
        deck = run.deck(f"latches{g}", "".join(body), LATCH_OPTIONS, save,
                        f"tran {LATCH_STEP:.4g} {stop:.6g} 0 {LATCH_STEP:.4g}", save)
        jobs.append((deck, names, stop, run.start(deck)))
    out, unresolved = {}, 0
    for deck, names, stop, (proc, log) in jobs:
        d = run.finish(deck, proc, log, stop)
        t = d["time"]
        for name, c, s in names:
            v = d[f"v(q{[x[0] for x in cases].index(name)}_{c}_{s})"]
            reads = np.interp(np.arange(len(chosen[(name, c)])) * slot + q_read, t, v)
            unresolved += int(np.sum(np.abs(reads - vdd / 2) < 0.3 * vdd))
            out[(name, c, s)] = (reads > vdd / 2).astype(int)
    return out, unresolved


def sampling_stage(run, setup, rises):
    """Each latch clock's sampling point in the slots of stage 5 (one sa_latch without mismatch a clock,
    its clock the same ideal ramp): slot j holds one ring-like input edge (TAP_EDGE) crossing
    SWEEP's j-th delay after the clock's vdd/2 rise, rising edges over the sweep, then falling ones.
    Returns {clock: (point for a rising input, point for a falling input)} in s after the vdd/2 rise."""
    geometry = slot_geometry(rises)
    slot, rise_at, high, q_read = geometry
    first, step, count = SWEEP
    delays = first + step * np.arange(count)
    vdd = setup.vdd
    body = [setup.netlist, "Vdd vdd 0 {vdd}\n"]
    save = []
    pts = [(0.0, -1.0)]
    level = -1.0
    for j in range(2 * count):
        base = j * slot + rise_at
        before = -1.0 if j < count else 1.0
        cross = base + delays[j % count]
        if before != level:    # one edge in the idle time before the slot
            mid = base - slot / 2
            pts += [(mid - TAP_EDGE / 2, level), (mid + TAP_EDGE / 2, before)]
        pts += [(cross - TAP_EDGE / 2, before), (cross + TAP_EDGE / 2, -before)]
        level = -before
    pts = [(t, vdd / 2 * (1 + v)) for t, v in pts]
    stop = 2 * count * slot + slot
    for c in CLOCKS:
        tr = rises[c]
        body.append(f"Vclk{c} clk{c} 0 pulse(0 {{vdd}} {rise_at - tr / 2:.6g} {tr:.6g} {tr:.6g} "
                    f"{high - tr:.6g} {slot:.6g})\n")
        body.append(f"xs{c} clk{c} sp sn qs{c} vdd 0 sa_latch\nCqs{c} qs{c} 0 1f\n")
        save.append(f"v(qs{c})")
    body.append(pwl_line("Vsp", "sp", pts, vdd))
    body.append(pwl_line("Vsn", "sn", pts, vdd, invert=True))
    deck = run.deck("sampling", "".join(body), LATCH_OPTIONS, save,
                    f"tran {LATCH_STEP:.4g} {stop:.6g} 0 {LATCH_STEP:.4g}", save)
    d = run.run(deck, stop)
    out = {}
    for c in CLOCKS:
        q = np.interp(np.arange(2 * count) * slot + q_read, d["time"], d[f"v(qs{c})"]) > vdd / 2
        points = []
        for part, early in ((q[:count], True), (q[count:], False)):
            # a rising input crossing before the sampling point reads 1, after it 0; a falling one the reverse
            turns = np.nonzero(part[:-1] != part[1:])[0]
            if len(turns) != 1 or part[0] != early:
                raise pll.BenchError(f"the sampling sweep of clk{c} ({'rising' if early else 'falling'} input) "
                                     f"has no single turn over {delays[0] * 1e12:.0f}-{delays[-1] * 1e12:.0f} ps: "
                                     + "".join(str(int(b)) for b in part))
            points.append(float(delays[turns[0]] + delays[turns[0] + 1]) / 2)
        out[c] = tuple(points)
        print(f"# sampling point clk{c} (clock edge {rises[c] * 0.8e12:.1f} ps 10-90 %): {points[0] * 1e12:.2f} ps "
              f"for a rising input, {points[1] * 1e12:.2f} ps for a falling one, after the clock's vdd/2 rise")
    return out


def split_decisions(cases, rings, edges, points):
    """Which decisions run on transistors: those whose sampling point lies within NEAR_W of a ring
    crossing, and a fixed, seeded one in FAR_EVERY of the others. Returns (chosen, near, checked,
    rule, distance), each keyed by (case, clock): indices into edges[clock], and the rule's bits (the
    ring's level at the sampling point) and each decision's distance to the nearest crossing."""
    chosen, near, checked, rule, distance = {}, {}, {}, {}, {}
    for ci, case in enumerate(cases):
        ring = rings[case[0]]
        for c in CLOCKS:
            ts = edges[c] + sum(points[c]) / 2
            dist = np.array([min(abs(tc - t) for tc, _ in ring.crossings(t - 0.3e-9, t + 0.3e-9)) for t in ts])
            key = (case[0], c)
            near[key] = np.nonzero(dist < NEAR_W)[0]
            far = np.nonzero(dist >= NEAR_W)[0]
            rng = np.random.default_rng(FAR_SEED + ci * 10 + CLOCKS.index(c))
            checked[key] = far[int(rng.integers(FAR_EVERY))::FAR_EVERY]
            chosen[key] = np.union1d(near[key], checked[key]).astype(int)
            rule[key] = ((ring.phase(ts) % 1.0) < 0.5).astype(int)
            distance[key] = dist
    return chosen, near, checked, rule, distance


# ------------------------------------------------------------------------------------ main
def main():
    setup = pll.Setup(__doc__.split("\n")[0], sys.argv[1:])
    import argparse
    extra = argparse.ArgumentParser()
    extra.add_argument("--cases", default="", help="development only: a comma-separated subset of the cases")
    extra.add_argument("--seeds", default="", help="development only: latch seeds, e.g. 0,1")
    extra.add_argument("--stop-after", default="", help="development only: vco, div, trim, mult")
    extra.add_argument("--mult-from", default="", help="development only: take stages 1-3 from this run folder")
    extra.add_argument("--latch-jobs", type=int, default=LATCH_JOBS,
                       help="development only: ngspice runs side by side in stage 5")
    opts = extra.parse_args(setup.extra)
    if not setup.signoff:
        raise pll.BenchError("ftlread needs signoff's netlist (the kit's cells): run it through signoff sim")
    cases = [c for c in CASES if not opts.cases or c[0] in opts.cases.split(",")]
    seeds = tuple(int(x) for x in opts.seeds.split(",")) if opts.seeds else (0,) + SEEDS
    partial = bool(opts.cases or opts.seeds or opts.stop_after or opts.mult_from)
    if not cases:
        raise pll.BenchError("no case selected")
    run = Run(setup)
    run.latch_jobs = max(1, opts.latch_jobs)
    print(f"# ftlread at {setup.corner}: {len(cases)} cases, latch seeds {', '.join(map(str, seeds))} "
          "(0: no mismatch; others: numpy default_rng(seed x 1000 + latch index))")
    assist = T_UP[setup.corner] * ASSIST_K // 256
    print(f"# assist step {assist} clk_ref cycles (T_up {T_UP[setup.corner]} x {ASSIST_K} / 256)")
    if opts.mult_from:
        run.stage = "timing"
        tb = build_harness(setup)
        run.mark("harness build")
        plans = {int(k): v for k, v in json.loads((Path(opts.mult_from) / "plans.json").read_text()).items()}
        run.stage = "mult"
        mults = mult_stage(run, setup, plans, tb, assist, resume=opts.mult_from)
    else:
        vco = vco_stage(run, setup)
        if opts.stop_after == "vco":
            return finish(run, partial)
        run.stage = "div"
        r25 = div_stage(run, setup)
        if opts.stop_after == "div":
            return finish(run, partial)
        run.stage = "trim"
        trim = trim_stage(run, setup, vco, r25)
        if opts.stop_after == "trim":
            return finish(run, partial)
        run.stage = "timing"
        tb = build_harness(setup)
        run.mark("harness build")
        run.stage = "mult"
        plans = mult_decks(run, setup, vco, r25, trim)
        (setup.dir / "plans.json").write_text(json.dumps(
            {n: {k: v for k, v in p.items() if k != "deck"} for n, p in plans.items()}))
        mults = mult_stage(run, setup, plans, tb, assist)
    for n, key in ((15, "lock375_us"), (17, "lock425_us")):
        pll.figure(key, (mults[n]["t_lock"] - mults[n]["t_en"]) * 1e6)
    if opts.stop_after == "mult":
        return finish(run, partial)
    reads(run, setup, cases, seeds, mults, tb, assist)
    return finish(run, partial)


def reads(run, setup, cases, seeds, mults, tb, assist):
    """Stages 4-6 on the multipliers' clocks and lock ports; prints the read figures."""
    run.stage = "timing"
    end = min(mults[15]["end"], mults[17]["end"])
    refs = ref_edges(end + 1.2e-6)   # clk_ref runs on through the candidate scan
    phases, _ = harness(tb, setup.dir / "timing.txt", refs, mults, assist)
    need = (1, 2, 3, 4, 6, 7)
    if any(p not in phases for p in need):
        raise pll.BenchError(f"the harness's sequencer did not reach window 2's end within the runs: phases {sorted(phases)}")
    timing = {"w1": phases[2], "w1_end": phases[3], "step0": phases[3], "step1": phases[4],
              "w2": phases[6], "w2_end": phases[7]}
    print("# decode timing (clk_ref edges, ns): " + ", ".join(f"{k} {v * 1e9:.2f}" for k, v in timing.items()))
    if timing["w2_end"] + SPAN_AFTER > end:
        raise pll.BenchError("the multiplier runs end before window 2 does")
    for n in (15, 17):
        sel = mults[n]["edges"][(mults[n]["edges"] > timing["w1"]) & (mults[n]["edges"] < timing["w2_end"])]
        f = (len(sel) - 1) / (sel[-1] - sel[0])
        pll.figure(f"fclk{n * 25}_err_ppm", (f / (n * F25) - 1) * 1e6)

    # decisions that reach the counts: each window's edges from SPAN_BEFORE before to SPAN_AFTER after
    def in_spans(t):
        return (((t > timing["w1"] - SPAN_BEFORE) & (t < timing["w1_end"] + SPAN_AFTER))
                | ((t > timing["w2"] - SPAN_BEFORE) & (t < timing["w2_end"] + SPAN_AFTER)))
    all_edges = {375: mults[15]["edges"], 425: mults[17]["edges"], 400: refs}
    keep = {c: in_spans(all_edges[c]) for c in CLOCKS}
    edges = {c: all_edges[c][keep[c]] for c in CLOCKS}
    rises = {375: mults[15]["rise"], 425: mults[17]["rise"], 400: LAT400_EDGE}
    rings = {case[0]: ring_for(case, i, timing) for i, case in enumerate(cases)}

    # q400's sampling point after lat400's vdd/2 rise: the loop bench's latch sweep
    t_sample, _, _ = loop.latch_run(setup, {"lat_clk_rise": LAT400_EDGE * 0.8, "lat_rise": TAP_EDGE * 0.8}, run.stats)
    print(f"# latch sampling point {t_sample * 1e12:.2f} ps after its clock's vdd/2 rise")
    run.mark("timing and the q400 latch sweep")

    run.stage = "latch"
    points = sampling_stage(run, setup, rises)
    spread = max(abs(a - b) / 2 for a, b in points.values())
    if spread > NEAR_W / 2:
        raise pll.BenchError(f"the sampling point of a rising and a falling input differ by {2 * spread * 1e12:.1f} ps: "
                             f"NEAR_W ({NEAR_W * 1e12:.0f} ps) does not hold it with room for mismatch and aperture")
    chosen, near, checked, rule, distance = split_decisions(cases, rings, edges, points)
    n_spice = sum(len(v) for v in chosen.values()) * len(seeds)
    n_all = sum(len(edges[c]) for c in CLOCKS) * len(cases) * len(seeds)
    print(f"# decisions: {n_all} in all; on transistors {n_spice} (within {NEAR_W * 1e12:.0f} ps of a ring crossing: "
          f"{sum(len(v) for v in near.values()) * len(seeds)}, and the seeded one in {FAR_EVERY} of the others: "
          f"{sum(len(v) for v in checked.values()) * len(seeds)}); the others by the rule (the ring's level at the "
          "clock's sampling point, the mean of its rising and falling points)")
    spice, unresolved = latch_stage(run, setup, cases, seeds, rings, edges, rises, chosen)
    bits, far_differ, near_differ, worst = {}, 0, 0, 0.0
    for (name, c, s), q in spice.items():
        key = (name, c)
        full = rule[key].copy()
        full[chosen[key]] = q
        bits[(name, c, s)] = full
        for i in np.nonzero(full != rule[key])[0]:
            far = distance[key][i] >= NEAR_W
            far_differ += int(far)
            near_differ += int(not far)
            worst = max(worst, distance[key][i])
            print(f"# differs from the rule: {name} clk{c} seed {s} decision {i} at {edges[c][i] * 1e9:.4f} ns, "
                  f"{distance[key][i] * 1e12:.2f} ps from a ring crossing ({'far: checked' if far else 'near'}); "
                  f"latch {full[i]}, rule {rule[key][i]}")
    run.mark("the latch stage, the rest")
    pll.figure("decisions_spice", n_spice)
    pll.figure("decisions_rule", n_all - n_spice)
    pll.figure("far_checked", sum(len(v) for v in checked.values()) * len(seeds))
    pll.figure("far_differ", far_differ)
    pll.figure("near_differ", near_differ)
    pll.figure("differ_max_ps", worst * 1e12)
    if far_differ:
        raise pll.BenchError(f"{far_differ} checked decisions at least {NEAR_W * 1e12:.0f} ps from a ring crossing differ "
                             "from the ring's level at the sampling point: the rule for the far decisions does not hold")
    run.stage = "harness"

    wrong = refused = 0
    margins, toggles = [], 0
    for ci, case in enumerate(cases):
        name, f_mhz, step_mhz = case
        if name.startswith("lock_"):
            ring = rings[name]
            sel = edges[400][(edges[400] > timing["w1"]) & (edges[400] < timing["w1_end"])]
            ts = sel + t_sample
            for t in ts:
                cr = ring.crossings(t - 1e-9, t + 1e-9)
                margins.append(min(abs(tc - t) for tc, _ in cr))
        for s in seeds:
            q = {}
            for key, n, c in (("clk375", 15, 375), ("clk425", 17, 425)):
                full = np.zeros(len(all_edges[c]), dtype=int)
                idx = np.nonzero(keep[c])[0]
                dec = bits[(name, c, s)]
                # the counter samples, at each edge, the decision of the edge before; hold between spans
                held = np.zeros(len(all_edges[c]), dtype=int)
                held[idx] = dec
                last = 0
                for i in range(len(full)):
                    full[i] = last
                    if keep[c][i]:
                        last = held[i]
                q[key] = full
            dec400 = bits[(name, 400, s)]
            q400 = []
            ridx = np.nonzero(keep[400])[0]
            for j, i in enumerate(ridx):
                if i + 1 < len(refs):
                    q400.append((refs[i + 1], dec400[j]))
            q["q400"] = q400
            if name.startswith("lock_"):
                w1 = [b for (t, b) in q400 if timing["w1"] < t < timing["w1_end"]]
                toggles += int(np.sum(np.abs(np.diff(w1)))) if len(w1) > 1 else 0
            _, res = harness(tb, setup.dir / f"case_{name}_s{s}.txt", refs, mults, assist, q)
            ok, fq, dq, r, mg = res[:5]
            n1, n2 = res[5:8], res[8:11]
            f_read = fq * 0.390625
            step_read = ((dq ^ 0x8000) - 0x8000) * 0.390625
            if not ok:
                verdict = "refused"
                refused += 1
            elif abs(f_read - f_mhz) > READ_TOL_MHZ:
                verdict = "wrong"
                wrong += 1
            else:
                verdict = "right"
            print(f"# case {name} seed {s}: true {f_mhz:.3f} MHz step {step_mhz:.1f} MHz; counts "
                  f"{n1[0]} {n1[1]} {n1[2]} / {n2[0]} {n2[1]} {n2[2]}; read {f_read:.3f} MHz step "
                  f"{step_read:.2f} MHz, score {r} margin {mg}, {'accepted' if ok else 'refused'}: {verdict}")
    pll.figure("read_errors", wrong + refused)
    pll.figure("read_wrong", wrong)
    pll.figure("read_refused", refused)
    pll.figure("cases", len(cases))
    pll.figure("seeds", len(seeds))
    pll.figure("unresolved", unresolved)
    if margins:
        pll.figure("q400_margin_ps", min(margins) * 1e12)
        pll.figure("q400_toggles", toggles)


def finish(run, partial):
    run.mark("the rest")
    for key in STAGES:
        if key in run.stage_cpu:
            pll.figure(f"cpu_{key}_s", run.stage_cpu[key])
    pll.simulation_figures(run.stats)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    pll.figure("cpu_s", usage.ru_utime + usage.ru_stime)
    if partial:
        print("ftlread: a partial run by hand (--cases, --seeds or --stop-after): not a measurement of the row",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except pll.BenchError as error:
        print(f"ftlread: {error}", file=sys.stderr)
        sys.exit(1)
