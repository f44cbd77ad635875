#!/usr/bin/env python3
"""mismatch: vref's and vreg's mismatch, and the tuning range's ends on the vreg that each part gets.

Rows (signoff/flaxlock.toml, the project's own, from the specification's binding row "Every channel
from 4.8 to 5.6 GHz is reached at every corner" under its mismatch, "a threshold offset of 20 mV
sigma for one fin, scaled by the root of the fin count"): mismatch_reach (reach_misses),
mismatch_low_3s (f_low_3s_ghz), mismatch_high_3s (f_high_3s_ghz). vref sets vreg, the ring's
supply, so its mismatch moves every band at once.

1. Operating points of cgm_bias feeding the ldo, SAMPLES parts and the nominal circuit: every
   transistor of both blocks gets a threshold offset of sigma 20 mV/sqrt(nfin) (a source in series
   with its gate), drawn for part k and device NAME from a generator seeded with (k,
   crc32(block.NAME)), so each part keeps its draws at every corner and when other devices change;
   vreg carries 4 mA (blk_ldo's load: the ring's draw at 5.6 GHz); each bias pin ends in its consumer's input diode (gm_pump: nmos_lvt
   12 fins; ss_pulser: nmos_rvt 2; out_buffer's and the multipliers' pins: cp_pump's stacked
   nmos_rvt 8 + 8; ib_ldo: the ldo itself), which carry no offset. The corner's vdd, temperature,
   rfac and cfac.
2. The ring (band 0 at vctrl 0.150 V, band 31 at 0.500 V: the tuning bench's range ends; trk at
   mid-travel, trk_fast low) with the real out_buffer (20 fF on ckp and ckn, 3 fF on the taps) on
   an ideal vreg stepped over VREG_POINTS levels (for the low end from 20 mV below the nominal
   vreg to 10 mV past the highest part, the mean + 3 sigma_hi and the fixed cases; for the high end
   from 10 mV below the lowest part, the mean - 3 sigma_hi and the cases to 20 mV above the
   nominal; either end's levels reach 10 mV past a case on the other side of the nominal too);
   DWELL a level, the frequency the mean rate of the rising zero crossings of outp - outn over the
   level's last WINDOW. Each part's and case's range ends are interpolated (linear) at its
   vreg. A common vreg shift scales every band alike, so the overlap of adjacent bands (the tuning
   bench's band_overlap, a ratio) holds and every channel is reached when the range ends reach
   4.8 and 5.6 GHz.
3. Two fixed cases (CASES), offsets on the slope term's seven devices of cgm_bias only, nothing
   elsewhere: two parts of another draw that held vraw at the supply at ff_hot through the feedback
   from vraw to the slope term's sensor. Each case's offset is the gate-referred offset of the named
   device; where the block builds that device as a stack (members NAME1..NAMEk), every member gets
   it, so that the stack's gate sees the same offset. Each case's range ends are read on its own
   vreg from the same ring runs (their levels include it).

Prints, at the corner:
  samples                     parts drawn
  vref_nom_v, vreg_nom_v      the nominal circuit's operating point
  vref_sigma_mv, vreg_sigma_mv, vref_mean_shift_mv, vreg_mean_shift_mv
                              over the parts: the standard deviation and the mean less the nominal
  vref_min_v, vref_max_v
  f_low_nom_ghz, f_high_nom_ghz   the range's ends at the nominal vreg (ideal source)
  vreg_sigma_hi_mv            the one-sided 95 % upper confidence bound of vreg's sigma from the
                              parts (chi-square with samples - 1 degrees of freedom): the sigma that
                              the 3 sigma figures use, so that the parts' sampling error cannot hide a
                              miss (a sigma from 40 parts is within about -18 / +23 % at 95 %)
  f_low_3s_ghz                band 0 at 0.150 V with vreg at its mean + 3 sigma_hi (the range's low
                              end on a part whose vreg is high): max 4.8 GHz
  f_high_3s_ghz               band 31 at 0.500 V with vreg at its mean - 3 sigma_hi: min 5.6 GHz
  case_<c>_vref_v, case_<c>_vreg_v, case_<c>_f_low_ghz, case_<c>_f_high_ghz
                              each fixed case's operating point and range ends on its vreg
  case_misses                 fixed cases whose range misses 4.8 or 5.6 GHz: 0
  f_low_worst_ghz, f_high_worst_ghz   the highest low end and the lowest high end over the parts
  reach_misses                parts whose range misses 4.8 or 5.6 GHz: 0 (a level at which the ring
                              does not run reads 0 GHz, with a note)
  op_retries                  operating points that took more than the first option set (OP_OPTIONS),
                              a set counting as failed when its solution has vref and vraw apart
  sim_time_ns, sim_steps
By hand, --sensitivity also runs each device alone at +1 sigma and -1 sigma and prints the largest
moves of vref (sens_<block>_<device>_mv, the larger of the two in magnitude, signed) and --samples
N sets the number of parts. Any failed simulation, or a part with no operating point under any
option set, ends the bench with a message on stderr and exit status 1.
"""

import re
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np

import pll

SAMPLES = 40               # parts a corner (fixed seeds 1..SAMPLES)
SIGMA_1FIN_V = 0.020       # the specification's threshold offset for one fin
LOAD_A = 4e-3              # vreg's load: the ring's draw at 5.6 GHz (blk_ldo's model)
MM_BLOCKS = ("cgm_bias", "ldo")
VREG_POINTS = 13           # ring levels of vreg at each range end
T_START = 5e-9             # ring and buffer settle from the operating point
DWELL = 1.5e-9             # one vreg level
WINDOW = 1.0e-9            # its measured part: 4.4 periods at 4.4 GHz
STEP = 3e-12               # as the tuning bench
EDGE = 20e-12
ENDS = {"low": (0, 0.150), "high": (31, 0.500)}   # the tuning bench's range ends: (band, vctrl)
F_LOW_MAX = 4.8e9
F_HIGH_MIN = 5.6e9
SIGMA_CONFIDENCE = 0.95    # vreg_sigma_hi_mv: one-sided upper confidence bound of sigma

# Fixed cases: gate-referred offsets (mV, V(inner gate) - V(gate net)) on cgm_bias's slope term,
# nothing elsewhere. Two parts of another draw at ff_hot that read vref 0.70 V, vraw at the supply
# (docs/failures/321).
CASES = {
    "a": {"Nms": -2.45, "Npd": -1.88, "Nptl": -2.22, "Npp1": +1.59, "Npp2": +16.31, "Nq1": -5.87, "Nq2": +11.95},
    "b": {"Nms": -0.71, "Npd": +10.44, "Nptl": +2.32, "Npp1": -0.47, "Npp2": -4.36, "Nq1": -4.87, "Nq2": +18.32},
}


def subckt_text(setup, name):
    """The text of one block's subcircuit: from signoff's netlist, or blocks/NAME.sp by hand."""
    if setup.signoff:
        path = Path(re.search(r'"(.*)"', setup.netlist)[1])
    else:
        path = pll.ROOT / "blocks" / f"{name}.sp"
    text = path.read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise pll.BenchError(f"no subcircuit {name} in {path}")
    return found[0]


def devices(text):
    """[(name, nfin)] of the transistors (lines starting with N) of a subcircuit's text."""
    out = []
    for line in text.split("\n"):
        if re.match(r"(?i)^N\w*\s", line):
            fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)", line)
            if not fins:
                raise pll.BenchError(f"no nfin on the device line: {line.strip()}")
            out.append((line.split()[0], int(fins[1])))
    return out


def case_offsets(case, fins):
    """{device: volts} of one fixed case on cgm_bias's devices: the named device, or each member
    NAME1..NAMEk of the stack that builds it. A name that matches neither is a BenchError."""
    names = [device for device, _ in fins]
    out = {}
    for name, millivolts in CASES[case].items():
        members = [name] if name in names else [d for d in names if re.fullmatch(re.escape(name) + r"\d", d)]
        if not members:
            raise pll.BenchError(f"case {case}: cgm_bias has no device {name} and no stack {name}1..")
        for device in members:
            out[device] = millivolts * 1e-3
    return out


def sigma_upper(values):
    """The one-sided SIGMA_CONFIDENCE upper bound of the standard deviation of values (chi-square
    with n - 1 degrees of freedom; the quantile by bisection on the regularised gamma function)."""
    n = len(values)
    dof = n - 1
    s = float(np.std(values, ddof=1))
    # P(chi2_dof <= q) = 1 - SIGMA_CONFIDENCE
    from math import lgamma, exp, log
    def cdf(q):   # regularised lower incomplete gamma P(dof/2, q/2), by its series
        a, x = dof / 2, q / 2
        term = total = 1.0 / a
        k = 1
        while term > total * 1e-15:
            term *= x / (a + k)
            total += term
            k += 1
        return exp(-x + a * log(x) - lgamma(a)) * total
    lo, hi = 1e-9, float(dof)
    for _ in range(200):
        mid = (lo + hi) / 2
        if cdf(mid) < 1 - SIGMA_CONFIDENCE:
            lo = mid
        else:
            hi = mid
    return s * np.sqrt(dof / lo)


def draw(part, block, device, nfin):
    """The threshold offset (V) of one device of one part: fixed by (part, block.device)."""
    rng = np.random.default_rng([part, zlib.crc32(f"{block}.{device}".encode())])
    return float(rng.standard_normal()) * SIGMA_1FIN_V / np.sqrt(nfin)


def with_offsets(text, name, offsets):
    """The subcircuit renamed NAME_mm, each device with a source in series with its gate: its offset
    (0 V for a device not in offsets). A gate-voltage offset x gives the drain current of a threshold
    offset -x, so it is the specification's threshold offset; as a source it leaves the device lines
    as they are (BSIM-CMG's delvtrand on the device lines gave operating points that failed or not
    for offsets of 1 uV at ss_cold)."""
    lines = []
    for line in text.split("\n"):
        if re.match(rf"(?i)^\.subckt\s+{name}\s", line):
            line = re.sub(rf"(?i)^(\.subckt\s+){name}\b", rf"\g<1>{name}_mm", line)
        elif re.match(r"(?i)^\.ends\b", line):
            line = f".ends {name}_mm"
        elif re.match(r"(?i)^N\w*\s", line):
            body, _, comment = line.partition("$")
            words = body.split()
            device = words[0]
            gate = f"g_{device.lower()}"      # every device, so that a part at V(mm) = 0 is the nominal deck
            line = " ".join([words[0], words[1], gate] + words[3:]) + (f" ${comment}" if comment else "")
            line += f"\nV_{device.lower()} {gate} {words[2]} {offsets.get(device, 0.0):.6g}"
        lines.append(line)
    return "\n".join(lines)


# the top-level nets on each block's ports, in the order of its .subckt line (op_body's instances)
PORTS = {"cgm_bias": ["en", "ib_pump", "ib_sspd", "ib_ldo", "ib_buf", "ib_m375", "ib_m425", "vref", "vth_lo", "vth_hi", "vdd", "0"],
         "ldo": ["en", "vref", "ib_ldo", "vreg", "vdd", "0"]}


def op_body(setup, texts, offsets):
    """cgm_bias into the ldo, each pin in its consumer's diode, vreg at LOAD_A. With texts None, the
    blocks as they are (no gate sources)."""
    lines = [setup.cells(list(MM_BLOCKS))]     # the blocks' own .param lines (and the nominal cells)
    if texts is not None:
        lines += [with_offsets(texts[block], block, offsets.get(block, {})) for block in MM_BLOCKS]
    mm = ""
    suffix = "" if texts is None else "_mm"
    lines += [
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        f"xb en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd 0{mm} cgm_bias{suffix}",
        "Ndp ib_pump ib_pump 0 0 nmos_lvt nfin=12",          # gm_pump's Nb0
        "Nds ib_sspd ib_sspd 0 0 nmos_rvt nfin=2",           # ss_pulser's Nib
        "Ndb1 ib_buf ib_buf nb 0 nmos_rvt nfin=8",           # a cp_pump-like stacked diode for the
        "Ndb2 nb ib_buf 0 0 nmos_rvt nfin=8",                # buffer's pin
        "Nd1a ib_m375 ib_m375 n1 0 nmos_rvt nfin=8",         # cp_pump's Nib1/Nib2
        "Nd1b n1 ib_m375 0 0 nmos_rvt nfin=8",
        "Nd2a ib_m425 ib_m425 n2 0 nmos_rvt nfin=8",
        "Nd2b n2 ib_m425 0 0 nmos_rvt nfin=8",
        "Rvlo vth_lo 0 10meg",
        "Rvhi vth_hi 0 10meg",
        f"xldo en vref ib_ldo vreg vdd 0{mm} ldo{suffix}",
        f"Bload vreg 0 i={LOAD_A:g}*tanh(v(vreg)/0.1)",    # blk_ldo's load: 4 mA at vreg, none at 0 V
    ]
    return "\n".join(lines) + "\n"


def plain_body(setup):
    """The nominal circuit as the blocks are (no gate sources): its operating point starts the parts."""
    return op_body(setup, None, None)


def nominal_nodes(setup, texts):
    """{node: volts} of the nominal circuit's operating point, the gate sources' nodes included (each
    at its device's gate net), as .nodeset values for the parts."""
    deck = setup.dir / "op_plain.sp"
    log = setup.dir / "op_plain.log"
    control = "\n".join([".control", "op", "print all", ".endc"])
    deck.write_text(f"* op_plain at {setup.corner}\n{setup.header}{plain_body(setup)}\n.options rshunt=1e12\n{control}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.dir, env=setup.env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    failure = pll.ngspice_failure(done, done.stdout)
    if failure:
        raise pll.BenchError(f"ngspice failed in {deck}: {failure}")
    nodes = {name: float(volts) for name, volts in re.findall(r"(?m)^([a-z][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)
             if "#" not in name}
    if "vref" not in nodes or "vreg" not in nodes:
        raise pll.BenchError(f"no operating point in {log}")
    prefix = {"cgm_bias": "xb", "ldo": "xldo"}
    for block in MM_BLOCKS:
        port_names = texts[block].split("\n")[0].split()[2:]
        for line in texts[block].split("\n"):
            if re.match(r"(?i)^N\w*\s", line):
                words = line.split()
                gate = words[2]
                where = f"{prefix[block]}.{gate}" if gate not in port_names else None
                if where is None:     # a port: the net it is wired to at the top
                    index = port_names.index(gate)
                    where = PORTS[block][index]
                if where in nodes:
                    nodes[f"{prefix[block]}.g_{words[0].lower()}"] = nodes[where]
    return nodes


# Option sets for an operating point, tried in turn: ngspice's Newton on these blocks fails or
# succeeds by chance (at tt the nominal circuit with zero-volt gate sources failed with the defaults
# and converged with each of the others, to the same vref within 0.1 uV; scratch runs)
VREF_VRAW_TOL_V = 1e-3     # a solution is kept only where vref and vraw agree within this (see run_op)
OP_OPTIONS = ("", "itl1=500 itl6=500", "klu", "pivtol=1e-15 pivrel=1e-4", "cshunt=1e-15")


def run_op(setup, name, body, start=None):
    """One operating point; returns (vref, vreg, tries). start: .nodeset values, used from the second
    round of the option sets on."""
    deck = setup.dir / f"{name}.sp"
    log = setup.dir / f"{name}.log"
    control = "\n".join([".control", "op", "print v(vref) v(vreg) v(xb.vraw)", ".endc"])
    tries = 0
    for nodeset in ("", "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in (start or {}).items())):
        for options in OP_OPTIONS:
            tries += 1
            deck.write_text(f"* {name} at {setup.corner}\n{setup.header}{body}{nodeset}\n"
                            f".options rshunt=1e12 {options}\n{control}\n.end\n")
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.dir, env=setup.env,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            log.write_text(done.stdout)
            values = dict(re.findall(r"(?im)^v\((vref|vreg|xb\.vraw)\)\s*=\s*(\S+)", done.stdout))
            if pll.ngspice_failure(done, done.stdout) or set(values) != {"vref", "vreg", "xb.vraw"}:
                continue
            # at DC no current flows in cgm_bias's filter resistor, so vref equals vraw: a solution
            # where they differ is Newton's and not the circuit's (one at ff_cold read vref 25 mV
            # below vraw with the first option set; scratch run)
            if abs(float(values["vref"]) - float(values["xb.vraw"])) > VREF_VRAW_TOL_V:
                continue
            return float(values["vref"]), float(values["vreg"]), tries
        if not start:
            break
    raise pll.BenchError(f"no operating point for {deck} with any of the option sets; see {log}")


def pwl(levels):
    pairs = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        begin = T_START + index * DWELL
        pairs += [(begin, levels[index - 1]), (begin + EDGE, levels[index])]
    return "PWL(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in pairs) + ")"


def ring_body(setup, band, vctrl, levels):
    lines = [setup.cells(["ring", "out_buffer"])]
    lines += [
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        f"Vreg vreg 0 {pwl(levels)}",
        "Vtrkh trkh 0 {vdd}",
        "Vtrkl trkl 0 0",
        "Vtrkf trk_fast 0 0",
        f"Vc vctrl 0 {vctrl}",
        "xring en vctrl b4 b3 b2 b1 b0 trkl trkl trkl trkl trkl trkl trkh trkh trkh trkh trkh trkh trk_fast outp outn vreg 0 ring",
        "xbuf en outp outn ckp ckn smp smn latp latn vdd 0 out_buffer",
        "Cckp ckp 0 20f",
        "Cckn ckn 0 20f",
        "Csmp smp 0 3f",
        "Csmn smn 0 3f",
        "Clatp latp 0 3f",
        "Clatn latn 0 3f",
        "Cw_outp outp 0 {cw}",
        "Cw_outn outn 0 {cw}",
        "Cw_vctrl vctrl 0 {cw}",
    ]
    for bit in (4, 3, 2, 1, 0):
        lines.append(f"Vb{bit} b{bit} 0 {setup.vdd * ((band >> bit) & 1)}")
    lines.append(".ic v(outp)=0 v(outn)=0.5")
    return "\n".join(lines) + "\n"


def ring_curve(setup, end, levels, stats):
    """The ring's frequency at each vreg level for one range end."""
    band, vctrl = ENDS[end]
    stop = T_START + len(levels) * DWELL
    data, run = pll.run_ngspice(setup, f"ring_{end}", ring_body(setup, band, vctrl, levels),
                                ["v(outp)", "v(outn)"], STEP, stop)
    stats.append(run)
    t = data["time"]
    edges = pll.crossings(t, data["v(outp)"] - data["v(outn)"])
    freq = []
    for index in range(len(levels)):
        end_t = T_START + (index + 1) * DWELL
        inside = edges[(edges >= end_t - WINDOW) & (edges <= end_t)]
        if len(inside) < 3:     # the ring does not run on so low a supply: it reaches no channel
            print(f"# ring_{end}: at vreg {levels[index]:.4f} V the ring does not run ({len(inside)} crossings): 0 GHz")
            freq.append(0.0)
            continue
        freq.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(freq)


def main():
    setup = pll.Setup(__doc__.split("\n")[0], sys.argv[1:])
    import argparse
    extra = argparse.ArgumentParser()
    extra.add_argument("--samples", type=int, default=SAMPLES)
    extra.add_argument("--sensitivity", action="store_true")
    more = extra.parse_args(setup.extra)
    if setup.signoff and (more.samples != SAMPLES or more.sensitivity):
        raise pll.BenchError("--samples and --sensitivity are for runs by hand")
    texts = {block: subckt_text(setup, block) for block in MM_BLOCKS}
    fins = {block: devices(texts[block]) for block in MM_BLOCKS}

    start = nominal_nodes(setup, texts)
    vref_nom, vreg_nom, tries = run_op(setup, "op_nominal", op_body(setup, texts, {}), start)
    retries = tries - 1
    vref, vreg = [], []
    for part in range(1, more.samples + 1):
        offsets = {block: {device: draw(part, block, device, nfin) for device, nfin in fins[block]} for block in MM_BLOCKS}
        one = run_op(setup, f"op_part{part:02d}", op_body(setup, texts, offsets), start)
        vref.append(one[0])
        vreg.append(one[1])
        retries += one[2] - 1
    vref, vreg = np.array(vref), np.array(vreg)
    mean, sigma = float(np.mean(vreg)), float(np.std(vreg, ddof=1))
    sigma_hi = sigma_upper(vreg)
    lo3, hi3 = mean - 3 * sigma_hi, mean + 3 * sigma_hi
    cases = {}
    for case in CASES:
        one = run_op(setup, f"op_case_{case}", op_body(setup, texts, {"cgm_bias": case_offsets(case, fins["cgm_bias"])}), start)
        cases[case] = one[:2]
        retries += one[2] - 1
    case_vreg = [one[1] for one in cases.values()]

    # each end's levels: from just past the nominal vreg to past the worst part, the 3 sigma point
    # and the cases
    levels = {"low": np.linspace(min([vreg_nom - 0.02] + [v - 0.01 for v in case_vreg]),
                                 max([hi3, float(vreg.max())] + case_vreg) + 0.01, VREG_POINTS),
              "high": np.linspace(min([lo3, float(vreg.min())] + case_vreg) - 0.01,
                                  max([vreg_nom + 0.02] + [v + 0.01 for v in case_vreg]), VREG_POINTS)}
    stats = []
    curves = {end: ring_curve(setup, end, levels[end], stats) for end in ENDS}
    at = {end: (lambda v, end=end: float(np.interp(v, levels[end], curves[end]))) for end in ENDS}
    f_low_parts = np.array([at["low"](v) for v in vreg])
    f_high_parts = np.array([at["high"](v) for v in vreg])
    misses = int(np.sum((f_low_parts > F_LOW_MAX) | (f_high_parts < F_HIGH_MIN)))

    (setup.dir / "parts.txt").write_text(
        "part vref_v vreg_v f_low_ghz f_high_ghz\n"
        + "\n".join(f"{k + 1} {vref[k]:.5f} {vreg[k]:.5f} {f_low_parts[k] / 1e9:.4f} {f_high_parts[k] / 1e9:.4f}"
                    for k in range(len(vreg)))
        + "".join(f"\nvreg_v f_{end}_ghz\n" + "\n".join(f"{v:.5f} {f / 1e9:.4f}" for v, f in zip(levels[end], curves[end]))
                  for end in ENDS) + "\n")
    pll.figure("samples", len(vreg))
    pll.figure("vref_nom_v", vref_nom)
    pll.figure("vreg_nom_v", vreg_nom)
    pll.figure("vref_sigma_mv", float(np.std(vref, ddof=1)) * 1e3)
    pll.figure("vreg_sigma_mv", sigma * 1e3)
    pll.figure("vreg_sigma_hi_mv", sigma_hi * 1e3)
    pll.figure("vref_mean_shift_mv", (float(np.mean(vref)) - vref_nom) * 1e3)
    pll.figure("vreg_mean_shift_mv", (mean - vreg_nom) * 1e3)
    pll.figure("vref_min_v", float(vref.min()))
    pll.figure("vref_max_v", float(vref.max()))
    pll.figure("f_low_nom_ghz", at["low"](vreg_nom) / 1e9)
    pll.figure("f_high_nom_ghz", at["high"](vreg_nom) / 1e9)
    pll.figure("f_low_3s_ghz", at["low"](hi3) / 1e9)
    pll.figure("f_high_3s_ghz", at["high"](lo3) / 1e9)
    pll.figure("f_low_worst_ghz", float(f_low_parts.max()) / 1e9)
    pll.figure("f_high_worst_ghz", float(f_high_parts.min()) / 1e9)
    pll.figure("reach_misses", misses)
    case_misses = 0
    for case, (case_vref, case_vreg_v) in cases.items():
        f_low, f_high = at["low"](case_vreg_v), at["high"](case_vreg_v)
        case_misses += int(f_low > F_LOW_MAX or f_high < F_HIGH_MIN)
        pll.figure(f"case_{case}_vref_v", case_vref)
        pll.figure(f"case_{case}_vreg_v", case_vreg_v)
        pll.figure(f"case_{case}_f_low_ghz", f_low / 1e9)
        pll.figure(f"case_{case}_f_high_ghz", f_high / 1e9)
    pll.figure("case_misses", case_misses)
    pll.figure("op_retries", retries)
    pll.simulation_figures(stats)

    if more.sensitivity:
        moves = []
        for block in MM_BLOCKS:
            for device, nfin in fins[block]:
                one_sigma = SIGMA_1FIN_V / np.sqrt(nfin)
                up = run_op(setup, "op_sens", op_body(setup, texts, {block: {device: one_sigma}}), start)[0] - vref_nom
                dn = run_op(setup, "op_sens", op_body(setup, texts, {block: {device: -one_sigma}}), start)[0] - vref_nom
                moves.append((max(abs(up), abs(dn)), block, device, up, dn))
        for size, block, device, up, dn in sorted(moves, reverse=True)[:12]:
            print(f"# sens {block}.{device}: vref {up * 1e3:+.2f} mV at +1 sigma, {dn * 1e3:+.2f} mV at -1 sigma")
            pll.figure(f"sens_{block}_{device.lower()}_mv", (up if abs(up) >= abs(dn) else dn) * 1e3)


if __name__ == "__main__":
    pll.bench_main(main, "mismatch")
