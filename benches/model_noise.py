#!/usr/bin/env python3
"""model_noise: the noise runs of the model bench. The ring's impulse sensitivity function (ISF) from
charge kicks, .noise at the cycle's bias points, and the noise of the ldo, the detector, the buffer and
the reference path, each as a PSD on one frequency grid for model/ to take through its transfers.

measure(setup, stats, p) adds p["noise"] and p["isf"] (the schema of the model's parameter dict) for
the 5.6 GHz channel (N = 14: p["channels"]["14"]["band"] and ["vc_lock_v"], p["vreg_v"]) and prints
its figures. Run by hand (`python3 benches/model_noise.py --corner tt`, optionally --band B --vctrl V),
it finds the 5.6 GHz band itself on an ideal vreg at the ldo's own vreg, and writes noise.json in the
run folder. Conditions: the corner's process, vdd, temperature, rfac, cfac; nothing here reads another
bench's output.

Method, block by block (every PSD one-sided, on F_HZ = 1e4..1e9, 10 points a decade):
- ring (vreg held by an ideal source at the corner's vreg, so that the ldo's noise is its own source;
  trk at mid-travel, trk_fast low, outp and outn loaded with 1 fF each as in blk_ring).
  ISF: transient A runs the ring free; transient B is the same deck with triangular current kicks
  (KICK_WIDTH = 2 ps) into the true ring's three stage outputs p1, p2 and outp, one kick every
  CYCLES_PER_KICK cycles, N_PHASES phases a node spread over the cycle (theta = 0 at the rising zero
  crossing of outp - outn) with charge Q_KICK, and 2 Q_KICK on p1 at every other phase (the linearity
  check): 49 kicks in one transient, the nodes and sizes interleaved. The edge times of B less those of
  A make a staircase; each step (the mean delay over the edges from 1.5 cycles after a kick to the next
  kick, less the mean before it) is the kick's delay dt, dphi = -2 pi dt / T, and
  g(theta) = dphi / dq (rad/C) = Gamma(theta) / q_max, fitted per node with a Fourier series of
  ISF_HARMONICS harmonics. q_max = C * swing of the node, C the mean over the bias points inside
  10-90 % of its swing of an AC run (1 GHz) at the held bias points below. The complement ring's
  nodes n1, n2, outn (the same stages) take their twin's g shifted by their own lag behind it.
  .noise at the cycle's bias points: at K_BIAS phases of one cycle of transient A, the six stage
  outputs are held at their transient values by voltage sources (the loop broken); each source's
  current noise, per device, is the noise current injected into that node at that phase. White part
  S_w(theta) at F_WHITE (total less flicker), flicker per device at F_FLICKER (1/f in BSIM-CMG here).
  Hajimiri-Lee with the cyclostationary sources taken at their bias points:
    S_phi(f) = [ sum_nodes < g^2 S_w > + sum_devices ( sum_nodes < g sqrt(S_fl,dev) > )^2 ] / (2 pi f)^2
  (< > the mean over the cycle): white noise through the ISF's rms, flicker through its mean over the
  cycle weighted by each device's bias (Gamma_eff's dc term), each device's flicker coherent with itself
  over the cycle.
- ldo: vreg's noise PSD, the ldo on the real cgm_bias (vref, ib) on {vdd}, loaded by a noiseless
  conductance that draws the ring's measured current at vreg (ring-like load), every device's noise
  included (benches/blocks/ldo.sp's method).
- detector, referred to the detector's input as a time error (s^2/Hz):
  gm_pump (pump on, N = 14, inputs at VCM_PUMP, output held at vc_lock) output current noise S_I
  while pump_pulse is high, its bias from the real cgm_bias (its noise included); as a pulsed source
  of duty d = tau_p f_ref: flicker (slow against the pulse) S_fl (d)^2, white S_w d, over the
  detector gain Gm S d (A/s): S_e = (S_I - S_w)/(Gm S)^2 + S_w/(Gm^2 S^2 d), S_w the pump's white
  floor (the least S_I over 10 MHz-1 GHz), Gm the pump's small-signal gain at the same bias.
  ss_sampler: its differential track noise integrated to 10 THz (kT/C on its hold capacitance, with a
  gm_pump's input as the load), held once a reference cycle: S_e = 2 sigma_v^2 / (f_ref S^2).
  R1: its thermal noise in series with C1 reaches vctrl through C2; referred through the pump and
  filter: S_e = 4kT R1 (w C1)^2 / (1 + (w R1 C1)^2) / (Gm S d)^2.
  Not included: out_buffer's tap noise (the sampler is driven by ideal sources), the pulser's (its own
  row) and the assist currents (off in lock).
- buffer and reference path (edge timing): a transient gives the waveforms of each stage of the path
  to the edge (buffer: the ring and out_buffer, stages xn, yn, ckp of the rising ckp edge, with gn and
  the other side's gp, xp, yp, ckn also held; pulser: ref, stages r1, r2, r3, r4, smp_pulse of the
  smp_pulse fall); at M_EDGE bias points from EDGE_START of each stage's swing (from the rail it left,
  read within LOOKBACK) to its mid-swing crossing every node of the path is held at its transient
  value, and the stage output's injected noise current is read per device as for the ring. A charge dq in that window moves the stage's crossing by
  dq / (C slope) (C from an AC run at the crossing, slope from the transient), so per edge
    sigma_t^2 = sum_stages int S_w/2 dtau / (C slope)^2 (white),  flicker as for the ring;
  as a time error sampled once an edge (f0 for ckp, f_ref for the sampling instant), S_t = 2 sigma_t^2
  / f_edge + flicker. gn (the AC-coupled input, driven only by its 500 kohm bias resistor) adds
  4kT/500k: left out.

Figures (SI-derived units in the names), at the corner, for N = 14:
  ring_f0_ghz, ring_power_mw (vreg's power into the ring), isf_kicks, isf_gamma_rms_X, isf_gamma_dc_X,
  isf_qmax_X_fc (X = p1, p2, outp; p["isf"] holds p1's), isf_linearity_pct (rms difference of g between
  the two kick sizes, % of g's rms), isf_fit_residual_pct (the worst node's kicks about its fit),
  isf_plateau_spread_fs (median spread of the delays after a kick: the runs' edge noise), ring_pn_dbc_at_1mhz,
  ring_pn_dbc_at_10mhz, ring_fom_db (L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW)),
  ring_flicker_corner_mhz, ring_jitter_ol_fs (free-running ring's phase noise integrated 1-200 MHz, in
  time), ldo_vreg_v, ldo_noise_1mhz_nv, ldo_noise_mean_nv (rms mean density 1-200 MHz),
  ldo_noise_int_uv (1-200 MHz), ldo_jitter_ol_fs (through p's kvdd_hz_per_v, when given, open loop),
  detector_gm_us, detector_s_v_per_ns and detector_tau_p_ps (as used: p's, or by hand this module's
  buffer and pulser runs), detector_sampler_vn_uv (held differential rms), detector_floor_dbc_hz (at
  1 MHz, as the phase of f0), detector_jitter_fs (1-200 MHz, input-referred),
  detector_pump_pct, detector_sampler_pct, detector_r1_pct (shares of that), buffer_sigma_fs (per edge),
  buffer_jitter_fs (1-200 MHz), ref_sigma_fs, ref_jitter_fs (1-200 MHz); by hand also sim_time_ns and
  sim_steps. The ring's table at the bias points (noise_ring.txt), the kicks (noise_isf.txt) and each
  path stage's window, capacitance, slope and share (noise_paths.txt) stay in the run folder.
"""

import argparse
import concurrent.futures
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll  # noqa: E402

F_HZ = np.logspace(4, 9, 51)          # the model's grid: 10 points a decade
F_REF = 400e6
N_CHANNEL = 14
F_TARGET = N_CHANNEL * F_REF
K_BOLTZMANN = 1.380649e-23
BAND_LO, BAND_HI = 1e6, 200e6         # the jitter row's band

# ISF run
T_SETTLE = 2e-9        # the ring starts from its operating point; the varactor bias settles in 0.35 ns
STEP_ISF = 1e-12       # largest time step of the kick runs: 178 points a cycle at 5.6 GHz
KICK_NODES = ["xring.p1", "xring.p2", "outp"]   # the true ring's three stage outputs
TWIN = {"xring.p1": "xring.p1", "xring.p2": "xring.p2", "outp": "outp",
        "xring.n1": "xring.p1", "xring.n2": "xring.p2", "outn": "outp"}   # the complement ring's nodes
N_PHASES = 14          # kick phases a node at Q_KICK: 42 kicks, and 7 at 2 Q_KICK on p1 (49 in all)
Q_KICK = 2e-15         # about 2 % of q_max: delays of 0.1-1 ps, far above the runs' edge noise
CYCLES_PER_KICK = 4    # the amplitude settles within a cycle; 2-3 edges a plateau
KICK_WIDTH = 2e-12     # triangular pulse, short against the 178 ps period
ISF_HARMONICS = 6      # Fourier fit of g(theta) through a node's 14 phases (1.2 % from a 32-phase fit, tt)
K_BIAS = 24            # bias points a cycle for .noise
F_FLICKER = 1e5        # flicker read here (devices' 1/f is 1/f^1 with these models)
F_WHITE = 1e9          # white read here (the node held; at 10 GHz the ring's PN moves by 0.02 dB, tt)
# edge paths
M_EDGE = 6             # bias points from EDGE_START of a stage's swing to its crossing (12 gave the same within 0.2 %, tt)
EDGE_START = 0.05      # start of an edge's window (of the swing from its rail); 0.10 and 0.02 give -8 % and +8 % sigma (tt)
LOOKBACK = 50e-12      # a stage's transition and its rail are read within this of its crossing
STEP_EDGE = 0.5e-12    # buffer and pulser transients
VCM_PUMP = 0.28        # sampler's held common mode at the pump's input (blk_gm_pump's vcm)
BLOCKS = ["cgm_bias", "ldo", "ring", "out_buffer", "ss_pulser", "ss_sampler", "gm_pump"]
RING_NODES = ["xring.p1", "xring.p2", "outp", "xring.n1", "xring.n2", "outn"]
TRK_PINS = ["trkl"] * 6 + ["trkh"] * 6   # trk11..trk0: trk0..trk5 high, mid-travel (as tuning and blk_ring)


# ---------------------------------------------------------------- ngspice runs of our own (.noise, .ac)

def run_control(setup, name, body, control):
    """Run a deck whose .control section is given (no tran); return its log. Errors end the bench."""
    deck = setup.dir / f"{name}.sp"
    log = setup.dir / f"{name}.log"
    deck.write_text(f"* {name} at {setup.corner}\n{setup.header}{body}\n"
                    ".options sparse rshunt=1e12\n"       # KLU breaks .noise (known.md)
                    f".control\nset filetype=ascii\n{control}\n.endc\n.end\n")
    # stderr apart: ngspice's solver notes on stderr would split the echoed lines read from stdout
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.dir, env=setup.env,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log.write_text(done.stdout + "\n--- stderr ---\n" + done.stderr)
    failure = pll.ngspice_failure(done, done.stdout + "\n" + done.stderr,
                                  extra=r"no such vector|[Cc]an't find|singular matrix.*stop|iteration limit")
    if failure:
        raise pll.BenchError(f"ngspice failed in {deck}: {failure}")
    return done.stdout


def echoed(log, key):
    """The value of an `echo "key = value"` line of a log."""
    found = re.findall(rf"^{re.escape(key)} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise pll.BenchError(f"{len(found)} lines '{key} = ...' in the log")
    value = float(found[0])
    if not np.isfinite(value):
        raise pll.BenchError(f"{key} is not finite")
    return value


def read_raw(path):
    """An ASCII rawfile of real vectors: {name: array} (a repeated name keeps its first vector)."""
    if not path.exists():
        raise pll.BenchError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    values = np.array(" ".join(lines[lines.index("Values:") + 1:]).split(), dtype=float)
    table = values.reshape(-1, count + 1)[:, 1:]
    found = {}
    for index, name in enumerate(names):
        found.setdefault(name, table[:, index])
    return found


def noise_split(raw):
    """From one .noise raw (frequencies F_FLICKER..F_WHITE): the white current PSD at F_WHITE (total
    less every device's flicker) and each device's flicker PSD at F_FLICKER (A^2/Hz)."""
    f = raw["frequency"]
    i_lo, i_hi = int(np.argmin(abs(f - F_FLICKER))), int(np.argmin(abs(f - F_WHITE)))
    flicker = {name[len("onoise_"):-len("_1overf")]: float(v[i_lo]) ** 2
               for name, v in raw.items() if name.startswith("onoise_") and name.endswith("_1overf")}
    if not flicker:
        raise pll.BenchError("the .noise run lists no device flicker contributions")
    white = float(raw["onoise_spectrum"][i_hi]) ** 2 - sum(flicker.values()) * F_FLICKER / F_WHITE
    return max(white, 0.0), flicker


def forced_noise(setup, name, body, forced, points, outputs):
    """.noise with the nodes `forced` (list) held at each point's voltages (points: list of lists).
    outputs[k]: the nodes whose injected current to read at point k. Returns, per point, {node:
    (white, {device: flicker}, C_node)}; C_node from an AC run (1 GHz) of that node's source."""
    sources = [f"Vf{index} {node} 0 dc {points[0][index]:.6f} ac 0\nHf{index} hf{index} 0 Vf{index} 1"
               for index, node in enumerate(forced)]
    lines = []
    for k, volts in enumerate(points):
        lines += [f"alter Vf{index} dc = {volt:.6f}" for index, volt in enumerate(volts)]
        for node in outputs[k]:
            index = forced.index(node)
            tag = f"{name}_{k}_{index}"
            lines += [f"noise v(hf{index}) Vf{index} dec 1 {F_FLICKER:g} {F_WHITE:g} 1",
                      "setplot previous", f"write {tag}.raw", "destroy all",
                      f"alter @Vf{index}[acmag] = 1", f"ac lin 1 1e9 1e9",
                      f"let cn = abs(imag(i(Vf{index}))) / (2 * pi * 1e9)", f'echo "c_{tag} = $&cn"',
                      "destroy all", f"alter @Vf{index}[acmag] = 0"]
    log = run_control(setup, name, body + "\n".join(sources) + "\n", "\n".join(lines))
    result = []
    for k in range(len(points)):
        one = {}
        for node in outputs[k]:
            index = forced.index(node)
            tag = f"{name}_{k}_{index}"
            raw_path = setup.dir / f"{tag}.raw"
            white, flicker = noise_split(read_raw(raw_path))
            raw_path.unlink()
            one[node] = (white, flicker, echoed(log, f"c_{tag}"))
        result.append(one)
    return result


# ---------------------------------------------------------------- decks

def ring_body(setup, band, vctrl, vreg, kicks=""):
    """The ring alone on an ideal vreg, outp/outn with 1 fF each (blk_ring's load), trk mid-travel."""
    return "\n".join([
        setup.cells(BLOCKS),
        f"Vreg vreg 0 dc {vreg:.6f}",
        f"Vc vctrl 0 dc {vctrl:.6f}",
        "Ven en 0 dc {vdd}",
        "Vtrkh trkh 0 dc {vdd}",
        "Vtrkl trkl 0 dc 0",
        "\n".join(f"Vb{bit} b{bit} 0 dc {setup.vdd * ((band >> bit) & 1)}" for bit in (4, 3, 2, 1, 0)),
        "xring en vctrl b4 b3 b2 b1 b0 " + " ".join(TRK_PINS) + " trkl outp outn vreg 0 ring",   # trk_fast low
        "Cl_p outp 0 1f", "Cl_n outn 0 1f",
        "Cw_outp outp 0 {cw}", "Cw_outn outn 0 {cw}",
        kicks,
        ".ic v(outp)=0 v(outn)=0.5",
    ]) + "\n"


def ldo_body(setup, g_load):
    """cgm_bias and ldo on {vdd}; the ring as a noiseless conductance g_load (S) on vreg."""
    return "\n".join([
        setup.cells(BLOCKS),
        "Vdd vdd 0 dc {vdd} ac 1",
        "Ven en 0 dc {vdd}",
        "xbias en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd 0 cgm_bias",
        "Rpump ib_pump 0 30k", "Rsspd ib_sspd 0 30k", "Rbuf ib_buf 0 30k", "Rm375 ib_m375 0 30k",
        "Rm425 ib_m425 0 30k", "Rvlo vth_lo 0 10meg", "Rvhi vth_hi 0 10meg",
        "xldo en vref ib_ldo vreg vdd 0 ldo",
        f"Bload vreg 0 i={g_load:.6g}*v(vreg)",
        "Cw_vreg vreg 0 {cw}", "Cw_vref vref 0 {cw}",
    ]) + "\n"


def detector_body(setup, vctrl):
    """gm_pump on (N = 14) from the real cgm_bias, inputs at VCM_PUMP through the differential source
    Vdv, output held at vctrl (Vvc, its current read by Hvc); ss_sampler tracking (smp_pulse high),
    ideal inputs at VCM_PUMP, a second gm_pump (pump_pulse high) as its load."""
    return "\n".join([
        setup.cells(BLOCKS),
        "Vdd vdd 0 dc {vdd}",
        "Ven en 0 dc {vdd}",
        "Vn1 nsel1 0 dc {vdd}", "Vn0 nsel0 0 dc 0", "Vpp pp 0 dc {vdd}", "Vfu fu 0 dc 0", "Vfd fd 0 dc 0",
        "xbias en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd 0 cgm_bias",
        "Rsspd ib_sspd 0 30k", "Rldo ib_ldo 0 30k", "Rm375 ib_m375 0 30k", "Rm425 ib_m425 0 30k",
        "Rvlo vth_lo 0 10meg", "Rvhi vth_hi 0 10meg", "Cvref vref 0 1p",
        "Vdv dv 0 dc 0 ac 1",
        f"Ep vsp 0 vol='{VCM_PUMP} - v(dv)/2'",
        f"En vsn 0 vol='{VCM_PUMP} + v(dv)/2'",
        f"Vvc vco 0 dc {vctrl:.6f}",
        "Hvc svc 0 Vvc 1",
        "xpump en nsel1 nsel0 ib_pump vsp vsn pp fu fd vco vdd 0 gm_pump",
        "Vsm smp 0 dc {vdd}",
        f"Vip ip 0 dc {VCM_PUMP} ac 0",
        f"Vin in 0 dc {VCM_PUMP}",
        "xsamp smp ip in hsp hsn vdd 0 ss_sampler",
        f"Vvc2 vco2 0 dc {vctrl:.6f}",
        "xload en nsel1 nsel0 ib_buf hsp hsn pp fu fd vco2 vdd 0 gm_pump",
    ]) + "\n"


def pulser_body(setup, ref=None):
    """ss_pulser on {vdd} with an ideal 10 uA ib (it only ends it), loaded by an ss_sampler's switch
    gates (smp_pulse), 3 fF (lat400) and 1 fF (pump_pulse). ref: a 400 MHz pulse, or a DC value."""
    source = "pulse(0 {vdd} 100p 20p 20p 1230p 2500p)" if ref is None else f"dc {ref:.6f}"
    return "\n".join([
        setup.cells(BLOCKS),
        "Vdd vdd 0 dc {vdd}",
        "Ven en 0 dc {vdd}",
        "Vbst bst 0 dc 0",
        f"Vref ref 0 {source}",
        "Ipb vdd ibpu 10u",
        "xpul en bst ref ibpu smp_pulse pump_pulse lat400 vdd 0 ss_pulser",
        "Vsi si 0 dc 0.3",
        "xsamp smp_pulse si si hsp hsn vdd 0 ss_sampler",
        "Clat lat400 0 3f", "Cpmp pump_pulse 0 1f",
        "Cw_smp smp_pulse 0 {cw}",
    ]) + "\n"


def buffer_body(setup, band, vctrl, vreg, ring=True):
    """out_buffer with the tuning bench's loads; inputs from the ring (ring=True) or held at vreg/2."""
    lines = [setup.cells(BLOCKS), "Vdd vdd 0 dc {vdd}"]
    if ring:
        lines.append(ring_body(setup, band, vctrl, vreg).replace(setup.cells(BLOCKS), "")
                     .replace("Cl_p outp 0 1f", "").replace("Cl_n outn 0 1f", ""))
    else:
        lines += ["Ven en 0 dc {vdd}", f"Vop outp 0 dc {vreg / 2:.6f}", f"Von outn 0 dc {vreg / 2:.6f}"]
    lines += ["xbuf en outp outn ckp ckn smp smn latp latn vdd 0 out_buffer",
              "Cckp ckp 0 20f", "Cckn ckn 0 20f", "Csmp smp 0 3f", "Csmn smn 0 3f",
              "Clatp latp 0 3f", "Clatn latn 0 3f"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- pieces

def integrate(y, x):
    """Trapezoidal integral of y over x."""
    y, x = np.asarray(y, dtype=float), np.asarray(x, dtype=float)
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def band_integral(f, psd, lo=BAND_LO, hi=BAND_HI):
    """Integral of a PSD over lo..hi, log-log interpolated on the grid."""
    fine = np.logspace(np.log10(lo), np.log10(hi), 400)
    return integrate(np.exp(np.interp(np.log(fine), np.log(f), np.log(np.maximum(psd, 1e-300)))), fine)


def rising(t, v):
    return pll.crossings(t, v, 0.0, True)


def find_channel(setup, stats, vreg):
    """By hand only: the band whose frequency at 0.325 V is nearest 5.6 GHz (ring alone, ideal vreg),
    then vctrl for 5.6 GHz from a quadratic through 0.20, 0.325, 0.45 V in that band."""
    dwell, window = 0.85e-9, 0.6e-9
    bands = list(range(32))
    levels = {bit: [setup.vdd * ((band >> bit) & 1) for band in bands] for bit in (4, 3, 2, 1, 0)}
    body = ring_body(setup, 0, 0.325, vreg)
    for bit in (4, 3, 2, 1, 0):
        pairs = [(0.0, levels[bit][0])]
        for k in range(1, 32):
            if levels[bit][k] != levels[bit][k - 1]:
                pairs += [(T_SETTLE + k * dwell, levels[bit][k - 1]), (T_SETTLE + k * dwell + 20e-12, levels[bit][k])]
        body = body.replace(f"Vb{bit} b{bit} 0 dc {levels[bit][0]}",
                            f"Vb{bit} b{bit} 0 PWL(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pairs) + ")")
    data, run = pll.run_ngspice(setup, "noise_bands", body, ["v(outp)", "v(outn)"], 2e-12, T_SETTLE + 32 * dwell)
    stats.append(run)
    edges = rising(data["time"], data["v(outp)"] - data["v(outn)"])
    freq = []
    for k in bands:
        end = T_SETTLE + (k + 1) * dwell
        inside = edges[(edges >= end - window) & (edges <= end)]
        freq.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) > 1 else 0.0)
    band = int(np.argmin(abs(np.array(freq) - F_TARGET)))
    volts = [0.20, 0.325, 0.45]
    body = ring_body(setup, band, volts[0], vreg).replace(
        f"Vc vctrl 0 dc {volts[0]:.6f}",
        f"Vc vctrl 0 PWL(0 0.2 3n 0.2 3.02n 0.325 4.5n 0.325 4.52n 0.45 6n 0.45)")
    data, run = pll.run_ngspice(setup, "noise_vctrl", body, ["v(outp)", "v(outn)"], 2e-12, 6e-9)
    stats.append(run)
    edges = rising(data["time"], data["v(outp)"] - data["v(outn)"])
    f3 = []
    for end in (3e-9, 4.5e-9, 6e-9):
        inside = edges[(edges >= end - 0.9e-9) & (edges <= end)]
        f3.append((len(inside) - 1) / (inside[-1] - inside[0]))
    roots = [r.real for r in np.roots(np.polyfit(volts, np.array(f3) - F_TARGET, 2))
             if abs(r.imag) < 1e-9 and 0.1 <= r.real <= 0.55]
    if len(roots) != 1:
        raise pll.BenchError(f"band {band}: no single vctrl for {F_TARGET / 1e9:g} GHz ({f3})")
    return band, roots[0]


def kick_sources(plan, times):
    """One PWL current source a kicked node: triangular pulses of charge q into the node."""
    lines = []
    for index, node in enumerate(KICK_NODES):
        pairs = [(0.0, 0.0)]
        for (kicked, _, q), t in zip(plan, times):
            if kicked == node:
                pairs += [(t - KICK_WIDTH / 2, 0.0), (t, 2 * q / KICK_WIDTH), (t + KICK_WIDTH / 2, 0.0)]
        lines.append(f"Ikick{index} 0 {node} PWL(" + " ".join(f"{a:.9g} {b:.6g}" for a, b in pairs) + ")")
    return "\n".join(lines)


def fourier_fit(theta, values, harmonics):
    """Least-squares periodic fit; returns a function of theta."""
    def basis(x):
        x = np.atleast_1d(x)
        cols = [np.ones_like(x)]
        for n in range(1, harmonics + 1):
            cols += [np.cos(n * x), np.sin(n * x)]
        return np.stack(cols, axis=1)
    coeff, *_ = np.linalg.lstsq(basis(theta), values, rcond=None)
    return lambda x: basis(x) @ coeff


def isf_and_ring_noise(setup, stats, band, vctrl, vreg):
    """The kick runs, the bias points' .noise, and the ring's phase noise. Returns (isf dict, S_phi on
    F_HZ, figures dict)."""
    f_guess = 5.0e9   # slow guess: the runs are long enough for any 5.6 GHz band
    kicks = N_PHASES * len(KICK_NODES) + (N_PHASES + 1) // 2
    stop = T_SETTLE + (kicks * CYCLES_PER_KICK + 4) / f_guess
    vectors = ["v(outp)", "v(outn)"] + [f"v({node})" for node in RING_NODES if "." in node] + ["i(vreg)"]
    data, run = pll.run_ngspice(setup, "noise_isf_a", ring_body(setup, band, vctrl, vreg), vectors, STEP_ISF, stop)
    stats.append(run)
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    edges_a = rising(t, diff)
    edges_a = edges_a[edges_a > T_SETTLE / 2]
    period = float(np.mean(np.diff(edges_a[edges_a > T_SETTLE])))
    f0 = 1 / period
    keep = t > T_SETTLE
    power = -float(np.mean(data["i(vreg)"][keep])) * vreg
    # kicks (node, phase index, charge), the three nodes and both sizes interleaved over the run
    plan = []
    for k in range(N_PHASES):
        plan += [(node, k, Q_KICK) for node in KICK_NODES]
        if k % 2 == 0:
            plan.append((KICK_NODES[0], k, 2 * Q_KICK))
    first = int(np.searchsorted(edges_a, T_SETTLE))
    times = []
    for j, (_, k, _) in enumerate(plan):
        n = first + j * CYCLES_PER_KICK
        if n + CYCLES_PER_KICK >= len(edges_a):
            raise pll.BenchError("the unkicked run is too short for the kicks")
        times.append(edges_a[n] + (k + 0.5) / N_PHASES * period)
    data_b, run = pll.run_ngspice(setup, "noise_isf_b", ring_body(setup, band, vctrl, vreg, kick_sources(plan, times)),
                                  ["v(outp)", "v(outn)"], STEP_ISF, stop)
    stats.append(run)
    edges_b = rising(data_b["time"], data_b["v(outp)"] - data_b["v(outn)"])
    edges_b = edges_b[edges_b > T_SETTLE / 2]
    count = min(len(edges_a), len(edges_b))
    if abs(edges_b[0] - edges_a[0]) > period / 4 or count < first + len(plan) * CYCLES_PER_KICK:
        raise pll.BenchError("the kicked run's edges do not pair with the unkicked run's")
    delay = edges_b[:count] - edges_a[:count]
    edges_n = edges_a[:count]
    theta, g, spread = [], [], []
    bounds = list(times) + [edges_a[count - 1] + period / 2]
    for j, tk in enumerate(times):
        before_lo = bounds[j - 1] + 1.5 * period if j else T_SETTLE
        before = delay[(edges_n > before_lo) & (edges_n < tk)]
        after = delay[(edges_n > tk + 1.5 * period) & (edges_n < bounds[j + 1])]
        if len(before) < 1 or len(after) < 1:
            raise pll.BenchError(f"kick {j}: no edges to measure its delay")
        last = edges_b[edges_b < tk - KICK_WIDTH / 2][-1]     # the kicked run's own edge before the kick
        theta.append(2 * np.pi * ((tk - last) / period % 1.0))
        g.append(-2 * np.pi * (np.mean(after) - np.mean(before)) / period / plan[j][2])
        spread.append(np.ptp(after))
    theta, g = np.array(theta), np.array(g)
    g_fit, residual = {}, []
    for node in KICK_NODES:
        pick = np.array([kicked == node and q == Q_KICK for kicked, _, q in plan])
        g_fit[node] = fourier_fit(theta[pick], g[pick], ISF_HARMONICS)
        residual.append(np.sqrt(np.mean((g[pick] - g_fit[node](theta[pick])) ** 2) / np.mean(g[pick] ** 2)) * 100)
    large = np.array([q == 2 * Q_KICK for _, _, q in plan])
    small = np.array([kicked == KICK_NODES[0] and q == Q_KICK and k % 2 == 0 for kicked, k, q in plan])
    linearity = float(np.sqrt(np.mean((g[large] - g[small]) ** 2) / np.mean(g[small] ** 2)) * 100)
    (setup.dir / "noise_isf.txt").write_text(
        "node theta_rad q_c dphi_dq_rad_per_c\n" + "\n".join(
            f"{node} {a:.5f} {q:.3e} {c:.6e}" for (node, _, q), a, c in zip(plan, theta, g)) + "\n")

    # lags of the six nodes behind p1 (rising crossings of vreg/2), and the bias points
    t_ref = edges_a[-3]
    volts = {node: data[f"v({node})"] for node in RING_NODES}
    lag = {}
    for node in RING_NODES:
        cross = pll.crossings(t, volts[node], vreg / 2, True)
        cross = cross[(cross > t_ref - period) & (cross <= t_ref)]
        if len(cross) != 1:
            raise pll.BenchError(f"{node}: {len(cross)} rising crossings in the reference cycle")
        lag[node] = 2 * np.pi * ((cross[0] - t_ref) / period % 1.0)
    phases = 2 * np.pi * np.arange(K_BIAS) / K_BIAS
    points = [[float(np.interp(t_ref + ph / (2 * np.pi) * period, t, volts[node])) for node in RING_NODES] for ph in phases]
    noise = forced_noise(setup, "noise_ring", ring_body(setup, band, vctrl, vreg).replace(".ic v(outp)=0 v(outn)=0.5", ""),
                         RING_NODES, points, [RING_NODES] * K_BIAS)
    white = 0.0
    flick = {}
    for node in RING_NODES:
        twin = TWIN[node]
        g_node = g_fit[twin](phases - (lag[node] - lag[twin]))
        white += float(np.mean(g_node ** 2 * np.array([noise[k][node][0] for k in range(K_BIAS)])))
        devices = set().union(*(noise[k][node][1] for k in range(K_BIAS)))
        for dev in devices:
            amp = np.sqrt([noise[k][node][1].get(dev, 0.0) for k in range(K_BIAS)])
            flick[dev] = flick.get(dev, 0.0) + float(np.mean(g_node * amp))
    flicker = sum(value ** 2 for value in flick.values())    # (rad/s)^2/Hz at F_FLICKER
    rows = []
    for k in range(K_BIAS):
        rows.append(f"{phases[k]:.4f} " + " ".join(
            f"{points[k][j]:.4f} {noise[k][node][0]:.3e} {sum(noise[k][node][1].values()):.3e} {noise[k][node][2] * 1e15:.2f}"
            for j, node in enumerate(RING_NODES)))
    (setup.dir / "noise_ring.txt").write_text(
        "theta_rad then, for " + " ".join(RING_NODES) + ": v_V white_A2_per_hz flicker_at_100khz_A2_per_hz c_fF\n"
        + "\n".join(rows) + "\n" + "lags_rad " + " ".join(f"{lag[node]:.4f}" for node in RING_NODES) + "\n")
    s_phi = (white + flicker * F_FLICKER / F_HZ) / (2 * np.pi * F_HZ) ** 2

    # q_max of each kicked node: its capacitance (mean over the bias points inside 10-90 % of its
    # swing, from the AC runs) times its swing; Gamma = q_max * g
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    gammas = {}
    for node in KICK_NODES:
        v_node = volts[node][keep]
        swing = float(v_node.max() - v_node.min())
        j = RING_NODES.index(node)
        inside = [k for k in range(K_BIAS) if v_node.min() + 0.1 * swing < points[k][j] < v_node.max() - 0.1 * swing]
        c_node = float(np.mean([noise[k][node][2] for k in (inside or range(K_BIAS))]))
        q_max = c_node * swing
        gamma = g_fit[node](grid) * q_max
        gammas[node] = (float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma)), q_max)
    rms, dc, q_max = gammas[KICK_NODES[0]]
    isf = {"gamma_rms": rms, "gamma_dc": dc, "q_max_c": q_max, "kicks": int(len(plan))}
    figures = {"ring_f0_ghz": f0 / 1e9, "ring_power_mw": power * 1e3, "isf_kicks": len(plan)}
    for node in KICK_NODES:
        tag = node.split(".")[-1]
        figures.update({f"isf_gamma_rms_{tag}": gammas[node][0], f"isf_gamma_dc_{tag}": gammas[node][1],
                        f"isf_qmax_{tag}_fc": gammas[node][2] * 1e15})
    figures.update({"isf_linearity_pct": linearity, "isf_fit_residual_pct": float(max(residual)),
                    "isf_plateau_spread_fs": float(np.median(spread)) * 1e15,
                    "ring_flicker_corner_mhz": flicker * F_FLICKER / white / 1e6})
    return isf, s_phi, figures, f0, power


def edge_window(t, v, t_edge):
    """The stage's last mid-swing crossing at or before t_edge, the start of that transition (EDGE_START
    of the swing from the level it left, both read within LOOKBACK of the crossing, so that a slow
    drift of a resting node does not stretch the window) and the slope at the crossing."""
    lo, hi = float(v.min()), float(v.max())
    mid = (lo + hi) / 2
    crosses = np.concatenate([pll.crossings(t, v, mid, True), pll.crossings(t, v, mid, False)])
    crosses = np.sort(crosses[crosses <= t_edge + 1e-15])
    if not len(crosses):
        raise pll.BenchError("a stage does not cross before the edge")
    t_c = float(crosses[-1])
    up = np.interp(t_c + 1e-12, t, v) > mid
    before = (t >= t_c - LOOKBACK) & (t <= t_c)
    after = (t >= t_c) & (t <= t_c + LOOKBACK)
    rail = float(v[before].min() if up else v[before].max())
    swing = abs(float(v[after].max() if up else v[after].min()) - rail)
    starts = pll.crossings(t[before], v[before], rail + EDGE_START * swing if up else rail - EDGE_START * swing, up)
    if not len(starts):
        raise pll.BenchError("a stage has no start point within LOOKBACK of its crossing")
    dt = 0.5e-12
    slope = abs(np.interp(t_c + dt, t, v) - np.interp(t_c - dt, t, v)) / (2 * dt)
    return float(starts[-1]), t_c, slope


def edge_path_noise(setup, name, tran, chain, forced, t_edge, body_hold):
    """Timing noise of the edge at t_edge at the end of a chain of stages (see the module's text).
    tran: {vector: array} with "time" and v(node) of every forced node; chain: the stage outputs whose
    noise counts, in order. Returns (white sigma_t^2 per edge (s^2), flicker timing PSD times f (s^2),
    {node: details})."""
    t = tran["time"]
    windows, points, outputs = [], [], []
    for node in chain:
        t_s, t_c, slope = edge_window(t, tran[f"v({node})"], t_edge)
        windows.append((t_s, t_c, slope))
        t_edge = t_c          # the stage before crosses before this one
        for tau in np.linspace(t_s, t_c, M_EDGE):
            points.append([float(np.interp(tau, t, tran[f"v({other})"])) for other in forced])
            outputs.append([node])
    noise = forced_noise(setup, name, body_hold, forced, points, outputs)
    sigma2, flick, details = 0.0, {}, {}
    for s, node in enumerate(chain):
        rows = noise[s * M_EDGE:(s + 1) * M_EDGE]
        t_s, t_c, slope = windows[s]
        taus = np.linspace(t_s, t_c, M_EDGE)
        c_node = rows[-1][node][2]
        charge_slope = c_node * slope                 # C dv/dt at the crossing (A)
        white = np.array([row[node][0] for row in rows])
        sigma2_node = integrate(white / 2, taus) / charge_slope ** 2
        sigma2 += sigma2_node
        for dev in set().union(*(row[node][1] for row in rows)):
            amp = np.sqrt([row[node][1].get(dev, 0.0) for row in rows])
            flick[dev] = flick.get(dev, 0.0) + integrate(amp, taus) / charge_slope
        details[node] = {"c_ff": c_node * 1e15, "slope_v_per_ps": slope * 1e-12,
                         "window_ps": (t_c - t_s) * 1e12, "sigma_fs": np.sqrt(sigma2_node) * 1e15}
    flicker = sum(value ** 2 for value in flick.values()) * F_FLICKER
    return sigma2, flicker, details


def ldo_noise(setup, vreg_guess, i_ring):
    """vreg and its noise PSD on F_HZ (V^2/Hz): the ldo on the real cgm_bias, the ring as a
    conductance drawing i_ring at vreg."""
    control = "\n".join([
        "op", "let vr = v(vreg)", 'echo "vreg_v = $&vr"',
        f"noise v(vreg) vdd dec 10 {F_HZ[0]:g} {F_HZ[-1]:g}", "setplot previous", "write noise_ldo.raw"])
    log = run_control(setup, "noise_ldo", ldo_body(setup, i_ring / vreg_guess), control)
    raw = read_raw(setup.dir / "noise_ldo.raw")
    if len(raw["frequency"]) != len(F_HZ) or np.max(abs(raw["frequency"] / F_HZ - 1)) > 1e-6:
        raise pll.BenchError("the ldo's .noise grid is not F_HZ")
    return echoed(log, "vreg_v"), raw["onoise_spectrum"] ** 2


def ldo_vreg(setup, i_ring):
    """vreg at the corner under a ring-like load of i_ring at 0.53 V (for the runs by hand)."""
    log = run_control(setup, "noise_ldo_op", ldo_body(setup, i_ring / 0.53), "op\nlet vr = v(vreg)\necho \"vreg_v = $&vr\"")
    return echoed(log, "vreg_v")


def detector_noise(setup, vctrl):
    """The pump's output current noise PSD on F_HZ (A^2/Hz), its small-signal Gm (S) and the sampler's
    held differential noise variance (V^2)."""
    control = "\n".join([
        f"noise v(svc) vdv dec 10 {F_HZ[0]:g} {F_HZ[-1]:g}", "setplot previous", "write noise_pump.raw", "destroy all",
        "ac lin 1 1e5 1e5", "let gm = abs(v(svc))", 'echo "gm_s = $&gm"', "destroy all",
        "noise v(hsp, hsn) vip dec 10 1e6 1e13", "let vn = onoise_total", 'echo "sampler_vn_v = $&vn"'])
    log = run_control(setup, "noise_detector", detector_body(setup, vctrl), control)
    raw = read_raw(setup.dir / "noise_pump.raw")
    if len(raw["frequency"]) != len(F_HZ):
        raise pll.BenchError("the pump's .noise grid is not F_HZ")
    return raw["onoise_spectrum"] ** 2, echoed(log, "gm_s"), echoed(log, "sampler_vn_v") ** 2


def buffer_noise(setup, stats, band, vctrl, vreg, stop):
    """out_buffer's timing noise of the rising ckp edge; also S (smp - smn at its last rising crossing)
    and the ring's frequency in that run."""
    forced = ["xbuf.gn", "xbuf.xn", "xbuf.yn", "ckp", "xbuf.gp", "xbuf.xp", "xbuf.yp", "ckn"]
    vectors = ["v(outp)", "v(outn)", "v(smp)", "v(smn)"] + [f"v({node})" for node in forced]
    data, run = pll.run_ngspice(setup, "noise_buffer_tran", buffer_body(setup, band, vctrl, vreg), vectors, STEP_EDGE, stop)
    stats.append(run)
    t = data["time"]
    edges = pll.crossings(t, data["v(ckp)"], setup.vdd / 2, True)
    t_edge = float(edges[-2])
    diff = data["v(smp)"] - data["v(smn)"]
    taps = rising(t, diff)
    tap = taps[taps < t[-1] - 20e-12][-1]
    s_tap = (np.interp(tap + 1e-12, t, diff) - np.interp(tap - 1e-12, t, diff)) / 2e-12
    ring_edges = rising(t, data["v(outp)"] - data["v(outn)"])
    f_ring = (len(ring_edges[ring_edges > stop / 2]) - 1) / np.ptp(ring_edges[ring_edges > stop / 2])
    sigma2, flicker, details = edge_path_noise(setup, "noise_buffer", data, ["ckp", "xbuf.yn", "xbuf.xn"], forced, t_edge,
                                               buffer_body(setup, band, vctrl, vreg, ring=False))
    return sigma2, flicker, details, float(s_tap), float(f_ring)


def ref_noise(setup, stats):
    """ss_pulser's timing noise of the smp_pulse fall (the sampling instant), and tau_p."""
    forced = ["ref", "xpul.r1", "xpul.r2", "xpul.r3", "xpul.r4", "smp_pulse"]
    vectors = [f"v({node})" for node in forced] + ["v(pump_pulse)"]
    data, run = pll.run_ngspice(setup, "noise_pulser_tran", pulser_body(setup), vectors, STEP_EDGE, 7.6e-9)
    stats.append(run)
    t = data["time"]
    falls = pll.crossings(t, data["v(smp_pulse)"], setup.vdd / 2, False)
    t_edge = float(falls[falls > 5e-9][0])
    up = pll.crossings(t, data["v(pump_pulse)"], setup.vdd / 2, True)
    down = pll.crossings(t, data["v(pump_pulse)"], setup.vdd / 2, False)
    up = up[up > 5e-9][0]
    tau_p = float(down[down > up][0] - up)
    body = pulser_body(setup, ref=0.0).replace("Vref ref 0 dc 0.000000\n", "")
    sigma2, flicker, details = edge_path_noise(setup, "noise_pulser", data, ["smp_pulse", "xpul.r4", "xpul.r3", "xpul.r2", "xpul.r1"],
                                               forced, t_edge, body)
    return sigma2, flicker, details, tau_p


def measure(setup, stats, p, buffer_stop=6e-9):
    """Add p["noise"] and p["isf"] for the 5.6 GHz channel (N = 14) and print the figures.
    buffer_stop: length of the buffer's transient (16 ns by hand, where S comes from it: the tap's
    current reference settles in about 12-15 ns, blk_out_buffer)."""
    missing = [key for key in ("vreg_v", "r1_ohm", "c1_f", "channels") if key not in p]
    missing += [f"channels/{N_CHANNEL}/{key}" for key in ("band", "vc_lock_v")
                if key not in p.get("channels", {}).get(str(N_CHANNEL), {})]
    if missing:
        raise pll.BenchError(f"the noise runs need {', '.join(missing)} in p")
    ch = p["channels"][str(N_CHANNEL)]
    band, vctrl, vreg = int(ch["band"]), float(ch["vc_lock_v"]), float(p["vreg_v"])
    f_ref = float(p.get("f_ref_hz", F_REF))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ring_job = pool.submit(isf_and_ring_noise, setup, stats, band, vctrl, vreg)
        det_job = pool.submit(detector_noise, setup, vctrl)
        ref_job = pool.submit(ref_noise, setup, stats)
        buf_job = pool.submit(buffer_noise, setup, stats, band, vctrl, vreg, buffer_stop)
        isf, s_phi, figures, f0, power = ring_job.result()
        ldo_job = pool.submit(ldo_noise, setup, vreg, power / vreg)
        s_pump, gm, sampler_v2 = det_job.result()
        ref_sigma2, ref_flicker, ref_details, tau_p_own = ref_job.result()
        buf_sigma2, buf_flicker, buf_details, s_own, f_buf = buf_job.result()
        vreg_ldo, s_ldo = ldo_job.result()
    tau_p = float(p.get("tau_p_s", tau_p_own))
    if "s_v_per_s" in ch and "vc_v" in ch:
        s_tap = float(np.interp(vctrl, ch["vc_v"], ch["s_v_per_s"]))
    else:
        s_tap = s_own
    r1 = float(p["r1_ohm"])
    c1 = float(p["c1_f"])
    temp_k = float(p.get("temp_c", setup.temp)) + 273.15
    duty = tau_p * f_ref
    # detector, referred to its input as a time error
    band_w = (F_HZ >= 1e7) & (F_HZ <= 1e9)
    s_white = float(np.min(s_pump[band_w]))
    s_e_pump = np.maximum(s_pump - s_white, 0.0) / (gm * s_tap) ** 2 + s_white / (gm ** 2 * s_tap ** 2 * duty)
    s_e_sampler = np.full_like(F_HZ, 2 * sampler_v2 / (f_ref * s_tap ** 2))
    w = 2 * np.pi * F_HZ
    s_e_r1 = 4 * K_BOLTZMANN * temp_k * r1 * (w * c1) ** 2 / (1 + (w * r1 * c1) ** 2) / (gm * s_tap * duty) ** 2
    s_det = s_e_pump + s_e_sampler + s_e_r1
    s_buf = 2 * buf_sigma2 / f0 + buf_flicker / F_HZ
    s_ref = 2 * ref_sigma2 / f_ref + ref_flicker / F_HZ
    p["noise"] = {"f_hz": F_HZ.tolist(), "ring_phase_rad2_per_hz": s_phi.tolist(), "ldo_v2_per_hz": s_ldo.tolist(),
                  "detector_s2_per_hz": s_det.tolist(), "buffer_s2_per_hz": s_buf.tolist(), "ref_path_s2_per_hz": s_ref.tolist()}
    p["isf"] = isf

    def at(psd, f):
        return float(np.exp(np.interp(np.log(f), np.log(F_HZ), np.log(psd))))

    pn1 = 10 * np.log10(at(s_phi, 1e6) / 2)
    fom = pn1 - 20 * np.log10(f0 / 1e6) + 10 * np.log10(power / 1e-3)
    det_int = band_integral(F_HZ, s_det)
    out = dict(figures)
    out.update({
        "ring_pn_dbc_at_1mhz": pn1,
        "ring_pn_dbc_at_10mhz": 10 * np.log10(at(s_phi, 1e7) / 2),
        "ring_fom_db": fom,
        "ring_jitter_ol_fs": np.sqrt(band_integral(F_HZ, s_phi)) / (2 * np.pi * f0) * 1e15,
        "ldo_vreg_v": vreg_ldo,
        "ldo_noise_1mhz_nv": np.sqrt(at(s_ldo, 1e6)) * 1e9,
        "ldo_noise_mean_nv": np.sqrt(band_integral(F_HZ, s_ldo) / (BAND_HI - BAND_LO)) * 1e9,
        "ldo_noise_int_uv": np.sqrt(band_integral(F_HZ, s_ldo)) * 1e6,
        "detector_gm_us": gm * 1e6, "detector_s_v_per_ns": s_tap * 1e-9, "detector_tau_p_ps": tau_p * 1e12,
        "detector_sampler_vn_uv": np.sqrt(sampler_v2) * 1e6,
        "detector_floor_dbc_hz": 10 * np.log10((2 * np.pi * f0) ** 2 * at(s_det, 1e6) / 2),
        "detector_jitter_fs": np.sqrt(det_int) * 1e15,
        "detector_pump_pct": band_integral(F_HZ, s_e_pump) / det_int * 100,
        "detector_sampler_pct": band_integral(F_HZ, s_e_sampler) / det_int * 100,
        "detector_r1_pct": band_integral(F_HZ, s_e_r1) / det_int * 100,
        "buffer_sigma_fs": np.sqrt(buf_sigma2) * 1e15,
        "buffer_jitter_fs": np.sqrt(band_integral(F_HZ, s_buf)) * 1e15,
        "ref_sigma_fs": np.sqrt(ref_sigma2) * 1e15,
        "ref_jitter_fs": np.sqrt(band_integral(F_HZ, s_ref)) * 1e15,
    })
    if "kvdd_hz_per_v" in ch:
        s_phi_ldo = (float(ch["kvdd_hz_per_v"]) / F_HZ) ** 2 * s_ldo
        out["ldo_jitter_ol_fs"] = np.sqrt(band_integral(F_HZ, s_phi_ldo)) / (2 * np.pi * f0) * 1e15
    for name, value in out.items():
        pll.figure(name, value)
    (setup.dir / "noise_paths.txt").write_text(
        "buffer (ckp rising):\n" + "\n".join(f"  {k}: {v}" for k, v in buf_details.items())
        + "\nreference path (smp_pulse fall):\n" + "\n".join(f"  {k}: {v}" for k, v in ref_details.items())
        + f"\nbuffer run: ring at {f_buf / 1e9:.4f} GHz, S {s_own * 1e-9:.3f} V/ns; pulser run: tau_p {tau_p_own * 1e12:.1f} ps\n")
    return p


def main():
    setup = pll.Setup(__doc__.split("\n")[0])
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=None, help="the ring's band for 5.6 GHz (with --vctrl)")
    parser.add_argument("--vctrl", type=float, default=None, help="vctrl for 5.6 GHz in that band (V)")
    extra = parser.parse_args(setup.extra)
    if setup.signoff:
        raise pll.BenchError("by hand only: under signoff, benches/model.py calls measure() with its own p")
    rfac, cfac = pll.CORNERS[setup.corner][3:5]
    stats = []
    i_ring_guess = 4.6e-3     # blk_ring at 5.6 GHz, tt: only sets the ldo's load for vreg here
    vreg = ldo_vreg(setup, i_ring_guess)
    if extra.band is None or extra.vctrl is None:
        band, vctrl = find_channel(setup, stats, vreg)
    else:
        band, vctrl = extra.band, extra.vctrl
    r1, c1 = loop_filter_values()
    p = {"corner": setup.corner, "vdd_v": setup.vdd, "temp_c": setup.temp, "rfac": rfac, "cfac": cfac,
         "f_ref_hz": F_REF, "r1_ohm": r1 * rfac, "c1_f": c1 * cfac, "vreg_v": vreg,
         "channels": {str(N_CHANNEL): {"band": band, "vc_lock_v": vctrl}}}
    print(f"# {setup.corner}: band {band}, vctrl {vctrl:.4f} V, vreg {vreg:.4f} V (found by hand)")
    measure(setup, stats, p, buffer_stop=16e-9)
    pll.simulation_figures(stats)
    (setup.dir / "noise.json").write_text(json.dumps(p, indent=1) + "\n")


def loop_filter_values():
    """R1 and C1 of blocks/loop_filter.sp (nominal; the corner's rfac and cfac multiply them)."""
    text = (pll.ROOT / "blocks" / "loop_filter.sp").read_text()
    units = {"k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9, "meg": 1e6, "": 1.0}
    values = {}
    for key in ("lf_r1", "lf_c1"):
        found = re.search(rf"^\.param\s+{key}\s*=\s*([0-9.]+)(meg|k|p|f|n|)\b", text, re.M)
        if not found:
            raise pll.BenchError(f"no {key} in blocks/loop_filter.sp")
        values[key] = float(found[1]) * units[found[2]]
    return values["lf_r1"], values["lf_c1"]


if __name__ == "__main__":
    pll.bench_main(main, "model_noise")
