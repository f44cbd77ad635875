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
  3. mult375, mult425, one ngspice run each, side by side (the bench uses two cores at once):
     cp_mult from a cold supply with en low for T_PRE (the VCO's bias filter charges, the
     cold-start plan's 0.3 us), its loop filter (vctrl
     and C1's node) held at the lock voltage of stage 1 by an ideal switch (preset, design review
     R10) until the first ref25 edge that meets the divider's first full-length cycle; en rises so
     that this happens (the divider state of stage 1). Each run lasts until the lock port could
     have risen (32 reference cycles after the aligned edge, cp_lock) plus LOCK_ALLOW, plus the
     window pair (docs/failures/111 for why the filter is held past en). Prints each lock port's
     rise after en (lock375_us, lock425_us); a port that has not risen, or falls afterwards, ends
     the bench with an error
  4. the decode's timing: the RTL harness on the recorded clocks and lock ports (latch outputs 0)
     gives the clk_ref edges of window 1, the assist step and window 2; the ring sources' frequency
     steps there. The latch sampling point (one sa_latch, loop bench's latch sweep) for q400's margin
  5. latches: every decision that can reach a window count (each window's clock edges from 20 ns
     before it to 5 ns after it, about 290 a clock), on transistors, one decision a slot of 200 ps:
     each slot holds one rising edge of each latch clock (an ideal ramp with the median 10-90 % rise
     time of that multiplier's recorded edges after lock; lat400 an ideal 20 ps ramp) and, from 30
     ps before to 50 ps after it, the ring of that case exactly as it is around that real clock edge
     (piecewise-linear sources); between two slots the input makes at most one ring-like edge. The
     StrongARM precharges in every slot, so its decision depends on the clock edge and the input
     around it, which the slot holds; what the slots leave out is the idle time between decisions,
     which in real time made the run cost about 40 core-minutes a case (docs/failures/110). Copies:
     seed 0 without mismatch, and each seed of SEEDS with delvtrand on the decision devices of
     sa_latch (its sal_dvt_* parameters), 20 mV/sqrt(nfin) times a standard normal from numpy's
     default_rng(seed x 1000 + latch index), each value printed in the log. Solver as the loop
     bench's latch run: trap, ngspice's default tolerances, 1 ps maximum step (docs/failures/080).
     The cases are split over two ngspice runs side by side
  6. the RTL harness per case and seed on those decisions: read (f_q), accepted or refused, scores
Prints (rows: ftl_read reads read_errors):
  read_errors     read_wrong + read_refused over every case and seed
  read_wrong      accepted reads more than READ_TOL_MHZ from window 1's true frequency
  read_refused    refused decodes (not decisive in one window pair)
  cases, seeds    test frequencies, and latch copies of each (seed 0 = no mismatch, then SEEDS)
  unresolved      latch decisions whose q was not within 20 % of a rail at the end of its slot
  lock375_us, lock425_us   lock port's rise after en, each multiplier (preset near lock)
  fclk375_err_ppm, fclk425_err_ppm   mean clock frequency over the window pair against 15 and
                  17 x 25 MHz
  q400_margin_ps  the least distance from q400's sampling point (lat400's vdd/2 rise + the latch's
                  sampling point of stage 4) to the nearest ring edge, over window 1 of the three
                  channel cases at exactly N x 400 MHz, whose ring crosses rising LAT400_AFTER before
                  lat400 (the architecture's lat400 about 25 ps after the sampling instant, W8);
                  q400_toggles: q400's changes there (0 in lock)
  sim_time_ns, sim_steps   simulated time and accepted time points over every transient (the latch
                  runs count their slots' time, 200 ps a decision)
  cpu_s           CPU seconds of every child process (ngspice, Verilator build, harness); the log
                  has each stage's share (lines '# cpu')
Every case and seed's counts, read, true value and verdict go to the log (stdout, lines '# case').
Conditions: the corner's vdd, temperature and models; ideal supplies; 10 uA ideal ib per
multiplier; clk of each multiplier loaded by 10 fF (as blk_cp_mult); ref25 by 4 fF (as
blk_ref_div16); each latch q by 1 fF (as blk_sa_latch).
Run: signoff sim signoff/flaxlock.toml ftlread --corner C. By hand (development only):
  --cases NAME,... --seeds 0,1 restrict the set, and the run exits 1 (not a measurement of the row).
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
HOLD_AFTER = 5e-9         # the preset switch opens this long after the first aligned ref25 edge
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
LATCH_JOBS = 2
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


class Run:
    """ngspice runs of this bench: decks in the run folder, their points and simulated time."""

    def __init__(self, setup):
        self.setup = setup
        self.stats = []
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = usage.ru_utime + usage.ru_stime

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
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = now.ru_utime + now.ru_stime
        print(f"# cpu {deck.stem}: {cpu - self.cpu:.1f} s")
        self.cpu = cpu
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
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = now.ru_utime + now.ru_stime
        print(f"# cpu {name}: {cpu - self.cpu:.1f} s")
        self.cpu = cpu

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
def mult_decks(run, setup, vco, r25):
    plans = {}
    for n in (15, 17):
        p = vco[n]
        # the first ref25 rise that the divider's first full cycle can meet, after T_PRE
        k = int(np.ceil((T_PRE + p["offset"] - r25["first"]) * F25))
        t_align = r25["first"] + k / F25
        t_en = t_align - p["offset"]
        t_rel = t_align + HOLD_AFTER
        stop = t_align + (LOCK_CYCLES + 1) / F25 + LOCK_ALLOW + PAIR_SPAN
        td = r25["first"] - r25["rise"] / 2
        body = setup.netlist + cp_mult_top() + f"""Vdd vdd 0 exp(0 {{vdd}} 0 0.5n 1 1)   $ supply from 0 V (docs/failures/058)
Vib vibs 0 {{vdd}}
Iib vibs ib 10u
Ven en 0 pwl(0 0 {t_en - 10e-12:.12g} 0 {t_en + 10e-12:.12g} {{vdd}})
Vref ref25 0 pulse(0 {{vdd}} {td:.12g} {r25['rise']:.6g} {r25['fall']:.6g} {r25['width'] - (r25['rise'] + r25['fall']) / 2:.12g} {1 / F25:.12g})
Vr r17 0 exp(0 {{{1 if n == 17 else 0}*vdd}} 0 0.5n 1 1)
x1 en ref25 r17 ib clk lock vdd 0 cp_mult
Cl clk 0 10f
* preset (design review R10): the loop filter held at the lock voltage until t_rel
Vpre vpre 0 {p['v_pre']:.6f}
Vhold hold 0 pwl(0 1 {t_rel:.12g} 1 {t_rel + 100e-12:.12g} 0)
Spre1 x1.vctrl vpre hold 0 swpre
Spre2 x1.xlf.nz vpre hold 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e15
"""
        deck = run.deck(f"mult{n * 25}", body, MULT_OPTIONS, ["v(clk)", "v(lock)", "v(x1.vctrl)"],
                        f"tran 1p {stop:.12g} 0 {MULT_STEP:.6g}", ["v(clk)", "v(lock)", "v(x1.vctrl)"])
        plans[n] = {"deck": deck, "t_en": t_en, "t_align": t_align, "t_rel": t_rel, "stop": stop}
        print(f"# mult/{n}: en at {t_en * 1e9:.3f} ns, aligned ref25 edge {t_align * 1e9:.3f} ns, "
              f"preset {p['v_pre']:.5f} V released at {t_rel * 1e9:.3f} ns, run to {stop * 1e9:.1f} ns")
    return plans


def mult_stage(run, setup, plans, resume=None):
    if resume is None:
        started = {n: run.start(plans[n]["deck"]) for n in (15, 17)}
    out = {}
    for n in (15, 17):
        if resume is None:
            proc, log = started[n]
            d = run.finish(plans[n]["deck"], proc, log, plans[n]["stop"])
        else:
            data = Path(resume) / f"mult{n * 25}.dat"
            names = data.read_text().split("\n", 1)[0].split()
            table = np.loadtxt(data, skiprows=1)
            d = {key: table[:, index] for index, key in enumerate(names)}
            print(f"# mult/{n}: taken from {data} (development run by hand)")
        t, vdd = d["time"], setup.vdd
        lock_up = rising(t, d["v(lock)"], vdd / 2)
        lock_dn = falling(t, d["v(lock)"], vdd / 2)
        lock_up = lock_up[lock_up > plans[n]["t_en"]]
        if len(lock_up) == 0:
            raise pll.BenchError(f"mult/{n}: lock did not rise within {1e6 * (plans[n]['stop'] - plans[n]['t_en']):.2f} us of en "
                                 f"(vctrl {d['v(x1.vctrl)'][-1]:.4f} V at the end)")
        t_lock = float(lock_up[0])
        if np.any(lock_dn > t_lock):
            raise pll.BenchError(f"mult/{n}: lock fell at {lock_dn[lock_dn > t_lock][0] * 1e9:.1f} ns after rising at {t_lock * 1e9:.1f} ns")
        edges = rising(t, d["v(clk)"], vdd / 2)
        e10, e90 = rising(t, d["v(clk)"], 0.1 * vdd), rising(t, d["v(clk)"], 0.9 * vdd)
        late = e10 > t_lock
        m = min(np.sum(late), np.sum(e90 > t_lock))
        rise = float(np.median(e90[e90 > t_lock][:m] - e10[late][:m])) / 0.8
        out[n] = {"t_lock": t_lock, "edges": edges[edges > plans[n]["t_en"]], "rise": rise,
                  "end": float(t[-1]), "t_en": plans[n]["t_en"]}
        print(f"# mult/{n}: lock rose at {t_lock * 1e9:.2f} ns ({1e6 * (t_lock - plans[n]['t_en']):.3f} us after en); "
              f"clk edges 10-90 % {rise * 0.8e12:.1f} ps")
    return out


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


def latch_stage(run, setup, cases, seeds, rings, edges, rises):
    """All latch decisions in slots; returns {(case, clock, seed): array of q bits per edge}."""
    n_slots = max(len(edges[c]) for c in CLOCKS)
    geometry = slot_geometry(rises)
    slot, rise_at, high, q_read = geometry
    stop = n_slots * slot + slot
    print(f"# latch slots: {n_slots} of {slot * 1e12:.0f} ps, clocks' vdd/2 rise at {rise_at * 1e12:.1f} ps, "
          f"high {high * 1e12:.0f} ps, q read at {q_read * 1e12:.0f} ps")
    vdd = setup.vdd
    groups = [cases[i::LATCH_JOBS] for i in range(LATCH_JOBS)]
    jobs = []
    for g, group in enumerate(groups):
        if not group:
            continue
        body = [setup.netlist, "Vdd vdd 0 {vdd}\n"]
        for c in CLOCKS:
            tr = rises[c]
            body.append(f"Vclk{c} clk{c} 0 pulse(0 {{vdd}} {rise_at - tr / 2:.6g} {tr:.6g} {tr:.6g} "
                        f"{high - tr:.6g} {slot:.6g})\n")
        save, names = [], []
        for case in group:
            ci = cases.index(case)
            for c in CLOCKS:
                pts = slot_pwl(rings[case[0]], edges[c], n_slots, vdd, geometry)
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
        deck = run.deck(f"latches{g}", "".join(body), "method=trap rshunt=1e12", save,
                        f"tran {LATCH_STEP:.4g} {stop:.6g} 0 {LATCH_STEP:.4g}", save)
        jobs.append((deck, names, run.start(deck)))
    out, unresolved = {}, 0
    for deck, names, (proc, log) in jobs:
        d = run.finish(deck, proc, log, stop)
        t = d["time"]
        for name, c, s in names:
            v = d[f"v(q{[x[0] for x in cases].index(name)}_{c}_{s})"]
            reads = np.interp(np.arange(len(edges[c])) * slot + q_read, t, v)
            unresolved += int(np.sum(np.abs(reads - vdd / 2) < 0.3 * vdd))
            out[(name, c, s)] = (reads > vdd / 2).astype(int)
    return out, unresolved


# ------------------------------------------------------------------------------------ main
def main():
    setup = pll.Setup(__doc__.split("\n")[0], sys.argv[1:])
    import argparse
    extra = argparse.ArgumentParser()
    extra.add_argument("--cases", default="", help="development only: a comma-separated subset of the cases")
    extra.add_argument("--seeds", default="", help="development only: latch seeds, e.g. 0,1")
    extra.add_argument("--stop-after", default="", help="development only: vco, div, mult")
    extra.add_argument("--mult-from", default="", help="development only: take stages 1-3 from this run folder")
    opts = extra.parse_args(setup.extra)
    if not setup.signoff:
        raise pll.BenchError("ftlread needs signoff's netlist (the kit's cells): run it through signoff sim")
    cases = [c for c in CASES if not opts.cases or c[0] in opts.cases.split(",")]
    seeds = tuple(int(x) for x in opts.seeds.split(",")) if opts.seeds else (0,) + SEEDS
    partial = bool(opts.cases or opts.seeds or opts.stop_after or opts.mult_from)
    if not cases:
        raise pll.BenchError("no case selected")
    run = Run(setup)
    print(f"# ftlread at {setup.corner}: {len(cases)} cases, latch seeds {', '.join(map(str, seeds))} "
          "(0: no mismatch; others: numpy default_rng(seed x 1000 + latch index))")

    if opts.mult_from:
        plans = {int(k): v for k, v in json.loads((Path(opts.mult_from) / "plans.json").read_text()).items()}
        mults = mult_stage(run, setup, plans, resume=opts.mult_from)
    else:
        vco = vco_stage(run, setup)
        if opts.stop_after == "vco":
            return finish(run, partial)
        r25 = div_stage(run, setup)
        if opts.stop_after == "div":
            return finish(run, partial)
        plans = mult_decks(run, setup, vco, r25)
        (setup.dir / "plans.json").write_text(json.dumps(
            {n: {k: v for k, v in p.items() if k != "deck"} for n, p in plans.items()}))
        mults = mult_stage(run, setup, plans)
    for n, key in ((15, "lock375_us"), (17, "lock425_us")):
        pll.figure(key, (mults[n]["t_lock"] - mults[n]["t_en"]) * 1e6)
    if opts.stop_after == "mult":
        return finish(run, partial)
    reads(run, setup, cases, seeds, mults)
    return finish(run, partial)


def reads(run, setup, cases, seeds, mults):
    """Stages 4-6 on the multipliers' clocks and lock ports; prints the read figures."""
    tb = build_harness(setup)
    end = min(mults[15]["end"], mults[17]["end"])
    refs = ref_edges(end + 1.2e-6)   # clk_ref runs on through the candidate scan
    assist = T_UP[setup.corner] * ASSIST_K // 256
    print(f"# assist step {assist} clk_ref cycles (T_up {T_UP[setup.corner]} x {ASSIST_K} / 256)")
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
    run.mark("harness build, timing and latch sweep")

    bits, unresolved = latch_stage(run, setup, cases, seeds, rings, edges, rises)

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
