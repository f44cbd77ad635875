# flaxlock blocks: figures against their budgets

Each block's deck in `benches/blocks/` prints its figures; the runs below are
`signoff sim signoff/flaxlock.toml blk_NAME --corner C` from the project's root (bench `blk_NAME`,
corner C), on the blocks as committed with this table, except where a row names another run.
Budgets are the flaxlock architecture's (Main loop budget table, Blocks) and the design review's
findings where they add one. "tt" is the typical corner; a range is over the corners run.
Figures a deck does not measure are said to be not measured.

## cgm_bias (79 devices): blk_cgm_bias at tt, ss_hot, ss_cold, ff_hot, ff_cold (`signoff sim signoff/flaxlock.toml blk_cgm_bias --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 5`, run folder build/i28/blk_head, working tree of this commit)
vref carries a PTAT term whose slope follows the process (design review W2): a small tap of Rb
(cgm_ktap = 0.041) on the reference input's gate, a gain of 3.42, and a weak-inversion transconductor
whose tail comes from an slvt sensor (exp(−Vth/nUT): 172 / 269 / 395 nA at ss / tt / ff, 25 °C), so
the ff corners get more slope than the ss corners (cgm_bias's header; docs/failures/090, 160-162).
The core mirror and its copies, Nn1/Nn2 and the reference amplifier's pair and mirror are stacks of
four, for matching (failure note 320). The 45 nets inside the stacks carry no wire load yet (signoff/pending).
| figure | budget | tt | over the five corners |
|---|---|---|---|
| gm·Rb of the reference device (gm_rb) | constant (Gm·R1 ±3 %) | 1.951 | 1.941–1.951 |
| vref at the corner (V) | 0.53 ± 3 % at 25 °C, with the slope | 0.5304 | 0.5168–0.5602 |
| vref at 25 °C, the corner's process and vdd (V) | 0.53 ± 3 % | 0.5304 | 0.5270–0.5345 |
| vref slope (mV/°C) | about +0.3, following the process (W2) | 0.391 | 0.257 (ss_hot)–0.412 (ff_hot) |
| ib_pump slope (%/°C) | — | 0.330 | 0.259–0.361 |
| vth_lo / vth_hi (V) | 0.415 / 0.811 of vref (failure note 250) | 0.2201 / 0.4302 | 0.2145–0.2325 / 0.4191–0.4543 |
| output current change, pin 0.2 to 0.5 V (comp_pct, %) | — | 5.6 | 5.4–6.3 |
| power with its outputs (µW) | ≤ 200 (share of 0.7 mW) | 114 | 82–185 |
| vref within 1 % after the supply ramp (µs) | 0.3 (cold-start plan) | **0.32** | 0.22–0.46 |
| pin current and vref 3.9 µs after en fell (off_ib_na, off_vref_mv) | — | 0.11 nA, 251 mV | 0.02–5.2 nA, 110–351 mV |
The deck's ptat_mv prints only the Rb tap's part (7.1–10.2 mV), not the whole slope term. vref's
start-up is 0.02–0.03 µs slower than with single-device mirrors (0.30 µs at tt before the stacks).
Mismatch (benches/mismatch.py, 40 fixed-seed parts a corner, build/i22/mismatch_*): vref σ 10.2 / 7.1 /
9.9 / 14.4 / 13.0 mV at tt / ss_hot / ss_cold / ff_hot / ff_cold (30.1–45.1 with single 10-fin
mirrors, failure note 320); no part of the 40 misses 4.8 or 5.6 GHz. The bench's fixed cases a and b
(offsets on the slope term's seven devices only) hold vraw at the supply at ff_hot through the
sensor's tap on vraw (vref 0.702 and 0.695 V, band 0 at 5.01 and 5.00 GHz; `python3
benches/mismatch.py --corner ff_hot`, build/i28/mm_final_ff_hot, on this block with the inner nets' wire loads of
failure note 321, which leave its operating point as it is): row mismatch_cases, on
signoff/pending with its attempts (failure note 321). The 3σ ends now use σ's 95 % upper bound (at
ff_hot 18.7 mV against 15.2 for vreg; band 0 at 4.740 GHz; at ss_cold band 31 at 5.641 GHz,
build/i28/mm_final_ss_cold). vreg's ±3 % at 25 °C is still not held at 3σ (budget-vref-mismatch on
signoff/pending). Not simulated on the stacks: the slope term's offsets move the slope (about
0.02–0.04 mV/°C σ by hand before them, several tens of ppm/°C at ss_cold). Part of the slope's
process dependence comes from Rd1 following rfac, which the corners pair with the transistors.
The two loops (loop gain by Tian's double injection, cgm_bias into the ldo with the mismatch bench's
loads; scratch AC runs, build/i28/scratch): the core loop, broken at pg, 20.0 / 23.0 / 19.1 / 23.2 /
19.7° of phase margin at tt / ss_hot / ss_cold / ff_hot / ff_cold; the reference amplifier's, broken
at Nva's gates, 10.8 / 50.8 / 7.8 / 48.4 / 5.4°. After 20 nA drawn from fb, fb rings at 345 / 274 /
467 MHz at tt / ss_cold / ff_cold and loses only a quarter to a third of its amplitude a cycle at
ff_cold, while vraw overshoots 2.4 / 0 / 4.1 / 0 / 6.1 % (scratch transients). Cff across Rd1 keeps
the cold corners stable: without it the stacked pair's gate capacitance on fb made the
amplifier oscillate at tt, ss_cold and ff_cold (vraw 30–61 mV peak to peak).

## ldo (10 devices): blk_ldo at five corners (`signoff sim signoff/flaxlock.toml blk_ldo --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1`, run folder build/ldo/blk_after212, working tree of 2026-12-21, with its cgm_bias)
With the real cgm_bias on the same supply; load: 4 mA plus a 5.6 GHz pulse train (0.7 pC a cycle),
the dropout copy 6 mA (the ring draws 3.6 mA at ss, 4.6 mA at tt, 5.9 mA at ff_cold: blk_ring).
| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| vreg (V) | 0.53 ± 3 % at 25 °C, with vref's slope | 0.5304 | 0.5558 | 0.5244 | 0.5635 | 0.5175 |
| vreg − vref (mV) | — | −0.6 | +0.1 | −1.2 | +1.7 | −0.4 |
| dropout at 6 mA (mV) | ≤ 90 | 33.0 | 42.7 | 36.0 | 30.0 | 27.2 |
| PSRR 1/10/20/30/50/100 MHz (dB) | ≥ 35/35/24/19/14/8 | 58.9/48.2/46.4/44.7/41.7/37.2 | 47.5/39.7/39.2/38.6/37.7/36.5 | 54.0/46.2/44.8/43.2/40.4/36.3 | 54.6/49.3/47.4/45.7/42.9/38.9 | 58.4/47.9/46.3/45.0/42.4/37.8 |
| least margin to the Kvdd·PSR mask at 12 GHz/V (dB) | ≥ 0 | 13.5 | 5.0 | 11.5 | 14.6 | 13.2 |
| output noise, mean 1–200 MHz (nV/√Hz) | ≤ 5 | 2.31–2.42 over the five | | | | |
| 5 mV at 5 MHz on vdd, through the real vref: on vreg (µV) | (review case C4) | 6.4 | 5.9 | 15.1 | 13.1 | 14.8 |
| quiescent (µW) | 500 | 269 | 266 | 195 | 447 | 321 |
| Zout at 100 kHz / largest to 1 GHz (Ω) | no peaking | 0.46/1.31 | 0.93/2.07 | 0.42/1.27 | 0.85/1.81 | 0.39/1.15 |
| vreg in standby, ring stopped (V) (standby deck of benches/model_acq_blocks.py, build/ldo/lk_final_*) | regulated | 0.5388 | 0.5949 | 0.5307 | 0.6026 | 0.5237 |
On the stacked cgm_bias of failure note 320 (build/i22/blk_ldo_*): vreg within 3 mV of the table's, PSRR
at ss_hot 0.2–0.9 dB lower (margin to the mask 4.4 dB there), the other corners within 0.4 dB.
Output capacitor 1 nF, ideal. Cx (10 pF) in series with Rx: Rx sets the gain above 2.2–5 MHz only, so the
amplifier keeps its DC gain (about 20) and the pass gate can reach vdd when the load is gone; Zout rises from
its DC value to the level it held flat before (1.30 Ω tt, 2.08 Ω ss_hot) and no higher. The phase margins
69–80° are from before Cx (about 2–5° less by hand, not rerun). Minimum load Nbl = 4 × ib (29–58 µA), more
than the pass device leaks with its gate at the amplifier's top (31.5 µA at ff_hot): before it, vreg rose to
0.66–0.73 V in standby (docs/failures/272) and the ring's varactor leakage into vctrl a hundredfold. Against
the table before (build/w2/final_ldo): PSR margin at ss_hot 5.0 dB (was 5.7), dropout 6–8 mV lower, quiescent
20–45 µW higher. Open: at 100 °C the standby vreg still sits 39–41 mV above vref (the pass gate within 40 mV
of vdd, the mirror out of saturation), and the current into vctrl at the hold point is −180 to −320 pA at the
hot points against W11's 0.15 nA; with an ideal vreg = vref it is still −135 pA at ff_hot and −189 pA at
ff_cold's process at 100 °C, so the rest is the ring's varactor bias (docs/failures/300–304). The ring
restarts on a vreg up to 20 mV low, with a 130–210 ns tail (note 304; build/ldo/wr_final_tt, wr_final_ss_hot).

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
after up to 80 µs (ss_cold); drift_trk holds 90 µs after each step (docs/failures/151). Phase noise and FoM are the model bench's noise runs
(docs/loop.md, "The noise runs": FoM −161.4 to −162.8 dB, −89.9 to −92.4 dBc/Hz at 1 MHz).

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
quarter period plus 18–30 ps. Not measured here: the jitter of the stages after the first. The first stage's
73 fs above is from a ring-stopped .noise; the model bench's noise runs read the whole buffer's ckp edge by
the edge-window method (206–280 fs an edge, docs/loop.md "The noise runs"): the two methods are not comparable.

## ss_pulser (40 devices, lat400's resistor): blk_ss_pulser at each corner (working tree of 2026-12-21)
lat400 moved from 45 to about 29 ps after the sampling instant (design review W8; 25 ps left q400
29.6 ps from the tap's edge at ss_hot: docs/failures/085); lat400's load is 3 fF, as in the loop.
The pump window τp is made of devices only (always-on PMOS stacks charging a MOS capacitor, a trip
inverter, NOR(latn, z)): it follows no resistor, so Gm·R1·τp holds when R moves apart from C
(docs/failures/221). The RC window it replaced (commit 7a15d5c) gave τp 178.7–219.3 ps over the
corners and 162.7 / 222.8 ps at tt with rfac 0.8 / 1.2. Failed tries: docs/failures/240–243.
| figure | budget | tt | over the five corners |
|---|---|---|---|
| sampling instant against vdd (ps/mV) | ≤ 0.2 | −0.046 | −0.076 to −0.026 |
| smp_pulse width (ps) | ≈ 20 | 24.6 | 19.5–33.3 |
| τp (ps) | 194, opposite to the rest of the gain product | 193.7 | 170.3–254.3 (ss_hot 254.3, ss_cold 211.2, ff_hot 201.6, ff_cold 170.3) |
| τp at tt with rfac 0.8 / 1.2 (ps, by hand) | does not follow R | 193.66 / 193.69 | — |
| τp against vdd (ps/mV) | — (loop gain only) | −0.21 | −0.33 to −0.13 (−0.15 to −0.08 %/mV) |
| boost ratio | 2 (1.95–2.05) | 2.00 | 1.97–2.03 |
| lat400 after the sampling instant, 3 fF (ps) | ≈ 25 (W8) | 28.6 | 25.4–32.3 |
| pump_pulse start after the sampling instant (ps) | after smp_pulse falls | 24.5 | 21.9–27.0 |
| lat400 duty (%) | — | 49.1 | 49.0–49.2 |
| power without its ib (µW) | (detector 0.6 mW) | 3.9 | 3.0–5.5 |
With the rest of the gain product S·Kv/f0·Gm·R1 of the model snapshot of 2026-12-21 (mean of the
three channels against tt: ss_hot 0.775, ss_cold 0.885, ff_hot 0.90, ff_cold 1.155), the product
with this τp is 0.94–1.02 of tt's over the corners (with the RC window: 0.88–1.07, and ±20 % more
with R apart). The doubled-wire run at tt: τp 202.6 ps, boost ratio 1.93 (open).
Mismatch by hand at tt (delvtrand 20 mV/√nfin on each device of the window, numpy seeds 1–10, scratch
decks in build/taup/mc): τp σ 5.2 ps (2.7 %); the RC window 4.8 ps (2.5 %).
Not measured here: τp against vdd in boost. The pulser's timing noise is the model bench's noise runs'
(reference path, 107–242 fs a sampling instant, docs/loop.md "The noise runs").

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

## gm_pump (45 devices): blk_gm_pump at each corner, fed by the real cgm_bias (`signoff sim signoff/flaxlock.toml blk_gm_pump --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1`, run folder build/gm/pump_final, working tree of 2026-12-21)
The assist currents come from one reference carrying 3 ib/4 (failure note 310: ib/2 before, for a
centring from the rail within the multipliers' settling), copied 1:1 up and down through 2-stack
mirrors, each switch parked beyond vctrl while off (design review W9).
| figure | budget | tt | over the five corners |
|---|---|---|---|
| Gm at N = 12/13/14 (µS) | 140 at N = 14, ×14/N | 163.1/150.0/139.1 | N = 14: 108.6–179.1 |
| Gm·N spread over nsel (%) | constant | 0.45 | 0.16–0.70 |
| Gm·R1 at N = 14 | ±3 % | 0.696 | **0.652–0.716** (−6/+3 %) |
| assist up / down at vctrl 0.325 V (µA) | ≥ 3 (W9) | 8.34 / −8.58 | 6.14–13.53 / −6.25 to −14.01 |
| least assist, up over 0–0.465 V, down over 0.185–0.465 V (µA) | ≥ 3 | 8.00 | 5.88–12.97 |
| up/down match at 0.325 V (%) | ≤ 5 (W9) | 2.8 | 1.9–3.5 |
| standby leakage into vctrl at 0.15 / 0.33 / 0.50 V (pA) | at the hold point ≤ 0.15 nA with the rest (W11) | 1.7 / −2.1 / −11.5 | **up to 128** / −3.0 to −1.5 / −93 to −8 |
| charge at vsp = vsn, vctrl 0.33 V (fC) | near zero | 0.20 | −0.01 to 0.72 |
| power with its ib (µW) | (detector 0.6 mW) | 121 | 82–215 |
The deck sets gmin = 1e-13 (30 fA a junction): without it the nsel = 2 sweep found no operating
point at ss_cold (docs/failures/084). Gm, Gm·R1, the charge and the hold-point leakage are those of the
ib/2 assist (the assist is off in lock); its copies draw whether on or off, so the block's power rose
by 8 µW at tt, in standby too; the 0.50 V leakage at ss_hot grew from −80 to −93 pA with the 3-fin up
switch (both switches at 3 fins lost two operating points, failure note 311). The assist's 2.2:1
spread over corners would set the step of the decoder's two windows; the decode's step follows T_up
instead (docs/logic.md, The decode's assist step).

## centring: blk_centring at five corners (cgm_bias, gm_pump, loop_filter, vc_monitor; flaxlock_ctrl's sequence in an ideal controller)
Run: `signoff sim signoff/flaxlock.toml blk_centring --corner ss_cold` and `--corner tt,ss_hot,ff_hot,ff_cold -j 1`
on the 3 ib/4 assist and the drift window 0.415–0.811 vref (run folders build/gm/cent2_ss_cold,
build/gm/cent2_4c; working tree of 2026-12-21). The controller follows seq.sv cycle by cycle (the
3-cycle synchroniser, the 60 ns check and 400 ns detour when the start is below vth_lo, T_up counted
on ref25 edges, the down phase T_up/2 + 8 cycles). Each cell: start at 0 V / start at the upper rail.

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| centring done after MULT starts (µs) | within the multipliers' settling (W9; 3.0–3.3 µs at ss, model/mult.py) | 1.86 / 1.82 | 1.88 / 2.02 | 2.52 / 2.88 | 1.36 / 0.96 | not measured (note 313) / 1.36 |
| T_up (clk_ref cycles) | — | 160 / 160 | 176 / 192 | 272 / 272 | 80 / 80 | — / 112 |
| centring error against the window's middle (mV) | ±10 (the logic bench's) | −6.2 / +2.2 | −2.1 / −1.9 | −1.2 / +0.1 | −1.8 / −2.9 | — / **−10.1** |
| assist step length, T_up × 46/256 (cycles) | — | 28 / 28 | 31 / 34 | 48 / 48 | 14 / 14 | — / 20 |
| assist step on vctrl (mV) | — | 26.0 / 26.0 | 24.0 / 26.5 | 27.3 / 27.3 | 26.1 / 26.1 | — / 27.7 |
| assist step at the Kv where decodes run (MHz) | 9.4–40.6 (decoder window) | 17.6–23.9 | 12.3–21.0 | 16.5–25.5 | 15.4–23.0 | 18.5–28.7 |

Before the 3 ib/4 assist (the ib/2 assist on the same window, signoff/pending's earlier row) the
centring took 1.70–3.66 µs from 0 V and 1.52–4.50 µs from the rail; at ss_cold from the rail it set the
cold start (failure note 284). The ss_hot step lengths are floor(T_up × 46/256), not read from the log.
At ff_cold the start from 0 V stops the solver 3.5 ns after the C_PRE to C_DN edge at xb.ng (failure
note 313; cause not found). The monitor's 40 ns sampling moves the centring's rest by ±20 ns × I/C:
±11 mV at ff_cold with the larger current (±7 mV at ib/2), which the −10.1 mV from the rail there shows.
The logic page's arithmetic for the step (docs/logic.md, "The decode's assist step") with the new
currents gives 7.9–27.8 MHz at ASSIST_K 46 (ff_hot's low end under the decoder's 9.4 MHz, failure note
312), where these transistor runs give 12.3 MHz at the least.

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

### sa_latch on the multiplier's own clock edge (design review L4): blk_sa_latch_mult at each corner
Run: `signoff sim CONFIG blk_sa_latch_mult --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1`, CONFIG a
configuration that includes signoff/flaxlock.toml and adds the bench (`name = "blk_sa_latch_mult"`,
`deck = "benches/blocks/sa_latch_mult.sp"`, `minutes = 20`), on the working tree of 2026-12-21 (sa_latch as
committed; cp_vco with its working copy's 384-fin follower), run folder build/latch/run5. One
sa_latch clocked by the whole cp_vco at a fixed vctrl set to 375 MHz (its own ring, NAND and clock
driver; the clk port's 10 fF and cp_div's clock pins as 1.5 fF, which gives the real divider's edge
within 0.3 ps at tt); inputs ideal complementary 0..vdd trapezoids with the latch tap's 10–90 % time,
measured in the same deck on out_buffer driven by an ideal 5.6 GHz ring. One transient a corner,
stopped after every clock cycle to read q and set the next input; 2 ps maximum step. The offsets use
blk_sa_latch's own mismatch deviates of seeds 1–8, so each seed compares one to one.

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold | blk_sa_latch, 20 ps edges: tt; five corners |
|---|---|---|---|---|---|---|---|
| clk 10–90 % rise / fall at the latch (ps) | — | 84.9 / 67.8 | 127.8 / 96.0 | 106.5 / 84.0 | 79.5 / 65.4 | 63.2 / 52.6 | 20 / 20 (ideal) |
| clk frequency (MHz) | 375 | 375.1 | 374.8 | 375.1 | 375.0 | 375.1 | — |
| latch tap 10–90 % (ps), out_buffer into 3 fF | — | 32.0 | 46.9 | 40.5 | 27.1 | 23.8 | — |
| aperture, 10–90 % of the sampling function (ps) | ≤ 5 | 2.91 | 4.08 | 3.98 | 2.49 | 2.25 | 2.77; 2.25–3.61 |
| sampling point after clk’s vdd/2, step method (ps) | — | 19.7 | 27.3 | 26.6 | 16.1 | 14.9 | 13.4; 11.3–16.2 |
| sampling instant on the tap, sample_delay (ps) | — | 19.7 | 27.4 | 26.6 | 16.1 | 15.1 | — |
| offset, nominal devices (mV) | — | 0.03 | 0.03 | 0.03 | 0.03 | 0.03 | — |
| offset 3σ over seeds 1–8 (mV) | ≤ 30 | 22.0 | 22.9 | 21.4 | 23.9 | 22.0 | 21.9 (seeds 1–8), 22.4 (1–16); 21.6–23.8 (1–16) |
| q’s turns in the ±2 ps sweeps, rising / falling crossing | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 1 | 1 / 1 | 1 / 1 | — |
| width over which q is not a clean function of the sign (ps) | — | 0.0 | 0.0 | 0.4 | 0.0 | 0.0 | — |
| L4 run: tap crossings (120 samples, 11.9 ps a sample, 1.2 ps rms jitter) | — | 16 | 16 | 16 | 16 | 16 | — |
| stray edges per crossing | 0 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | — |
| the same for an ideal sign sampler of that jittered tap | — | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | — |
| decisions unlike the ideal sampler | — | 0 | 0 | 0 | 0 | 0 | — |
| q glitches inside a cycle, whole run | 0 | 0 | 0 | 0 | 0 | 0 | — |
| simulated time (ns) / time points (thousands) | — | 858 / 502 | 859 / 484 | 858 / 491 | 859 / 508 | 858 / 522 | — |
The multiplier's edge is slow and corner-dependent: 63.2–127.8 ps 10–90 % rising at the latch, against
the 20 ps of blk_sa_latch (cp_vco's comment quotes 84 ps, the tt figure). The latch tolerates it:
the sampling function widens from blk_sa_latch's 2.25–3.61 ps to 2.25–4.08 ps (ss_hot worst, inside the
5 ps budget), and the sampling point moves later (14.9–27.3 ps after clk's vdd/2, against
11.3–16.2 ps): a fixed delay that the harmonic proof does not see. The offsets of
the eight seeds stay those of the 20 ps edge: at tt each is within 0.25 mV (two bisection steps) of
blk_sa_latch's same seed (build/latch/ref_tt, this tree), at ss_hot within 0.75 mV (blk_sa_latch
ss_hot, build/latch/ref_ss_hot: aperture 3.57 ps, t_sample 16.2 ps against 4.08 and 27.3 ps here),
and their 3σ is 21.4–23.9 mV against 30; the
precharge mismatch of failure note 061 does not come back, although the precharge devices take clk
itself. The tap bisection (rising and falling crossing) agrees with the step method within 0.2 ps,
and the two crossings' turns differ by at most 0.09 ps (the offset seen on the tap's slope).
In the L4 run (16 crossings a corner, the 375 MHz latch at N = 14) q changed once at each crossing
at every corner: no stray edge, no glitch inside a cycle, and no decision unlike an ideal sign sampler
of the same jittered tap at the latch's own sampling instant. The sweeps through each crossing in
0.2 ps steps turned once, except at ss_cold (rising crossing): there q turned three times within
0.4 ps of the turn, a zone a third of the ring jitter's rms and a thirtieth of the 11.9 ps step, so
it cannot add a count
at this alias; whether it is the latch or the solver's 2 ps step was not separated. One rerun with only
the tap's source changed (build/latch/run_c4_tapround, ss_cold, failure note 193) gave an aperture
0.15 ps away (3.83 against 3.98 ps): the figures repeat to about that. No repair was made:
blocks/sa_latch.sp is unchanged. For the model: offset and aperture as above; the multiplier's own
jitter is not in this deck (its clock is noiseless here). Not covered: the kickback of the latch
into out_buffer's finite drive (ideal input sources, as in blk_sa_latch), the 425 MHz clock
(cp_mult x17 has the same output stage), and the real cp_div (its clock pins as 1.5 fF).
CPU: 7–8 minutes a corner on a loaded machine (about 860 ns, 0.5 million time points).

## ref_div16 (4 kit flip-flops, 1 kit inverter): blk_ref_div16 at each corner (commit bb8a7eb)
| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| ref25 (MHz), over eight periods | 25 | 25.000 | 25.000 | 25.000 | 25.000 | 25.000 |
| duty (%) | 50 | 49.996 | 49.989 | 49.993 | 49.997 | 49.998 |
| power (µW) | a few | 1.83 | 1.62 | 1.58 | 2.20 | 2.11 |
The deck powers the divider up from 0 V with ref low, so it starts from whatever state the kit
flip-flops fall into; a ripple divider of toggle flip-flops has no wrong cycle. Solver: KLU with
chgtol 1e-19 (docs/failures/056-058). 3.4–4.8 minutes a corner on a loaded machine.

## cp_vco (the multiplier's VCO): blk_cp_vco at each corner (working tree of 2026-12-21: Nfol 384, replica timer; build/l1/cpvco5.log)
Open loop, ideal ib of 10 µA, vctrl from a source; each point a run with the frequency over the first
8 cycles after 100 ns; the low point runs to 300 ns (docs/failures/102).
| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| f at vctrl 0.10 V (MHz) | ≤ 300 | 149.8 | 157.4 | 140.3 | 172.3 | 149.4 |
| f at 0.15 / 0.20 / 0.25 V (MHz) | — | 268.9 / 395.5 / 513.4 | 250.5 / 347.9 / 440.7 | 254.3 / 374.8 / 487.0 | 286.0 / 406.2 / 519.9 | 286.9 / 433.2 / 563.8 |
| f at 0.50 V (MHz) | ≥ 550 | 724.6 | 680.1 | 686.1 | 766.3 | 734.9 |
| Kv 0.15–0.25 V (MHz/V) | — | 2445 | 1902 | 2327 | 2340 | 2768 |
| power at 0.20 V (mW) | with cp_mult ≤ 0.8 | 0.570 | 0.533 | 0.509 | 0.659 | 0.618 |
300–550 MHz is covered at every corner. The follower went from 256 to 384 fins for the real bias
(docs/failures/170): at 0.50 V the figures are within 0.2 % of the 256-fin block's (724.7 / 681.5 /
686.2 / 766.9 / 735.2 MHz, commit f61dc73); at 0.10–0.25 V the ring is 34–62 MHz slower, so the lock
points move up by about 15–25 mV (425 MHz near 0.24 V at ss_hot). The start-up replica of
docs/failures/059 (its switch an NMOS alone since docs/failures/101) is now cut by a timer on the
bias pin after its precharge (docs/failures/171); with en low the block draws 1 × ib.

## cp_vco on the real bias: blk_cp_vco_bias at each corner (build/i22/blk_cp_vco_bias_*, on the netlist of this commit)
Run: `signoff sim signoff/flaxlock.toml blk_cp_vco_bias --corner C -j 1` for each corner. The
transistor cgm_bias at the corner; each multiplier's pin (ib_m375, ib_m425: design review L1) ends
in its own cp_pump and feeds its own cp_vco (Nfol 384 and the replica timer: docs/failures/170,
171). Start-up in rtl/seq.sv's order: the bias's en at 10 ns, both multipliers' en T_BIAS = 300 ns
later; the pumps in 10 ns steps of UP alone and DN alone from 30 ns after that (docs/failures/172).
Both pins and both VCOs read the same to 0.01 %; the table gives the ×17 one's. The deck puts
10 GΩ on every node (the stacked cgm_bias's operating point with the bias off, failure note 320).

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| ib at each pin, into cp_pump's diode (µA) | — | 9.49 | 9.87 | 7.29 | 14.72 | 10.86 |
| f at vctrl 0.10 V (MHz) | ≤ 300 | 143.2 | 155.8 | 104.8 | 234.1 | 160.4 |
| f at 0.15 / 0.20 / 0.25 V (MHz) | — | 260.6 / 386.0 / 502.8 | 248.5 / 345.4 / 438.2 | 208.9 / 323.2 / 429.4 | 358.4 / 485.3 / 604.3 | 301.2 / 449.7 / 583.4 |
| f at 0.50 V (MHz) | ≥ 550 | 705.0 | 676.8 | 586.7 | 907.1 | 768.1 |
| Kv 0.15–0.25 V (MHz/V) | — | 2423 | 1897 | 2204 | 2459 | 2822 |
| pump UP / DN at 0.30 V (µA) | 2 × ib | 18.59 / 18.59 | 19.02 / 19.27 | 13.97 / 14.25 | 29.56 / 28.85 | 21.64 / 21.30 |
| pump UP / DN at 0.15 V; at 0.50 V (µA) | UP = DN ± 5 % | 18.8 / 17.5; 17.4 / 19.1 | 19.3 / 17.7; 16.5 / 19.7 | 14.1 / 13.5; 13.0 / 14.5 | 30.0 / 26.4; 27.6 / 29.8 | 21.9 / 20.1; 20.4 / 22.0 |
| largest \|UP/DN − 1\|, 0.15–0.50 V (%) | ≤ 5 | **8.7** | **16.3** | **10.5** | **13.7** | **8.9** |
| both multipliers' vdd, VCOs at 0.50 V (mW) | ≤ 0.8 each | 1.038 | 0.928 | 0.730 | **1.724** | 1.289 |
| ib within 1 % after the bias's en (ns) | — | 80 | 75 | 107 | 300 | 300 |
| bias filter within 2 mV after the bias's en (ns) | before the multipliers' en | 204 | **not by en** | 299 | 124 | 126 |
| bias filter's error at the multipliers' en (mV) | ≤ 2 | 0.67 | **2.01** | 1.95 | 0.75 | 0.53 |
| ring 100 ns after en against its steady f at 0.50 V (%) | — | −0.68 | −0.94 | −1.95 | −0.46 | −0.61 |
| replica cut by the timer after the bias's en (ns) | after the precharge | 787 | 840 | 1227 | 394 | 580 |
| both multipliers' vdd with en low, after the timer (µW) | leakage, or counted (L5) | 27.5 | 27.0 | 20.0 | 45.2 | 33.2 |
| the same before the timer (operating point of the single-device bias, build/l1/cpvb_run1.log) (µW) | — | 235 | 230 | 171 | 385 | 284 |
| bias filter 2 µs after the bias's en, multipliers off (mV from final) | — | 0.59 | 1.00 | 0.61 | 0.66 | 0.45 |

At ff_hot and ff_cold "ib within 1 %" reads 300 ns because of one time point: the multipliers'
en kicks the pins by 1.00 % at 310 ns; the current itself is within 1 % from 46 ns after the bias's
en (ff_hot, the deck rerun with the pins' currents written out, build/i22/scratch/cpvb_ff_hot). The
stacked cgm_bias starts slower than the single-device one (ib within 1 % 24-38 ns after en before,
75-107 ns now at tt and ss; failure note 320: its core nodes carry about 16 times the gate area),
so the bias filter's precharge ends 10-16 ns later and at ss_hot it misses the multipliers' en by
0.01 mV.
300–550 MHz is covered at every corner on the real bias; the top is closest at ss_cold (7 %). With
Nfol 256 it was not: 308.1 MHz at 0.10 V at ff_hot (docs/failures/170). The lock points sit at
0.16–0.25 V (read linearly between the points). Open: the pump's UP/DN match at the ends of 0.15–0.50 V (within 2.5 % at 0.30 V), and
a multiplier's draw at ff_hot, about 0.86 mW, since the ring's source is 85 × ib at every vctrl
(docs/failures/173). The precharge at ss ends at or just after the multipliers' en at T_BIAS =
0.3 µs (budget-bias-start on signoff/pending). With en low the multipliers now draw 2 × ib each (bias diode, pump copy) besides ib itself,
which cgm_bias's power counts. With the multipliers' en at 0.5 µs instead (`--at tmen=510n`, ff_hot,
build/l1/cpvb_t510_ffhot.log), so that the timer has cut the replica 119 ns before it, the filter is
0.63 mV off at en and the ring 100 ns later runs 0.41 % below its steady 0.50 V figure. Not run:
blk_cp_mult on this cp_vco or on the real bias.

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
