"""Shared pieces of flaxlock's command benches: the corner's header and netlist, an ngspice run, and
the edge arithmetic of the main loop (crossings, phase error, spur).

A command bench under signoff gets its corner through SIGNOFF_* variables, its models and parameters
through $SIGNOFF_HEADER and the cells through $SIGNOFF_NETLIST. Run by hand (`--corner tt`), a bench
writes the same header itself and includes the blocks from blocks/, or the behavioural views from
benches/behav/ for the blocks named in `--behav`. Nothing here caches or reads another bench's output.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# The locked corners (flaxlock specification, Corners), for runs by hand only; under signoff the
# corner comes from SIGNOFF_* and the header from $SIGNOFF_HEADER.
CORNERS = {
    "tt": ("tt", 0.70, 25, 1.0, 1.0),
    "ss_hot": ("ss", 0.665, 100, 1.2, 1.2),
    "ss_cold": ("ss", 0.665, 0, 1.2, 1.2),
    "ff_hot": ("ff", 0.735, 100, 0.8, 0.8),
    "ff_cold": ("ff", 0.735, 0, 0.8, 0.8),
}


class BenchError(Exception):
    """A simulation failed or a measure found nothing: the bench prints why and exits non-zero."""


class Setup:
    """Where a bench runs, at which corner, and with which header and netlist."""

    def __init__(self, description, argv=None):
        import argparse

        parser = argparse.ArgumentParser(description=description)
        parser.add_argument("--corner", default="tt", help="corner for a run by hand (signoff sets its own)")
        parser.add_argument("--behav", default="", help="blocks to take from benches/behav/, comma-separated")
        parser.add_argument("--out", default="", help="run folder for a run by hand (default build/bench/NAME-CORNER)")
        parser.add_argument("--wire", default="1x", help="wire-load variant for a run by hand: 1x or 2x")
        self.args, self.extra = parser.parse_known_args(argv)
        self.signoff = "SIGNOFF_DIR" in os.environ
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
            self.env = dict(os.environ)
            if self.args.behav:
                raise BenchError("--behav is for runs by hand; signoff simulates the configured cells")
            self.behav = []     # no behavioural views under signoff: every block is the configured cell
        else:
            self._by_hand()

    def _by_hand(self):
        name = Path(sys.argv[0]).stem
        if self.args.corner not in CORNERS:
            raise BenchError(f"no corner {self.args.corner}; there are {', '.join(CORNERS)}")
        process, self.vdd, self.temp, rfac, cfac = CORNERS[self.args.corner]
        self.corner = self.args.corner
        self.dir = Path(self.args.out or ROOT / "build" / "bench" / f"{name}-{self.corner}").resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = "\n".join([
            f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{process.upper()}.pm",
            ".option seed=1",
            f".temp {self.temp}",
            f".param vdd={self.vdd}",
            f".param rfac={rfac}",
            f".param cfac={cfac}",
            f'.include "{ROOT}/blocks/wire_{self.args.wire}.sp"',
        ]) + "\n"
        self.behav = [word for word in self.args.behav.split(",") if word]
        self.env = dict(os.environ)
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
        self.env["SPICE_USERINIT_DIR"] = str(self.dir)

    def cells(self, names):
        """The .include lines for these blocks: signoff's netlist, or the chosen views by hand."""
        if self.signoff:
            return self.netlist
        lines = []
        for name in names:
            view = ROOT / "benches" / "behav" / f"{name}.sp" if name in self.behav else ROOT / "blocks" / f"{name}.sp"
            if not view.exists():
                raise BenchError(f"{view} does not exist")
            lines.append(f'.include "{view}"')
        return "\n".join(lines) + "\n"

    def views(self, names):
        """What each block was simulated as, for the bench's own log."""
        if self.signoff:
            return "transistors (signoff's netlist)"
        return ", ".join(f"{name}={'behavioural' if name in self.behav else 'transistors'}" for name in names)


# Lines of an ngspice log that void a run (an ASAP7 run may abort with exit code 0: the log decides).
NGSPICE_ERRORS = (r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                  r"is not a valid|Unable to open|Too (few|many) parameters")


def ngspice_failure(done, text, extra=None):
    """The first line of an ngspice run's output (text) that voids it, or its exit code, or None.
    extra: more patterns that a bench's own analyses make fatal."""
    pattern = NGSPICE_ERRORS + (f"|{extra}" if extra else "")
    bad = [line for line in text.split("\n") if re.search(pattern, line)]
    if bad:
        return bad[0].strip()
    return f"exit code {done.returncode}" if done.returncode != 0 else None


def run_ngspice(setup, name, body, vectors, step, stop, start=0.0, method="trap", options=""):
    """Run one transient; return ({vector: array}, {'points': N, 'sim_ns': T}).

    body holds the circuit; the .control section is written here; method is the integration method
    (trap unless a bench says why not); options are added to the .options line (solver options
    of a retry, where a bench says why). Any error line in the log, an
    aborted run or a missing data file is a BenchError."""
    deck = setup.dir / f"{name}.sp"
    data = setup.dir / f"{name}.dat"
    log = setup.dir / f"{name}.log"
    data.unlink(missing_ok=True)
    control = "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:.4g} {stop:.6g} {start:.6g} {step:.4g}",
        f"wrdata {data.name} " + " ".join(vectors),
        "rusage totiter traniter tranpoints trancuriters",
        ".endc",
    ])
    # rshunt: 1 Tohm from every node to ground. MOS capacitors whose drain, source and bulk share one
    # net (the bank, the pulser's delay capacitors) leave BSIM-CMG's internal nodes without a DC
    # path, and the whole loop's operating point failed at ss_cold; 1 Tohm adds 0.3 pA at vctrl
    # against the 280 pA that the hold droop allows.
    deck.write_text(f"* {name} at {setup.corner}\n{setup.header}{body}\n.options method={method} rshunt=1e12 {options}\n{control}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.dir, env=setup.env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    failure = ngspice_failure(done, done.stdout)
    if failure:
        raise BenchError(f"ngspice failed in {deck}: {failure}")
    if not data.exists():
        raise BenchError(f"ngspice wrote no data for {deck}; see {log}")
    table = np.loadtxt(data, skiprows=1)
    names = data.read_text().split("\n", 1)[0].split()
    if table.ndim != 2 or table.shape[0] < 10:
        raise BenchError(f"{data} holds too few points")
    found = {key: table[:, index] for index, key in enumerate(names)}
    points = re.search(r"(?i)Transient timepoints\s*=\s*(\d+)", done.stdout)
    if not points:
        raise BenchError(f"no time point count in {log}")
    return found, {"points": int(points[1]), "sim_ns": (stop - start) * 1e9}


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation."""
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = v[index] - level, v[index + 1] - level
    return t[index] + (t[index + 1] - t[index]) * (-v0) / (v1 - v0)


def frequency(t, v, level, t0, t1):
    """Mean frequency from the rising crossings of v through level inside [t0, t1]."""
    edges = crossings(t, v, level)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 3:
        raise BenchError(f"fewer than 3 edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns: the oscillator is not running")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(samples, edges):
    """For each sampling instant, the nearest rising crossing's time minus the instant (s)."""
    place = np.searchsorted(edges, samples)
    before = edges[np.clip(place - 1, 0, len(edges) - 1)]
    after = edges[np.clip(place, 0, len(edges) - 1)]
    return np.where(np.abs(after - samples) < np.abs(before - samples), after - samples, before - samples)


def spur_dbc(edges, f_ref, f0):
    """Reference spur of a clock from its edge times: the timing deviation's component at f_ref,
    as a narrow-band phase modulation, 20 log10(beta / 2) with beta = 2 pi f0 * amplitude."""
    k = np.arange(len(edges))
    period = np.polyfit(k, edges, 1)[0]
    deviation = edges - np.polyval(np.polyfit(k, edges, 1), k)
    component = 2 * np.mean(deviation * np.exp(-2j * np.pi * f_ref * edges))
    beta = 2 * np.pi * (1 / period) * abs(component)
    return 20 * np.log10(max(beta, 1e-30) / 2), 1 / period


def figure(name, value):
    """One 'name = number' line, as signoff reads it."""
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def simulation_figures(stats):
    """The bench's simulated time and accepted time points over all its transients (review R10)."""
    figure("sim_time_ns", sum(one["sim_ns"] for one in stats))
    figure("sim_steps", sum(one["points"] for one in stats))


def bench_main(main, name):
    """Run a bench's main; a BenchError is printed on stderr with the exit status 1 that signoff reads."""
    try:
        main()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
