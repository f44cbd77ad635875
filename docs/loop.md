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
| sampling | half a reference cycle of delay, exp(−s T_ref/2) |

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
