# The main loop: equations and chosen values

The loop of the flaxlock architecture (Main loop), closed first on behavioural blocks
(`benches/behav/`) and then on transistors. The arithmetic is `model/loop_gain.py`; the runs are
named beside each figure.

## Equations
Type-II sampled loop, written in the time error e = t(crossing of smp − smn) − t(sampling instant):

| part | law |
|---|---|
| detector | sampled voltage v_s = −S·e, S = d(smp − smn)/dt at the crossing (V/s) |
| pump | charge per reference cycle Gm·S·e·τp into vctrl (current Gm·(vsn − vsp) for τp) |
| filter | Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2/(C1 + C2))) |
| ring | de/dt = −(Kv/f0)·Δvctrl, Kv in Hz/V |
| sampling | the design arithmetic below takes half a reference cycle of delay, exp(−s T_ref/2); the pulsed pump delivers its charge within τp of the sampling instant, so the exact sampled loop that the rows read ("The model" below) is nearer exp(−s τp/2) (failure note 220) |

L(s) = Gm·S·τp·f_ref·(Kv/f0)·Z(s)·exp(−s T_ref/2)/s, and with Z ≈ R1 between zero and pole

  ω_c ≈ Gm·R1·S·τp·f_ref·(Kv/f0),  R1·C1 = 4/ω_c (zero at f_c/4),  R1·C2 = 1/(4 ω_c) (pole at 4 f_c).

The bandwidth row is the −3 dB point of H = L/(1 + L), about 1.6·f_c. The filter is placed from
f_c = 6.1 MHz; Gm is then set so that H's −3 dB point is 10.0 MHz, the middle of the row's 7–13 MHz
(the approximate ω_c reads about 7 % high against the exact crossing of L).

## Values for the behavioural loop (5.6 GHz, N = 14, tt)

| quantity | value | from |
|---|---|---|
| f_ref | 400 MHz | specification |
| S | 7.04 V/ns | 0.2 V differential peak of a sine at 5.6 GHz (behavioural out_buffer) |
| τp | 200 ps (400 ps in boost) | behavioural ss_pulser |
| Kv/f0 | 0.099 /V (Kv = 0.55 GHz/V) | behavioural ring: 0.10 /V at band centre, band 19 at 0.403 V |
| R1 | 5.0 kΩ | chosen: with Gm ≈ 150 µS, Gm·R1 ≈ 0.74 |
| C1 | 20.9 pF | R1·C1 = 4/ω_c, ω_c = 2π·6.1 MHz |
| C2 | 1.31 pF | R1·C2 = 1/(4 ω_c) |
| Gm | 148 µS at N = 14 (×14/N by nsel) | set for a 10.0 MHz −3 dB point |

`python3 model/loop_gain.py` gives, for this loop: f_c = 6.20 MHz, PM 59.9°, −3 dB at 9.99 MHz,
1.6 dB peaking; over a ±22 % gain product 7.76–12.31 MHz with PM ≥ 59.1°.

## The behavioural loop, closed
- Lock (run: `python3 benches/loop.py --corner tt --behav cgm_bias,ldo,ring,out_buffer,ss_pulser,ss_sampler,gm_pump,loop_filter`):
  band 19, vctrl preset 0.403 V, first phase error −40.7 ps; within ±10 ps 41 ns after the pump is
  enabled, mean phase error of the last 100 ns −2.7 ps (the sampler's 2.5 ps track time constant),
  no slip, locked = 1, spur −84 dBc, 5.600 GHz.
- Phase step (run: `python3 benches/behav/step.py --corner tt`, all eight blocks behavioural, 1 ps
  steps): a 10 ps reference step after 400 ns of lock; the linear loop above, fitted by its gain
  scale, matches at 0.98 of nominal: f_c 6.09 MHz, −3 dB 9.79 MHz, PM 60.0°; the largest gap between
  the measured response and the nominal linear loop is 2.9 % of the step.

The behavioural loop also showed two facts that the transistor loop inherits: the zero at f_c/4
leaves a tail of about 100 ns (a critically damped pair at ω_c/2), so a phase step takes about 300 ns
to settle within 1 ps; and with a 3 ps time step the trapezoidal rule moves a 5.6 GHz oscillator's
edges by about 0.3 ps as the step pattern changes, which is harmless for the ±10 ps lock test but
too coarse for fitting a step response, which needs 1 ps.

## Values for the transistor loop (5.6 GHz, N = 14)
Since failure note 251 R1 is 4.65 kΩ (C1 21 pF and C2 1.3 pF as blocks/loop_filter.sp holds them): the model
bench centred the loop on the measured gain over the five corners. What follows is the first
transistor loop's account, on R1 5 kΩ.

The filter was kept (R1 5.0 kΩ, C1 20.87 pF, C2 1.305 pF, each with rfac or cfac): the measured
product of S and Kv/f0 came out within 3 % of the behavioural loop's, so Gm·R1 needed no change.

| quantity | tt | over the five corners | run |
|---|---|---|---|
| S at band 5g6, 0.325 V (V/ns) | 4.78 | 4.53–5.13 | tuning |
| τp (ps) | 193.9 | 179.3–220.6 | blk_ss_pulser |
| Gm at N = 14 (µS) | 139.1 | 108.6–179.1 (Gm·R1 0.652–0.716) | blk_gm_pump |
| Kv/f0 over 0.15–0.50 V at band 5g6 (/V) | 0.150 | 0.136–0.160 | tuning |
| Kv/f0 in 50 mV steps (/V) | 0.116–0.172 | 0.101–0.183 | blk_ring |

With these, `model/loop_gain.py`'s figures() (the linear loop, not the edge-by-edge model of the
specification) gives at 5.6 GHz: tt f_c 5.84 MHz, −3 dB 9.33 MHz, PM 60.0°; over the corners
(R1, C1, C2 scaled by rfac, cfac) −3 dB 8.47–10.43 MHz, PM 57.7–60.0°; at tt over Kv/f0's local
extremes 7.21–10.76 MHz. These are design estimates, not the bandwidth row, which is the model
bench's and is pending. At N = 12 and 13 nsel raises Gm by 14/N while S falls with f0, so the
product holds to the extent that S ∝ f0 (the tap's slope is referenced to the ring's period).

## Swapping the behavioural blocks for transistors (tt, 5.6 GHz)
One block at a time, a commit a swap, each re-locked with `python3 benches/loop.py --corner tt
--behav <the blocks still behavioural>`:

| swap | block now on transistors | locked | mean error, last 100 ns | first error | spur | supply power |
|---|---|---|---|---|---|---|
| 1 | cgm_bias | 1 | −2.73 ps | −40.7 ps | −84.7 dBc | 0.11 mW |
| 2 | ldo (no ring current yet: the behavioural ring draws none from vreg) | 1 | −2.77 ps | −41.2 ps | −88.4 dBc | 0.37 mW |
| 3 | ss_pulser | 1 | −2.66 ps | −40.0 ps | −94.2 dBc | 0.37 mW |
| 4 | out_buffer (its tap is the slope-referenced triangle: S 4.8 V/ns against the behavioural 7 V/ns, so the loop runs at about 0.7 of its gain) | 1 | −1.86 ps | −40.8 ps | −85.8 dBc | 0.59 mW |
| 5 | ss_sampler | 1 | −4.16 ps | −40.1 ps | −87.1 dBc | 0.59 mW |
| 6 | gm_pump | 1 | −5.03 ps | −40.3 ps | −87.7 dBc | 0.68 mW |
| 7a | ring, first run (360 ns, 3 ps steps): locked, but slowly, from a preset 9 mV off (docs/failures/001) | 1 | −7.44 ps | −39.5 ps | −93.5 dBc | 3.85 mW |
| 7 | ring, with the preset refined (280 ns, 3.5 ps steps) (all eight blocks on transistors; loop_filter is ideal in both views) | 1 | −5.82 ps | −39.6 ps | −82.6 dBc | 3.85 mW |

## The model
`model/main_loop.py`, one function a block, in the time error e = t(crossing) − t(sampling
instant) of the Equations above. Its parameters are one dict p a corner, filled by the model bench's
block runs (`benches/model_blocks.py`) and noise runs (`benches/model_noise.py`) through
`benches/model.py`; the bench prints `rows(p)` and writes p to its run folder as params.json.

| block | as coded | from p (run) |
|---|---|---|
| ring | f = f_band(vctrl) + Kvdd·(vreg − vreg0), f_band the measured table interpolated (straight past its ends); Kv/f0 = (df/dvctrl)/f by central differences on the grid | `channels[N].f_hz[band]` on `vc_v` (band and neighbours, drift window, ≥ 7 points), `kvdd_hz_per_v`, `vreg_v` |
| reference | t_k = k·T_ref + delay_k + pulser_s_per_v·(vdd(t_k) − vdd) | `f_ref_hz`, `pulser_s_per_v` (ss_pulser) |
| sampler | v = v(e), the held vsp − vsn of the measured table (v ≈ −S·e), periodic in the ring's period where the table spans one, else straight to 0 at half a period past its ends | `channels[N].sampler` (ss_sampler fed the measured tap, the block runs); its zero (the switch's early opening, W1) is where the edge loop locks |
| pump | i = Gm·(vsn − vsp) = −Gm·v into vctrl for τp after each sampling instant, 2τp in boost | `gm_s` (signed), `tau_p_s`, `tau_p_boost_s` |
| loop_filter | exact for a constant current over an interval: Q = C1 v1 + C2 v2 grows as i·t; d = v2 − v1 relaxes to i·R1·C1/(C1 + C2) with τ = R1·C1·C2/(C1 + C2); also ∫v2 dt, for the ring's phase | `r1_ohm`, `c1_f`, `c2_f` (the corner's, with rfac, cfac) |
| ldo | vreg = vreg0 + PSR(f)·ripple (complex, interpolated over log f); its mean over an interval exact for a sine | `psr` (ldo with the real cgm_bias, ring load) |
| out_buffer | ckp's edge moves by buffer_s_per_v·(vdd(t) − vdd) | `buffer_s_per_v` |

**Edge by edge** (`edge_loop`): one step a reference cycle from lock (vctrl where the band gives
N·f_ref): e_k from the ring's phase at t_k, i from v(e_k), the filter over τp with i and over the
rest of the cycle without, the ring's phase advanced over each piece by f at the piece's mean vctrl
and mean vreg (exact where f is straight over the millivolts a cycle moves); optional ripple on vdd
(ring through the ldo, the sampling instant through the pulser, ckp through the buffer) and optional
white-FM ring jitter from a seeded generator, c = S_φ(f)·f²/(2 f0²) from the 1/f² part of the noise
runs' ring phase noise (which holds the ISF; flicker is not in the edge loop's jitter). It returns
e_k, vctrl, t_k and ckp's time error at each sampling instant. `step_response(p, N, step_s, cycles)`:
e's change from its locked value after the reference is delayed by step_s from lock, element 0 the
first sampling instant after the step (−step_s).

**Linear** (`open_loop_z`): the same cycle made linear, x = (v2, v1, y), x_next = A·x + B·e with A
and B taken from `loop_filter` itself, L(z) = −y/e at z = exp(j2πf/f_ref): the exact sampled loop of
the pulsed pump, which the edge loop matches. `open_loop_s` is the continuous L(s) above with the
half-cycle delay; it reads the −3 dB point about 4.5 % higher and the margin 2.3° lower than the
sampled loop, which behaves as a delay of τp/2 (docs/failures/220). The rows read the sampled loop.

**Rows** (`rows(p)`, worst over each set; a dict of floats: bw_mhz, bw_min_mhz, bw_max_mhz, pm_deg,
bw_nominal_mhz and pm_nominal_deg at the corner's own 5.6 GHz point, unstable_points, gain_points,
fc_min_mhz, fc_max_mhz, peaking_max_db, pm_boost_deg, lock_in_min_mhz, peak_over_slope_rad,
jitter_ps, jitter_nominal_ps, jitter_<source>_ps, ripple_jitter_pp_ps, ripple_phasor_pp_ps,
ripple_ring_pp_ps, ripple_worst_f_mhz; `python3 model/main_loop.py RUN/params.json` prints them with
the worst points and the bandwidth over parts of the set):
- bandwidth and phase_margin: −3 dB of H = L/(1 + L) and 180° + ∠L at |L| = 1, over the three
  channels, each channel's band and its neighbours, every vctrl of the drift window's grid (Kv/f0 and
  S there, S times the sampler's held-to-tap slope ratio at lock, as the pump sees it; S on a
  neighbour band as the channel band's times the frequency ratio, S ∝ f0), and R and
  C at ×0.8/×1/×1.2 of nominal apart (C1 and C2 together). Every resistor of R1's kind moves with
  R (the netlists have one rfac): the block runs measure gm_pump's Gm and ss_pulser's τp at rfac
  0.8, 1.0 and 1.2 at the corner's process, vdd and temperature (p["r_apart"]) and the model reads
  them at each R. Gm goes as 1/R (constant-gm), so Gm·R1 holds; τp was an R·C·ln2 delay, so the
  loop gain went as R (docs/failures/221), until ss_pulser's window became a delay of devices only
  (notes 240–243). Without r_apart in p the model scales the corner's Gm as 1/R and τp as R. An unstable loop (a
  closed-loop pole on or outside the unit circle, as with the pump's sign swapped) reads 0 MHz and
  a negative margin, and the jitter figures are then not printed (jitter_unstable_points instead). bw_mhz is whichever of bw_min_mhz and bw_max_mhz is nearer its limit (7, 13
  MHz).
- jitter, 1–200 MHz at 5.6 GHz, by source: the ring × |1 − H|²; the ldo's vreg noise through Kvdd
  to frequency and 1/(j2πf) to time, × |1 − H|²; the detector (sampler, pump, R1, referred to its
  input) and the reference path (ss_pulser) × |H|²; out_buffer direct; the worst over the 5.6 GHz
  gain set (jitter_ps) and at the corner's own point (jitter_nominal_ps).
  `model/plot_phase_noise.py RUN/params.json` draws them into docs/plots/phase_noise_<corner>.png.
- ripple_jitter: 5 mV peak on vdd at 41 points over 1–100 MHz, at 4.8 and 5.6 GHz, over each
  channel's gain set: ring path Kvdd·PSR·A/(f0·2πf)·|1 − H|, pulser pulser_s_per_v·A·|H|, buffer
  buffer_s_per_v·A, added by magnitude (the pulser's and buffer's are static sensitivities whose
  phase at the ripple frequency is not measured), p-p = 2 × peak; the phasor sum is printed beside.
  The ring's own path from vdd through its band and enable lines, which the logic drives from vdd,
  is not in the model, so ripple_jitter leaves it out.
- lock-in (no row): Kv·R1·Gm·v_peak·τp·f_ref, the frequency the proportional path moves at the
  sampler's peak (about f_c × peak/slope in radians, the architecture's ≈ 1.6·f_c); the least
  over the set, and peak/slope itself; pm_boost_deg, the least margin with 2τp. Edge by edge (on
  the fixture below) the loop locks without a slip from 1.01–1.28 times this offset when it starts
  between the characteristic's peaks; from beyond a peak, moving away from lock, it slips once at
  lower offsets, as any start near the unstable point does.

**Checks** (`python3 tests/model/test_model.py`, on a test fixture built from the tt values above,
`tests/model/fixture.py`, working tree of 2026-12-21): the continuous form equals loop_gain's
figures() (f_c 5.841 MHz, PM 60.04°, −3 dB 9.333 MHz); the sampled loop reads f_c 5.847 MHz,
PM 62.34°, −3 dB 8.912 MHz, within 0.5 % of the continuous form with a τp/2 delay; a 20 ps step edge
by edge agrees with the sampled loop within 0.04 % of the step and with loop_gain's Euler step within
0.3 %; 5 mV at 4 MHz gives 1.583 ps p-p edge by edge against 1.583 ps linear; the ring's white-FM
jitter edge by edge (seed 1, 40 000 cycles) 1.10 ps rms against 1.13 ps linear; with Gm negative the
loop is unstable, PM −118°, 0 MHz; the lock-in figure, 9.59 MHz, locks from 0.9 times it without a
slip (18 starts) and slips from every start at twice it. These are checks of the model on the
fixture, not the rows, which are the model bench's at each corner.

Not in the model yet: the pump pulse's start 22–27 ps after the sampling instant (about 0.05° at
f_c), the sampler's track time constant and the pump's compression (97 % at ±0.2 V, blk_gm_pump),
both of which only touch the characteristic's ends; the cold start, the FTL's mirror with latches
and multipliers, standby and the temperature sweep (the rows cold_start, wrong_harmonic,
standby_relock).

## The noise runs
`benches/model_noise.py` (`measure(setup, stats, p)`, step 2 of the model bench; by hand `python3
benches/model_noise.py --corner C`, which finds the 5.6 GHz band itself) adds to p the one-sided PSD
of each jitter source at 5.6 GHz (N = 14) on 10 kHz–1 GHz, 10 points a decade, and the ISF;
`model/main_loop.py` takes each through its transfer (the jitter row). The module's docstring has the
whole method; in short:

| source | run | p["noise"] |
|---|---|---|
| ring | vreg ideal at the corner's vreg (the ldo is its own source), trk at mid-travel, 1 fF on outp, outn. ISF: 49 triangular charge kicks (2 ps) in one 40 ns transient, one every 4 cycles: 14 phases a node at 2 fC on p1, p2 and outp, and 4 fC on p1 at 7 of them (linearity); each kick's edge delay against an unkicked run gives g(θ) = Γ(θ)/q_max per node, q_max = C·swing (C from an AC run of the held node); n1, n2, outn take their twin's g. At 24 phases of a cycle the six stage outputs are held at their transient values by sources and each source's noise current read per device (white at 1 GHz, flicker at 100 kHz): S_φ(f) = [Σ_nodes ⟨g²·S_w⟩ + Σ_devices (Σ_nodes ⟨g·√S_fl⟩)²]/(2πf)², ⟨ ⟩ over the cycle (Hajimiri–Lee, white through Γ_rms, flicker through each device's bias-weighted Γ_dc) | `ring_phase_rad2_per_hz` |
| ldo | vreg's output noise, the ldo on the real cgm_bias (its noise included), the ring as a noiseless conductance drawing its measured current | `ldo_v2_per_hz` |
| detector | gm_pump on (N = 14, inputs at 0.28 V, output held at vc_lock, bias from the real cgm_bias): output current noise S_I pulsed at duty d = τp·f_ref, white S_w·d and flicker ·d², over Gm·S·d; ss_sampler's track noise integrated to 10 THz (kT/C, a gm_pump's gate as load), held once a cycle, over S; R1's thermal noise through C1, C2 and back through the filter and pump, 4kT·R1·(ωC1)²/(1 + (ωR1C1)²)/(Gm·S·d)². As a time error at the detector's input | `detector_s2_per_hz` |
| buffer | the rising ckp edge: in a transient of ring and out_buffer, at 6 points of each stage's edge (xn, yn, ckp; from 5 % of its swing to its crossing) the path is held and the stage's injected noise current read as for the ring; a charge dq there moves the edge by dq/(C·slope): σ² per edge from the white part, sampled at f0 (2σ²/f0), plus flicker | `buffer_s2_per_hz` |
| reference path | ss_pulser's smp_pulse fall the same way (r1, r2, r3, r4, smp_pulse), sampled at f_ref | `ref_path_s2_per_hz` |

Runs: `python3 benches/model_noise.py --corner C --out build/mnoise/c2/C` at each corner, working tree
of 2026-12-21 (band and vctrl found by the module on an ideal vreg at the ldo's own vreg; at ff_cold
it takes band 12 where the tuning bench takes 13; S and τp from its own buffer and pulser runs).
Open-loop figures: the jitter row is the model's.

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| band, vctrl (V), vreg (V) | — | 18, 0.364, 0.5305 | 26, 0.323, 0.5551 | 26, 0.362, 0.5237 | 12, 0.327, 0.5647 | 12, 0.352, 0.5183 |
| ring f0 (GHz); power from vreg (mW) | 2.8 mW at tt | 5.605; 2.45 | 5.604; 2.23 | 5.606; 1.86 | 5.603; 3.79 | 5.604; 2.89 |
| Γ_rms p1 / p2 / outp | — | 0.40 / 0.70 / 0.54 | 0.37 / 0.69 / 0.55 | 0.36 / 0.69 / 0.50 | 0.47 / 0.61 / 0.61 | 0.49 / 0.61 / 0.62 |
| Γ_dc p1 / p2 / outp | — | −0.022 / −0.123 / −0.083 | 0.001 / −0.076 / −0.050 | −0.002 / −0.094 / −0.057 | −0.070 / −0.088 / −0.105 | −0.084 / −0.095 / −0.123 |
| q_max p1 / p2 / outp (fC) | — | 99 / 162 / 117 | 74 / 131 / 96 | 71 / 126 / 87 | 151 / 193 / 185 | 141 / 174 / 172 |
| g at 4 fC against 2 fC, rms (%) | linear | 1.3 | 1.8 | 1.7 | 0.9 | 0.8 |
| ring PN at 1 / 10 MHz (dBc/Hz) | — | −91.1 / −113.2 | −89.9 / −111.7 | −90.2 / −112.6 | −92.4 / −113.9 | −92.4 / −114.3 |
| ring FoM (dB) | ≤ −157 | −162.2 | −161.4 | −162.4 | −161.6 | −162.8 |
| ring 1/f³ corner (MHz) | — | 0.74 | 0.62 | 0.89 | 0.47 | 0.65 |
| free-running ring, 1–200 MHz (ps rms) | — | 0.99 | 1.16 | 1.09 | 0.88 | 0.86 |
| ldo at 1 MHz / mean 1–200 MHz (nV/√Hz) | ≤ 5 | 3.11 / 2.44 | 3.78 / 2.25 | 3.16 / 2.27 | 3.56 / 2.62 | 2.92 / 2.37 |
| detector floor at 1 MHz (dBc/Hz) | ≤ −105 | −118.0 | −116.2 | −117.5 | −117.7 | −119.2 |
| detector, input-referred 1–200 MHz (fs); pump / sampler / R1 (%) | — | 814; 33/33/34 | 968; 36/29/35 | 836; 34/29/37 | 847; 32/39/30 | 724; 31/38/31 |
| buffer per ckp edge; 1–200 MHz (fs) | 300 (0.3 ps) | 209; 56 | 280; 75 | 223; 60 | 261; 70 | 206; 55 |
| reference path per sampling instant; 1–200 MHz (fs) | (detector's 0.8 ps) | 149; 149 | 242; 241 | 188; 188 | 142; 142 | 107; 107 |
| CPU (s), with the band search | 4 CPU-minutes | 147 | 170 | 144 | 157 | 153 |

Through the model at tt (`python3 benches/model.py --corner tt --out build/mnoise/model_tt`, the
block runs' p, working tree of 2026-12-21; noise figures within 0.1 dB and 2 % of the run above):
jitter_ps 0.853 at the worst gain (nominal 0.690), of which ring 0.634, ldo 0.543, detector 0.162,
buffer 0.056, reference path 0.030 ps.

Checks at tt (scratch driver of the same functions, build/mnoise/chk): 48 bias points instead of 24
and 0.5 ps steps instead of 1 ps move the ring's PN at 1 MHz by less than 0.02 dB, and so does
reading the white noise at 10 GHz instead of 1 GHz; 12 points an edge
instead of 6 move the buffer and the reference path by 0.2 %; an edge window from 10 % or 2 % of the
swing instead of 5 % gives −8 % and +8 % (docs/failures/212). Kicking p1 alone and shifting its ISF
to the other stages read the ring 0.45 dB low (docs/failures/210). The ISF against a stochastic run
(build/mnoise/val/val.py, tt): a seeded white current (numpy seed 1, 3.4·10⁻²⁰ A²/Hz, 2 ps samples)
into p1 for 224 cycles, edge by edge against the noiseless run, spreads the phase by 0.95 of
⟨g²⟩·S_i/2 per cycle (223 increments, about ±10 %) and 0.86 / 0.70 of it over 4 / 16 cycles (fewer
independent increments, ±25–40 %). Not included: out_buffer's sampler
tap noise (the sampler is fed by ideal sources), the trk lines' divider noise (about 2 % of the ldo's
share in amplitude, ring.sp), cgm_bias's noise into ss_pulser (an ideal 10 µA; the pulser times
nothing from it) and gn's 500 kΩ bias resistor.

## The model bench's block runs
`benches/model_blocks.py` (measure(setup, stats), called by `benches/model.py`) fills p at its
corner from its own runs on the block netlists: a band search and f(vctrl) over the drift window
(cgm_bias, ldo, ring with trk at mid-travel, out_buffer with the loop's loads; each band a transient
of its own, docs/failures/200), S at the channel bands, Kvdd on an ideal vreg ±10 mV, ss_pulser's
τp and supply sensitivities, out_buffer's ckp edge against its own vdd (settled), the ldo's PSR
with the real cgm_bias and the ring's measured current as load, the held characteristic v(e) of
ss_sampler copies on the measured tap replayed at exactly N·f_ref, gm_pump's signed Gm at each nsel
(DC, pump_pulse high, vctrl at vc_lock, inputs about the sampler's held common mode), R1, C1, C2 of
the netlist's loop_filter by AC, and τp and Gm again with every resistor of R1's kind at rfac 0.8,
1.0 and 1.2 (p["r_apart"], beyond the shared schema; docs/failures/221). Its docstring gives the
conditions and the dict's schema. Runs: `python3 benches/model_blocks.py --corner C --out
build/mblk/C`, working tree of 2026-12-21 (06:43–06:53, on cgm_bias with the drift window
0.22–0.43 V at tt), one corner at a time, two ngspice processes each.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| drift window vth_lo–vth_hi (V) | 0.220–0.431 | 0.231–0.451 | 0.218–0.426 | 0.233–0.456 | 0.215–0.420 |
| vreg (V) | 0.5304 | 0.5569 | 0.5247 | 0.5627 | 0.5171 |
| bands for N = 12/13/14 | 9/14/18 | 17/22/26 | 17/22/26 | 3/8/12 | 3/8/12 |
| vc_lock N = 12/13/14 (V) | 0.302/0.320/0.360 | 0.339/0.328/0.300 | 0.307/0.324/0.341 | 0.306/0.304/0.340 | 0.285/0.308/0.361 |
| Kv/f0 in the window's 8 steps, channel bands (/V) | 0.145–0.189 (±13.2 %) | 0.133–0.162 (±9.7 %) | 0.135–0.181 (±14.6 %) | 0.138–0.173 (±11.2 %) | 0.150–0.208 (±16.2 %) |
| S at the channel bands (V/ns) | 4.08–4.91 (±9.2 %) | 3.88–4.65 (±9.0 %) | 3.85–4.59 (±8.8 %) | 4.42–5.28 (±8.8 %) | 4.35–5.16 (±8.5 %) |
| Kvdd N = 12/13/14 (GHz/V) | 7.84/8.97/10.05 | 6.99/8.06/9.25 | 9.90/11.33/**12.87** | 4.86/5.66/6.35 | 7.53/8.64/9.76 |
| ring's current from vreg, N = 14 (mA) | 4.61 | 4.05 | 3.56 | 6.66 | 5.54 |
| τp, in boost (ps) | 195.0, 390.9 | 222.0, 433.9 | 209.7, 412.7 | 190.7, 384.7 | 180.3, 366.6 |
| sampling instant, lat400, ckp edge per mV of own vdd (ps/mV) | −0.050, −0.066, −0.071 | −0.076, −0.100, −0.090 | −0.082, −0.102, −0.103 | −0.029, −0.041, −0.049 | −0.030, −0.041, −0.055 |
| PSR vreg/vdd at 1/10/30/50/100/200 MHz (dB) | −48.8/−48.2/−45.0/−42.0/−37.2/−34.1 | −40.7/−40.5/−39.4/−38.2/−36.7/−37.0 | −49.2/−48.4/−44.5/−41.3/−37.1/−36.0 | −46.7/−46.4/−44.4/−42.0/−37.6/−33.6 | −47.8/−47.4/−45.3/−42.7/−37.8/−32.6 |
| Gm N = 12/13/14 (µS) | 163.8/150.8/139.7 | 128.9/120.4/113.5 | 135.8/125.4/117.1 | 188.3/175.4/164.7 | 210.1/193.2/179.0 |
| pump current into vctrl at vsp = vsn, N = 12/13/14 (µA) | 1.06/0.79/0.20 | 0.10/0.23/0.60 | 0.06/−0.10/−0.26 | 3.89/3.83/2.79 | 2.57/2.10/1.09 |
| sampler's zero, e where v = 0, N = 12/13/14 (ps) | −5.97/−6.09/−6.13 | −9.42/−9.56/−9.69 | −9.15/−9.25/−9.38 | −4.12/−4.13/−4.20 | −4.02/−4.02/−4.04 |
| held slope −dv/de there, N = 12/13/14 (V/ns) | 4.30/4.67/4.94 | 4.06/4.37/4.62 | 4.01/4.33/4.65 | 4.54/4.92/5.32 | 4.57/4.84/5.27 |
| held common mode, N = 14 (V) | 0.293 | 0.308 | 0.329 | 0.245 | 0.272 |
| R1 (kΩ), C1, C2 (pF) | 5.0, 21.00, 1.300 | 6.0, 25.20, 1.560 | 6.0, 25.20, 1.560 | 4.0, 16.80, 1.040 | 4.0, 16.80, 1.040 |
| τp at rfac 0.8/1.0/1.2 (ps) | 164.6/195.0/225.1 | 167.1/194.6/222.0 | 157.1/183.5/209.7 | 190.7/228.2/265.6 | 180.3/216.2/251.9 |
| Gm N = 14 at rfac 0.8/1.0/1.2 (µS) | 168.0/139.7/119.9 | 158.8/132.1/113.5 | 169.7/138.2/117.1 | 164.7/139.8/121.7 | 179.0/148.9/127.8 |
| Gm·R1·S·τp·Kv/f0, channel bands, 8 vctrl steps each (W7) | 0.0992–0.1259 (±11.9 %) | 0.0897–0.1120 (±11.1 %) | 0.0919–0.1200 (±13.3 %) | 0.0880–0.1115 (±11.8 %) | 0.1015–0.1395 (±15.7 %) |
| f_ref × that / 2π (MHz) | 6.31–8.01 | 5.71–7.13 | 5.85–7.64 | 5.60–7.10 | 6.46–8.88 |
| CPU (s), simulated time (ns) | 159, 230 | 166, 230 | 200, 230 | 158, 230 | 196, 272 |

Over the five corners the gain product runs 0.0880–0.1395, ±22.6 %, against the architecture's
±22 % (W7), before R and C apart; Kv/f0 inside the drift window is ±9.7–16.2 % at each corner
against its ±4 % share (the bell of W3 is not flat between vth_lo and vth_hi; docs/failures/016).
With every resistor of R1's kind at rfac 0.8 and 1.2 (capacitors and transistors at the corner's),
Gm·R1·τp at N = 14 moves ×0.79–0.84 and ×1.16–1.22 (τp about as R^0.7, Gm as R^−0.8), as
docs/failures/221 finds. Kvdd at ss_cold, N = 14, is over the 12 GHz/V of the budget table, as
blk_ring reads it (12.64). The pump's current at vsp = vsn (not in p) is 2.8–3.9 µA at ff_hot,
which the loop cancels with about 4.5 ps of static phase error at 4.8 GHz (i/(Gm·S)); the held
common mode there is 0.24 V, below the 0.28 V of blk_gm_pump. The ideal-vreg runs' frequency at
the sweep's vreg agrees with N·f_ref within −34 to +56 ppm (f_ideal_nNN_ppm).

The table above is of the block runs before two changes that followed from the model: ss_pulser's
pump window of devices only (failure notes 240–243) and R1 4.65 kΩ (note 251). On them (`signoff sim
signoff/flaxlock.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 5`, working tree of
2026-12-21 at commit c24d8bb): τp 194.0 / 254.7 / 211.7 / 201.9 / 170.6 ps at tt / ss_hot / ss_cold
/ ff_hot / ff_cold, the same at rfac 0.8 and 1.2 within 0.1 ps; the model's bandwidth 7.84–11.75 /
7.27–11.49 / 7.49–10.94 / 8.22–11.70 / 8.41–12.61 MHz, phase margin ≥ 57.7 / 56.6 / 57.1 / 58.3 /
58.6°, jitter 0.77 / 0.90 / 0.93 / 0.63 / 0.65 ps, ripple 3.56 / 7.23 / 4.84 / 2.53 / 3.15 ps p-p.
The sign-off run's figures are the README's table.

## The model's acquisition half
The model bench (`benches/model.py` without `--loop`) adds, after the main loop's block and noise
runs, three sets of short block runs at its corner and two models on them. Figures below are from
the runs by hand at five corners on the working tree of 2026-12-21 (run folders named), made before
the CI run of this commit; the README's table holds the CI run's.

**The acquisition plant's runs** (`benches/model_acq_blocks.py`, build/acqb/CORNER): the ring on the
ldo and cgm_bias at every band code and five vctrl (0.15 V, vc_lo, the window's middle, vc_hi,
0.50 V); the trk cells' step (18–34 MHz), their settling in fast mode (24–67 ns) and their locked
ramps (6–20 µs up, 17–45 µs down) from the cells' slew-limiting part; the whole oscillator at 0, 25,
50, 75 and 100 °C on the channel bands (−69 to +59 ppm/°C); the standby current into vctrl over
0.15–0.50 V (at the corner and at 100 °C); gm_pump's assist currents over 0–0.70 V; vc_monitor's trips.

**The multipliers** (`model/mult.py`; parameters from `benches/model_mult.py`'s runs at each corner
on the netlist's blocks, cgm_bias on the corner and each multiplier on its own pin; build/mult/CORNER).
The multiplier is modelled edge by edge on ref25's and the divider's edges: a PFD with the measured
reset delay, the pump's UP and DN against vctrl, cp_filter as an exact difference equation, the
VCO's f(vctrl) with the ring standing still until vctrl reaches the cold-start run's vctrl at its
first edge, cp_div's short cycles and ratio, and cp_lock's measured threshold and count. Lock port's
rise / settled after en (µs), ×15 and ×17: tt 2.58 / 1.30 and 2.42 / 1.14; ss_hot 3.06 / 1.78 and
3.06 / 1.78; ss_cold 3.26 / 1.98 and 3.02 / 1.74; ff_hot 1.94 / 0.66 and 1.98 / 0.70; ff_cold 2.10 /
0.82 and 2.22 / 0.94. At tt, blk_cp_mult on transistors gave 2.50 / 1.26 and 2.42 / 1.14 µs
(docs/blocks.md): the model is 3.2 % (one ref25 period) slower at ×15 and equal at ×17. Lock is the
settling plus 32 events (1.28 µs); the settling ends on a tail that shrinks by about 0.77 per ref25
period, so both figures move in whole 40 ns steps with cp_lock's threshold (67 ps at tt; failure note
262) and with the ring's start (0.164 V at tt; note 260). blk_cp_mult ran on the 256-fin follower and
an ideal 10 µA; the model runs on the real bias (9.50 µA at each pin at tt) and the 384-fin follower:
on the model's tt parameters the 10 µA alone gives 2.58 / 2.50 µs, the 256-fin curve alone changes
nothing, both together 2.54 / 2.46 µs, each within one period of the transistor figures. Not modelled:
the pump's pulses reaching the VCO's bias through the shared ib diode (failure notes 142, 143), the
free filter's VCO running about 0.4 % faster (note 144), the bias filter's 0.4–1.8 mV error at en.
`clock_edges` adds 3 ps rms of jitter, the architecture's cp_mult budget (no run measures it).
Checks: `python3 tests/model/test_mult.py`.

**The latches** (`model/latch.py`; `benches/model_latch.py`, build/latchm/CORNER): sa_latch clocked by
a clock shaped by a cp_vco run made there, on out_buffer's own latch tap replayed, nominal devices and
mismatch seeds 1–8 bisecting in parallel in one transient: delay 14.7–26.5 ps, aperture 2.27–3.83 ps
(against the full deck's 2.25–4.08; at ss_cold 3.28 against 3.98 ps, failure note 269), offset 3σ
21.4–23.7 mV, no stray edge in 16 crossings, 60–85 CPU-s a corner. The latch's own noise is not
measured: a Gaussian time noise of aperture / 2.563 stands in for it.

**The cold start** (`model/acquire.py` on `model/seq.py`, the sequencer's mirror, which the logic bench
checks edge by edge against the RTL: 2236818 edges, 0 differences). 384 cold starts a corner: every
band code × N = 12, 13, 14 × vctrl from 0 V, 0.15 V, 0.50 V and vdd; the ring and filter through
`model/locked.py`, the latches on the multipliers' edges, vc_monitor sampled on ref25. On the final
logic and gm_pump (by hand, build/lead/acqcheck: the acquisition parameters of build/acq/CORNER with
the 3 ib/4 assist's): coldstart_us 10.0 (tt), 10.4 (ss_cold), 10.32 (ff_hot), 9.32 (ff_cold), and
19.68 µs at ss_hot, where one FLL rings on a coarse step read and fails (failure note 285); no
wrong-harmonic lock and no rise of lock with |phase| over 10 ps at any corner. The cold start took
three changes, each a note: the FLL's done rule and the start band (281, 282), the read window and
the first step by channel and direction (315, 306, 317), the 3 ib/4 assist (284, 310).

**Standby, lock-in and the locked sweeps** (`model/standby.py`, build/stby): 100 µs of standby at the
measured hold leakage (at 100 °C), ±5 °C, 492 wakes a corner at seeded phases and at the detector's
unstable point (notes 291, 293): relock_us 0.13–0.18 µs, wake error 2.6–5.0 MHz, no lol; the least safe
wake quiet count 200 (WAKEQ resets to 400: the lock flag 1.09–1.13 µs after wake); lock-in at the
weakest R and C 14.25–15.75 MHz (note 290); the locked 0 → 100 → 0 °C sweep: lol 0, trk never stepped;
the largest trk step: 1.78–2.23 ps. Not in it: vreg's step at wake (the ldo's tail, failure note 297).

## Standby on transistors
`benches/standby.py` (`make standby`: tt, build/standby_tt/, docs/plots/standby_tt.png) runs the loop
bench's whole transistor deck, locked at 5.6 GHz as the loop bench locks it, then holds standby for
400 reference cycles (1 µs: ring, out_buffer, ss_pulser and gm_pump en low; cgm_bias and the ldo on;
band and trk held; vctrl on the pump's high impedance), then wakes with the four enables rising 50 ps
after a reference edge's vdd/2 rise, boost high for 120 cycles, and runs 240 cycles. By hand at tt
(`python3 benches/standby.py --corner tt --out build/stbyt/tt`, on blocks/ldo.sp before its minimum load
and Cx): locked at 0.74 ps before standby; vctrl moved −0.066 mV over the standby; vdd drew 476 µW in
standby (ldo with the stopped ring 253, cgm_bias 115, gm_pump 108); vreg rose 33.9 mV in standby, so
the ring woke 263 MHz fast over the first reference cycle (failure note 296); the first phase error
after wake was +78.2 ps, within ±10 ps 7.5 ns after wake to the run's end, no slip; 4526 CPU-s for
1960 ns and 638777 time points. The plot is of that run. On the present ldo a check of 100 ns of
standby (build/stbyt/tt_short) found vreg 13.6 mV high in standby and 9.9 mV low at wake: the wake
slipped four cycles and was within ±10 ps 120 ns after wake (failure note 297).
