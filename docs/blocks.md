# flaxlock blocks: figures against their budgets

Each block's deck in `benches/blocks/` prints its figures; the runs below are
`signoff sim signoff/flaxlock.toml blk_NAME --corner C` from the project's root (bench `blk_NAME`,
corner C), on the blocks as committed with this table, except where a row names another run.
Budgets are the flaxlock architecture's (Main loop budget table, Blocks) and the design review's
findings where they add one. "tt" is the typical corner; a range is over the corners run.
Figures a deck does not measure are said to be not measured.

## cgm_bias (34 devices): blk_cgm_bias at tt, ss_hot, ss_cold, ff_hot, ff_cold (build/w2/final_cgm, on the netlist of this commit)
vref carries a PTAT term whose slope follows the process (design review W2): a small tap of Rb
(cgm_ktap = 0.041) on the reference input's gate, a gain of 3.37, and a weak-inversion transconductor
whose tail comes from an slvt sensor (exp(−Vth/nUT): 167 / 276 / 419 nA at ss / tt / ff, 25 °C), so
the ff corners get more slope than the ss corners (cgm_bias's header; docs/failures/090, 160-162).
| figure | budget | tt | over the five corners |
|---|---|---|---|
| gm·Rb of the reference device (gm_rb) | constant (Gm·R1 ±3 %) | 1.905 | 1.890–1.905 |
| vref at the corner (V) | 0.53 ± 3 % at 25 °C, with the slope | 0.5310 | 0.5179–0.5619 |
| vref at 25 °C, the corner's process and vdd (V) | 0.53 ± 3 % | 0.5310 | 0.5281–0.5338 |
| vref slope (mV/°C) | about +0.3, following the process (W2) | 0.388 | 0.240 (ss_hot)–0.427 (ff_hot) |
| ib_pump slope (%/°C) | — | 0.327 | 0.255–0.359 |
| vth_lo / vth_hi (V) | 0.185 / 0.465 | 0.1854 / 0.4659 | 0.1808–0.1961 / 0.4544–0.4930 |
| power with its outputs (µW) | ≤ 200 (share of 0.7 mW) | 114 | 84–183 |
| vref within 1 % after the supply ramp (µs) | 0.3 (cold-start plan) | 0.30 | 0.21–0.43 |
The deck's ptat_mv now prints only the Rb tap's part (7.0–10.1 mV), not the whole slope term. Not
measured: mismatch (about 11.4 mV σ on vref by hand: the input pair 10.8 at a gain of 3.37, the slope
term's pair 2.6–4.3, the core's offset 0.5; ±3 % is not held at 3σ); the slope term's offsets move
the slope by about 0.02–0.04 mV/°C σ (by hand, scratch operating points), several tens of ppm/°C at
ss_cold, not simulated. Part of the slope's process dependence comes from Rd1 following rfac, which
the corners pair with the transistors. The reference amplifier's loop (crossover 65–298 MHz, phase
margin ≥ 56° at ff_cold) is from a scratch loop-break deck that is not committed.

## ldo (9 devices): blk_ldo at five corners (build/w2/final_ldo, with the cgm_bias of this commit)
With the real cgm_bias on the same supply; load: 4 mA plus a 5.6 GHz pulse train (0.7 pC a cycle),
the dropout copy 6 mA (the ring draws 3.6 mA at ss, 4.6 mA at tt, 5.9 mA at ff_cold: blk_ring).
| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| vreg (V) | 0.53 ± 3 % at 25 °C, with vref's slope | 0.5312 | 0.5569 | 0.5241 | 0.5666 | 0.5186 |
| dropout at 6 mA (mV) | ≤ 90 | 40.0 | 51.0 | 43.2 | 37.2 | 33.3 |
| PSRR 1/10/20/30/50/100 MHz (dB) | ≥ 35/35/24/19/14/8 | 50.1/49.2/47.4/45.4/42.2/37.5 | 40.6/40.4/40.0/39.3/38.1/36.7 | 47.5/46.9/45.4/43.7/40.7/36.4 | 54.4/52.9/49.9/47.3/43.7/39.3 | 48.9/48.4/47.2/45.8/43.0/38.1 |
| least margin to the Kvdd·PSR mask at 12 GHz/V (dB) | ≥ 0 | 14.5 | 5.7 | 12.2 | 18.2 | 13.7 |
| output noise, mean 1–200 MHz (nV/√Hz) | ≤ 5 | 2.27–2.38 over the five | | | | |
| 5 mV at 5 MHz on vdd, through the real vref: on vreg (µV) | (review case C4) | 16.0 | 46.9 | 21.4 | 9.8 | 18.2 |
| quiescent (µW) | 500 | 241 | 239 | 174 | 402 | 287 |
Output capacitor 1 nF, ideal: it sets the dominant pole and the PSR past the crossover; phase margin
69–80° from scratch loop-gain decks that are not committed (the deck shows no output-impedance
peaking at any corner).

## ring (91 devices, 12 trk cells): blk_ring at each corner (ideal vreg 0.53 V, trk at mid-travel); tuning (real ldo, cgm_bias with the PTAT vref, out_buffer; trk at mid-travel)
Runs: blk_ring `build/trk/ring5h` (tt, ss_hot, ss_cold) and `build/trk/ring5hff` (ff_hot, ff_cold), on the
twelve-cell ring of this commit (W4, W10); tuning `build/w2/final_tuning` (five corners), on the ring,
ldo and the cgm_bias (slope that follows the process) of this commit.

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| f band 0 at 0.15 V (GHz), tuning | ≤ 4.8 | 4.133 | 3.684 | 3.739 | 4.487 | 4.479 |
| f band 31 at 0.50 V (GHz), tuning | ≥ 5.6 | 7.337 | 6.335 | 6.252 | 8.792 | 8.467 |
| least band overlap (%), tuning | ≥ 30 | 56.3 | 55.9 | 61.8 | 43.2 | 53.8 |
| bands for 4.8 / 5.2 / 5.6 GHz, tuning | — | 9/14/18 | 17/22/26 | 17/22/26 | 3/8/12 | 3/8/13 |
| Kv/f0 over the channel bands (/V), tuning | ±9 % (R2) | 0.143–0.174 (±9.7 %) | 0.126–0.149 (±8.4 %) | 0.130–0.172 (±13.7 %) | 0.129–0.157 (±9.8 %) | 0.142–0.193 (±15.3 %) |
| Kv at 5.6 GHz (GHz/V), tuning | ~0.5–0.8 (design) | 0.884 | 0.778 | 0.840 | 0.810 | 0.959 |
| S over the channel bands (V/ns), tuning | S·τp ±9 % | 4.26–4.90 (±6.9 %) | 3.74–4.70 (±11.3 %) | 3.44–4.65 (±15.0 %) | 4.44–5.21 (±8.0 %) | 4.40–5.30 (±9.3 %) |
| drift of ring + ldo + cgm_bias at 4.8/5.2/5.6 GHz (ppm/°C), tuning | ≤ 150, aim 100 (W2) | −34/+6/+78 | −83/−45/+23 | −112/−74/−7 | −85/−39/−22 | −104/−65/−9 |
| drift for ±5 °C, worst channel (MHz), tuning | ≤ 4.2 (5 °C at 150 ppm/°C) | 2.21 | 2.12 | 2.78 | 2.27 | 2.64 |
| vreg and its slope (V; mV/°C), tuning | 0.53 ± 3 % at 25 °C; about +0.3 | 0.5305; 0.394 | 0.5569; 0.270 | 0.5250; 0.336 | 0.5624; 0.445 | 0.5173; 0.395 |
| Kv/f0 in 50 mV steps (/V), blk_ring | ±5 % over vctrl (R2) | 0.114–0.185 | 0.110–0.162 | 0.110–0.176 | 0.126–0.189 | 0.117–0.206 |
| Kvdd (GHz/V), blk_ring | ≤ 12 | 10.06 | 10.84 | **12.64** | 7.65 | 8.89 |
| power at 5.6 GHz (mW), blk_ring | 2.8 at tt | 2.43 | 1.93 | 1.93 | 3.10 | 3.11 |
| trk steps at 5.6 GHz, cells 1–12 (MHz), blk_ring | ≈ ¼ band step | 24.3–28.4 | 29.3–35.0 | 25.5–29.9 | 27.5–32.9 | 24.5–28.7 |
| mean trk step (% of the band step), blk_ring | ≈ 25 | 27.5 | 27.5 | 28.0 | 30.3 | 37.6 |
| trk steps at 4.8 GHz, first / mean (MHz), blk_ring | — | 19.0/20.4 | 21.5/23.3 | 19.1/20.4 | 20.9/22.5 | 18.6/19.9 |
| trk ramp 10–90 %, up / down (µs), blk_ring | ≥ 5 (locked) | 9.8/31.7 | 18.3/43.6 | 14.9/48.9 | 6.9/17.2 | 5.6/20.2 |
| trk settled within 1 MHz, up / down (µs), blk_ring | — | 13.6/51.9 | 27.9/70.7 | 21.5/79.6 | 10.1/28.3 | 7.9/33.9 |
| trk_fast, 0 to mid-travel: error at 0.2 / 2.5 / 12 µs (MHz), blk_ring | settled within 0.2 µs (W10) | −0.11/−0.11/+0.02 | −0.02/+0.19/+0.42 | −0.17/−0.14/+0.01 | +0.04/+0.04/+0.11 | +0.02/+0.02/+0.03 |
| hold leakage into vctrl at 0.15 / 0.325 / 0.50 V (pA), blk_ring | share of 0.28 nA | +261 / +2 / −9 | +431 / +14 / −15 | +173 / −10 / −56 | **+540** / +33 / +5 | +231 / +6 / −14 |

Whole range 3.68–8.79 GHz (tuning, build/w2/final_tuning), inside the decoder's 1.5–12 GHz. trk: twelve cells (K = 12; ring.sp's
header holds the arithmetic): from mid-travel, five cells each way hold the measured 0–100 °C drift
(+125.4 MHz at ss, 5.6 GHz; −72.1 MHz at ff, 4.8 GHz: scratch runs of the tuning sweep at 0 and 100 °C
on this ring with the earlier, process-independent vref slope, build/trk/scratch, not committed)
with one to spare each way; the margin at ss, 5.6 GHz was about 4 %. With vref's slope that follows
the process the drift is lower (at most 112 ppm/°C against 227), so the cells hold more; the 0–100 °C
sweep was not rerun. The trk_fast figures come from the cell lines' waveforms of a ring-stopped transient
forced into short ring runs (blk_ring's header), not from one 12 µs transient with the ring running.
The drift holds W2's 150 ppm/°C at every corner with vref's slope that follows the process
(docs/failures/090); the aim of 100 is missed at ss_cold (−112 at 4.8 GHz) and ff_cold (−104).
Missed: Kvdd at ss_cold (5 % over; the ldo's PSR margin covers it in the
supply budget); Kv/f0 flatness over vctrl (the split bias-offset varactor is not done:
docs/failures/016); hold leakage at vctrl = 0.15 V at 100 °C. A down step settles within 1 MHz only
after up to 80 µs (ss_cold); drift_trk holds 90 µs after each step (docs/failures/151). Not measured: phase noise and FoM (the
model bench's).

## out_buffer (33 devices): blk_out_buffer at each corner, driven by the real ring (twelve trk cells at 0) at about 5.6 GHz
Run: `signoff sim signoff/flaxlock.toml blk_out_buffer` at tt and at ss_hot, ss_cold, ff_hot, ff_cold
(-j 2), on the blocks of this commit.

| figure | budget | tt | over the five corners |
|---|---|---|---|
| duty of ckp / ckn (%) | 50 ± 3 | 50.23 / 50.21 | 49.33–50.23 |
| sampler tap v(Δt) at −90/−60/−30/−15/+15/+30/+60/+90 ps (mV) | sine-like | 8/−128/−154/−75/70/136/159/8 | shape alike at every corner |
| peak over slope (rad) | ≥ 0.8 (R8) | 1.59 | 1.57–1.60 |
| S at 5.6 GHz (V/ns) | steady (S·τp ±9 %) | 4.86 | 4.54–5.14 (±6 %) |
| tap differential peak / common mode (mV) | 150–250 / 250–350 | 217 / 310 | 200–231 / 268–339 |
| clock edge supply sensitivity, fast / slow (ps/mV) | ≤ 0.2 | 0.105 / 0.074 | 0.074–0.150 / 0.051–0.106 |
| power (mW) | 1.5 at tt | 0.224 | 0.197–0.250 |
| first stage jitter (fs) | 300 (whole buffer) | 73 | 47–129 |
The tap is a triangle whose slope is referenced to the ring's period (S ∝ f0), lagging inp − inn by a
quarter period plus 18–30 ps. Not measured: the jitter of the stages after the first.

## ss_pulser (30 devices): blk_ss_pulser at each corner (commit 7a15d5c)
lat400 moved from 45 to about 29 ps after the sampling instant (design review W8; 25 ps left q400
29.6 ps from the tap's edge at ss_hot: docs/failures/085); lat400's load is 3 fF, as in the loop.
| figure | budget | tt | over the five corners |
|---|---|---|---|
| sampling instant against vdd (ps/mV) | ≤ 0.2 | −0.046 | −0.076 to −0.026 |
| smp_pulse width (ps) | ≈ 20 | 24.6 | 19.5–33.3 |
| τp (ps) | 200, with S·τp ±9 % | 192.8 | **178.7–219.3** (about ±10 %) |
| boost ratio | 2 | 2.01 | 1.96–2.04 |
| lat400 after the sampling instant, 3 fF (ps) | ≈ 25 (W8) | 28.9 | 25.6–32.6 |
| pump_pulse start after the sampling instant (ps) | after smp_pulse falls | 24.6 | 22.1–27.1 |
| lat400 duty (%) | — | 49.1 | 49.0–49.2 |
| power without its ib (µW) | (detector 0.6 mW) | 2.7 | 2.2–3.7 |
Not measured: the pulser's in-band noise.

## ss_sampler (2 devices): blk_ss_sampler at each corner
| figure | budget | tt / over the corners |
|---|---|---|
| held against input at the sampling instant (slope gain) | follow 5.6 GHz within the pulse | 0.997–1.013 |
| peak over slope of the sampled characteristic (rad) | sine-like | 0.97–1.01 (5.6 GHz sine input) |
| switch opening before smp_pulse's vdd/2 fall (ps) | — | −5.4 at tt; −3.7 to −8.5 |
| droop over the cycle (mV) | small | < 0.34 |
| pedestal, common mode (mV) | common mode | −16 to −28 |
| kickback, differential (fC) | small | about 0.02 |
kT/C by hand only: about 2.0 mV differential, −126 dBc/Hz.

## gm_pump (45 devices): blk_gm_pump at each corner, fed by the real cgm_bias (commit 7a15d5c)
The assist currents come from one reference carrying ib/2, copied 1:1 up and down through 2-stack
mirrors, each switch parked beyond vctrl while off (design review W9).
| figure | budget | tt | over the five corners |
|---|---|---|---|
| Gm at N = 12/13/14 (µS) | 140 at N = 14, ×14/N | 163.1/150.0/139.1 | N = 14: 108.6–179.1 |
| Gm·N spread over nsel (%) | constant | 0.45 | 0.16–0.70 |
| Gm·R1 at N = 14 | ±3 % | 0.696 | **0.652–0.716** (−6/+3 %) |
| assist up / down at vctrl 0.325 V (µA) | ≥ 3 (W9) | 5.56 / −5.74 | 4.09–9.02 / −4.18 to −9.38 |
| least assist, up over 0–0.465 V, down over 0.185–0.465 V (µA) | ≥ 3 | 5.34 | 3.92–8.65 |
| up/down match at 0.325 V (%) | ≤ 5 (W9) | 3.1 | 2.2–3.9 |
| standby leakage into vctrl at 0.15 / 0.33 / 0.50 V (pA) | at the hold point ≤ 0.15 nA with the rest (W11) | 1.7 / −2.1 / −11.5 | **up to 129** / −3.0 to −1.5 / −80 to −8 |
| charge at vsp = vsn, vctrl 0.33 V (fC) | near zero | 0.21 | −0.02 to 0.71 |
| power with its ib (µW) | (detector 0.6 mW) | 113 | 77–201 |
The deck sets gmin = 1e-13 (30 fA a junction): without it the nsel = 2 sweep found no operating
point at ss_cold (docs/failures/084). Leakage at 0.15 V doubled (129 pA at ff_hot, from 64) with the
parked down switch; inside the drift window it fell. The assist's 2.2:1 spread over corners would set the
step of the decoder's two windows; the decode's step follows T_up instead (docs/logic.md, The decode's assist step).

## centring: blk_centring at five corners (cgm_bias, gm_pump, loop_filter, vc_monitor; flaxlock_ctrl's sequence in an ideal controller)
Run: `signoff sim signoff/flaxlock.toml blk_centring --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`
on the blocks of commit 45084b5 (build/logic2/cent_tt, cent_3c, cent_ss_cold). The controller follows
seq.sv cycle by cycle (the 3-cycle synchroniser, the 60 ns check and 400 ns detour (PRE_EXTRA 160
cycles, docs/failures/152) when the start is below vth_lo, T_up counted on ref25 edges, the down
phase T_up/2 + 8 cycles, the decode's step and step-back). Each cell: start at 0 V / start at
the upper rail.

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| centring done after MULT starts (µs) | within the multipliers' 4 µs (W9) | 2.86 / 3.42 | 3.26 / 3.94 | **4.08 / 5.40** | 1.90 / 1.78 | 2.18 / 2.42 |
| MULT start to vc_hi (µs) | ≤ 3.7 (W9) | 2.35 / 2.91 | 2.63 / 3.31 | 3.27 / **4.59** | 1.63 / 1.51 | 1.83 / 2.07 |
| T_up (clk_ref cycles) | — | 384 | 480 | 624 | 192 | 256 |
| centring error against the window's middle (mV) | ±10 (the logic bench's) | −4.5 / −4.9 | −7.9 / −8.5 | −3.5 / −6.7 | **−17.0 / −14.9** | −5.1 / −9.5 |
| assist step length, T_up × 31/256 (cycles) | — | 46 | 58 | 75 | 23 | 31 |
| assist step on vctrl (mV) | — | 28.5 | 30.2 | 28.5 | 28.7 | 28.6 |
| assist step at Kv at 5.6 GHz (MHz; Kv GHz/V) | 9.4–40.6 (decoder window) | 24.0 (0.841) | 20.3 (0.672) | 22.6 (0.792) | 22.1 (0.769) | 25.6 (0.895) |
| assist step over Kv where decodes run (MHz) | 9.4–40.6 | 19.3–26.2 | 15.5–24.0 | 17.2–26.6 | 17.0–25.3 | 19.2–29.7 |
| error after the step-back (mV) | — | −1.0 / −1.0 | −1.1 / −1.1 | −0.7 / −0.7 | −1.3 / −1.3 | −1.1 / −1.0 |

Kv: the tuning bench at five corners on the three-cell ring (commit 4d66973's blocks); the twelve-cell
ring's Kv at 5.6 GHz is 0.78–0.93 GHz/V (tuning, this commit), which moves the step by −8 to +8 %.
The error is negative because gm_pump's down current exceeds its up current by 2–4 % at 0.325 V and
8–11 % at 0.465 V, which the logic cannot see; the rest is the monitor's 40 ns sampling. At ss_cold
the centring ends after 4 µs, so there it sets the cold start, not the multipliers; the 400 ns detour
took 0.4 µs off every start from 0 V, and the rest is the assist ramps. At ff_hot from 0 V the error
moved from −7.4 to −17.0 mV with the shorter detour (T_up unchanged): the monitor's 40 ns sampling
lands at another phase on top of the pump's mismatch.

## loop_filter: blk_loop_filter at tt
R1 5 kΩ·rfac, C1 20.87 pF·cfac, C2 1.305 pF·cfac: |Z| 8.54 kΩ at 1 MHz, 4.72 kΩ at 6.1 MHz, 1.19 kΩ
at 100 MHz; phase lead at 6.1 MHz 62.8°.

## vc_monitor (74 devices): blk_vc_monitor at each corner
| figure | budget | tt | over the five corners |
|---|---|---|---|
| trip points (V) | 0.185 / 0.465 | 0.185 / 0.465 | the same within the 0.25 mV ramp step |
| offset 3σ, low / high comparator (mV) | small against 35 mV | 16.5 / 19.6 | 16.2–16.7 / 19.2–20.0 |
| charge onto vctrl per clock edge (aC) | a few aC | ≤ 0.0013 | ≤ 0.003 (the deck's resolution) |
| leakage into vctrl (pA) | share of 0.28 nA | 4.8 | up to 10.4 |
| power (µW) | share of 0.7 mW | 9.0 | 3.2–25.3 |

## sa_latch (27 devices): blk_sa_latch at each corner
| figure | budget | tt | over the five corners |
|---|---|---|---|
| aperture, 10–90 % of the sampling function (ps) | ≤ 5 | 2.77 | 2.25–3.61 |
| offset 3σ over 16 fixed seeds (mV) | ≤ 30 | 22.4 | 21.6–23.8 |
| decision time for 1 mV (ps); resolved within 2.67 ns | within a 375 MHz cycle | 55.6; 1 | 43–75; 1 at every corner |
| regeneration time constant (ps) | — | 2.15 | 1.64–2.97 |
| sampling point after clk's 50 % (ps) | — | 13.4 | 11.3–16.2 |
| power at 425 MHz (µW) | — | 1.78 | 1.41–2.40 |
The latch samples 11–16 ps after its clk, so q400 samples 56–61 ps after the detector's instant, not
45 ps: inside the quarter period, to be taken into the FTL's timing when ftlread is built.

## ref_div16 (4 kit flip-flops, 1 kit inverter): blk_ref_div16 at each corner (commit bb8a7eb)
| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| ref25 (MHz), over eight periods | 25 | 25.000 | 25.000 | 25.000 | 25.000 | 25.000 |
| duty (%) | 50 | 49.996 | 49.989 | 49.993 | 49.997 | 49.998 |
| power (µW) | a few | 1.83 | 1.62 | 1.58 | 2.20 | 2.11 |
The deck powers the divider up from 0 V with ref low, so it starts from whatever state the kit
flip-flops fall into; a ripple divider of toggle flip-flops has no wrong cycle. Solver: KLU with
chgtol 1e-19 (docs/failures/056-058). 3.4–4.8 minutes a corner on a loaded machine.

## cp_vco (the multiplier's VCO): blk_cp_vco at each corner (commit f61dc73 with the fix of docs/failures/101)
Open loop, vctrl from a source; each point a run with the frequency over the first 8 cycles after
100 ns; the low point runs to 300 ns (docs/failures/102).
| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| f at vctrl 0.10 V (MHz) | ≤ 300 | 205.6 | 216.0 | 194.4 | 232.8 | 204.2 |
| f at 0.15 / 0.20 / 0.25 V (MHz) | — | 326.2 / 445.8 / 552.2 | 308.9 / 400.1 / 483.8 | 309.3 / 422.5 / 523.6 | 348.0 / 461.9 / 564.6 | 344.2 / 481.2 / 597.8 |
| f at 0.50 V (MHz) | ≥ 550 | 724.7 | 681.5 | 686.2 | 766.9 | 735.2 |
| Kv 0.15–0.25 V (MHz/V) | — | 2260 | 1749 | 2143 | 2165 | 2537 |
| power at 0.20 V (mW) | with cp_mult ≤ 0.8 | 0.565 | 0.526 | 0.503 | 0.652 | 0.613 |
300–550 MHz is covered at every corner. The start-up replica of docs/failures/059 first leaked into
the bias filter at 100 °C through its switch's PMOS half (15–17 % slower at ss_hot and ff_hot); the
switch is now an NMOS alone, and the figures are back within 0.1 % of the VCO before the replica
(docs/failures/101). With en low the replica draws 16 × ib (about 0.17 mW: pending).

## cp_mult: blk_cp_mult at tt (cold start, both ratios)
Run: `signoff sim signoff/flaxlock.toml blk_cp_mult --corner tt --at ratio17=0,1 -j 2` on the cp_*
leaves of commit ddf695c (unchanged since): vdd from 0 V with en low, en at 0.3 µs, ref25 from
0.32 µs, 4.3 µs in all; about 3 h 10 min of CPU a run.

| figure | budget | ×15 (375 MHz) | ×17 (425 MHz) |
|---|---|---|---|
| lock port's rise after en (µs) | ≤ 4 | 2.50 | 2.42 |
| settled (last PFD pulse wider than reset delay + 50 ps) after en (µs) | — | 1.26 | 1.14 |
| clk frequency over 3.9–4.3 µs (MHz) | 375 / 425 | 374.98 | 425.01 |
| the same against N × 25 MHz (ppm) | — | −47 | +33 |
| ref25 to div at the last ref25 edge (ps) | — | −2 | −16 |
| power, vdd, over 3.9–4.3 µs (mW) | ≤ 0.8 | 0.575 | 0.570 |

The frequency window holds 140 clk cycles, 9.3 and 8.2 reference periods, so the ripple within a
reference period is left in the ppm figure; the phase at the last edge (−2 and −16 ps) shows the
loop locked. The lock port rose once and stayed high to 4.3 µs. Not run: ss_hot, ss_cold, ff_hot,
ff_cold (over 3 h a run: signoff/pending, budget-mult-lock); jitter (≤ 3 ps rms), the model's.
From a preset filter, ftlread's stage 3 at tt locked in 1.97 µs (×15) and 1.88 µs (×17) after en.
