# flaxlock: the project's review table

One row per finding of the design review of the plan (R1–R13, the flaxlock design review), of the
second review of the plan (C1–C5, from the project's issue "Cases from a second review of the plan")
and of the review of the first transistor loop (W1–W11), with the test or run that covers it here
and its state. "Closed" means the run named was made and
shows the fix; "open" names the part that will close it. Runs are named as bench and corner; the
block decks run as `signoff sim signoff/flaxlock.toml blk_NAME --corner C`, the sign-off benches as
part of `make test` (`signoff run signoff/flaxlock.toml`).

## Design review (R1–R13)
| id | finding | covered here by | state |
|---|---|---|---|
| R1 | crossover taken for bandwidth | the model reads the bandwidth row as the closed-loop −3 dB point of the exact sampled loop (`model/main_loop.py`, open_loop_z), worst over the three channels, each channel's band and neighbours, the drift window's vctrl grid and R, C ±20 % apart: 7.27–12.61 MHz, phase margin ≥ 56.6° (model bench, five corners, in the sign-off run of commit 800536d (`signoff sim signoff/flaxlock.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` gives the same)); it took the drift window on the bell's flat top, a device-only τp and R1 4.65 kΩ (failure notes 250, 240–243, 251) | closed |
| R2 | loop-gain spread cannot stay in ±30 % | tuning prints Kv/f0 and S over the channel bands and vctrl at every corner: Kv/f0 spread ±4.8 to ±12.2 %, S ±7.4 to ±15.2 % (tuning, five corners); varactor segments switched with b4 and b3 keep Kv/f0 within about ±15 % over all 32 bands; gm_pump's nsel table holds Gm·N within 0.7 % | closed as a test: the tuning bench prints the spreads at every corner. The spreads miss the plan's ±9 % at ss_cold (Kv/f0 ±12.2 %; S ±15.2 %), and Kv/f0 over vctrl is ±20–24 % (no split bias-offset varactor yet: docs/failures/016); the model's bandwidth sweep, which judges the sum, is pending |
| R3 | supply-ripple budget fails | blk_ldo at tt, ss_hot, ss_cold: PSRR 1–100 MHz against the Kvdd·\|PSR\| mask with the real cgm_bias on the rippled supply; the model's ripple_jitter: 5 mV peak on vdd, 1–100 MHz at 20 points a decade, 4.8 and 5.6 GHz, every point of the gain set, through the measured PSR, Kvdd, ss_pulser's and out_buffer's ps/mV: 2.53–7.23 ps p-p against 25 (model bench, five corners, in the sign-off run of commit 800536d (`signoff sim signoff/flaxlock.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` gives the same)) | closed |
| R4 | a band step while locked loses lock | the ring's trk cells ramp over 6–20 µs up and 17–45 µs down (the model bench's acquisition runs, benches/model_acq_blocks.py, five corners, build/acqb), steps 18–34 MHz; the model's largest trk step while locked (model/standby.py: one cell through its measured slow ramp, every channel): largest phase error 1.78–2.23 ps, lol 0, at five corners by hand on the model bench's block runs of the working tree of 2026-12-21 (build/stby, build/acq, build/lead/acqcheck), before the CI run of this commit | closed |
| R5 | drift thresholds ping-pong; code limit raises fail while locked | vc_monitor trips at 0.185 / 0.465 V (blk_vc_monitor); rtl bench, cases drift_up and drift_down: trk steps one way from mid-travel to its end at the review's 0 → 100 °C in 1 ms rate, with first-order trk ramps of the measured settling (up to 80 µs) and drift_trk's 90 µs hold: no step back, no lol, no fail, then the exhausted status bit | closed for the logic (rtl); open: the model's 0 → 100 → 0 °C ramp (pending) |
| R6 | "multiplier ready" by cycle count cannot see settling | cp_mult's lock port (blocks/cp_lock.sp); blk_cp_mult at tt from cold: settled 1.26 / 1.14 µs after en, lock port up at 2.50 / 2.42 µs (×15 / ×17) and high to the run's end; the modelled multipliers (model/mult.py on benches/model_mult.py's runs, real bias) at five corners: lock port 1.94–3.26 µs after en, at tt 2.58 / 2.42 µs (build/mult); rtl bench, cases cold_n12_late375, cold_n13_late425, cold_n14_late_both, mult_never_locks: no decode starts before both lock ports | closed for the logic and the model at five corners; open: blk_cp_mult on transistors at the other corners, and cp_lock's threshold 45–109 ps over corners, wider than its 40 ppm plan at tt and ss (pending: budget-mult-lock, budget-mult-lock-rule) |
| R7 | wake from standby has no way to lock | rtl bench, cases standby_wake, wake_toggle_then_quiet, wake_keeps_toggling: b and trk held, wake relocks by the detector alone, a wake that keeps toggling gives lol after the 2 µs mask and re-acquires; the model's standby_relock (model/standby.py: 100 µs of standby at the measured hold leakage, ±5 °C, 492 wakes a corner at seeded and worst restart phases): relock 0.13–0.18 µs, no lol, at five corners by hand on the model bench's block runs of the working tree of 2026-12-21 (build/stby, build/acq, build/lead/acqcheck), before the CI run of this commit; standby on transistors at tt (benches/standby.py, `make standby`) | closed; open: vreg's step at wake in the model (pending: standby) |
| R8 | handover errors exceed the lock-in range | the smp tap's v(Δt) over ±90 ps at every corner, peak over slope 1.56–1.63 rad (blk_out_buffer, five corners); the sampler keeps it, 0.97–1.01 rad for a 5.6 GHz sine (blk_ss_sampler); the model's lock-in edge by edge at the weakest R and C (model/standby.py): 14.25–15.75 MHz at five corners, margin 9.25–10.75 MHz over the 5 MHz handover; the FLL's handover errors in the cold-start model at most 2.3–2.9 MHz (model/acquire.py, 384 cold starts a corner) and the wake errors 2.6–5.0 MHz, by hand on the model bench's block runs of the working tree of 2026-12-21 (build/stby, build/acq, build/lead/acqcheck), before the CI run of this commit | closed |
| R9 | ring-to-buffer levels make a dead zone | blk_out_buffer at every corner: AC-coupled self-biased first stage, ckp/ckn duty 49.4–50.2 %, v(Δt) of the smp tap without a dead zone (−15 ps: −70 to −80 mV, +15 ps: +66 to +74 mV) | closed |
| R10 | ftlread does not fit CI | tuning and loop print sim_time_ns and sim_steps at every corner; the CI time of `.ci/run` is in the README; benches/ftlread.py presets and aligns the multipliers (trim runs of each multiplier, cp_lock's count preset through bench-only switches), runs on transistors only the latch decisions within 8 ps of a ring crossing plus a seeded 1-in-20 check of the rest, and prints each stage's CPU (docs/failures/110-113, 140-146) | open: a corner still costs about 3.5 core-hours at best: the preset multipliers lock 1.9 µs after en (docs/failures/145, open), and the two of them through the window pair alone need about 60 CPU-minutes; not in the sign-off set, no read figure yet (pending: ftl_read) |
| R11 | LDO noise line understated | blk_ldo: 2.27–2.38 nV/√Hz mean over 1–200 MHz (≤ 5) at five corners; the model's jitter by source at 5.6 GHz, 1–200 MHz, worst gain: ldo 0.31–0.66 ps, ring 0.48–0.67 ps, detector 0.17–0.20 ps, total 0.63–0.93 ps against 4.5 (model bench, five corners, in the sign-off run of commit 800536d (`signoff sim signoff/flaxlock.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` gives the same); `docs/plots/phase_noise_*.png`) | closed |
| R12 | LDO headroom at the low supply | blk_ldo at ss_hot and ss_cold: vreg 0.5354 / 0.5254 V, dropout 53.5 / 43.1 mV at 6 mA (≥ the ring's 3.6 mA there, 5.9 mA at most anywhere), PSRR 44.2 / 46.8 dB at 10 MHz | closed |
| R13 | direction bits near a fold mislead the decoder | rtl bench, case decode_folds: 138 of 138 frequencies within 9 MHz of the folds read within 8 MHz; no direction bit decides (C3) | closed for the decoder (rtl); open: ftlread's fold cases on transistors (pending) |

## Second review of the plan (C1–C5)
Each case was read against the plan; the ones that held are entered here in the project's words. The
parts they concern that are not built yet carry their rule in docs/logic.md and stand on
`signoff/pending`.

| id | case | held for the plan? | covered here by | state |
|---|---|---|---|---|
| C1 | nothing centres vctrl before the band is chosen, so a decode at the discharged filter (0 V) or at a rail can lock outside the usable range | held: no port or state presets vctrl, and vc_monitor only reports 10 % and 90 % | rtl bench, centring cases from 0 V, both rails and vdd, and at each corner's pump; blk_centring at five corners on the transistor cgm_bias, gm_pump (3 ib/4 assist), loop_filter and vc_monitor from 0 V and the upper rail: −6.2 to +2.2 mV from the middle, −10.1 mV at ff_cold from the rail (build/gm); the model's cold start from every band code and from vctrl 0 V, 0.15 V, 0.50 V and vdd (model/acquire.py): cold_start met at tt, ss_cold, ff_hot, ff_cold (9.3–10.4 µs), 19.68 µs at ss_hot, by hand on the model bench's block runs of the working tree of 2026-12-21 (build/stby, build/acq, build/lead/acqcheck), before the CI run of this commit | closed: the cold_start row is met at every corner in the CI run of a1002e2 (10.56–11.92 µs) |
| C2 | drift tracking runs out after three quarter-steps and never steps a band | held: 11 MHz of room plus 37 MHz of trk against 84 MHz of drift at 150 ppm/°C; the ring measured here drifts faster (−510 to −600 ppm/°C), which makes it worse | docs/logic.md C2: trk's starting value defined; the model's locked 0 → 100 → 0 °C and 100 → 0 → 100 °C sweeps (model/standby.py, the oscillator's f(T) measured at five temperatures by the model bench, drift_trk's rule mirrored): lol 0, largest phase error 0.013–0.035 ps, trk never left mid-travel (the oscillator drifts −69 to +59 ppm/°C), at five corners by hand on the model bench's block runs of the working tree of 2026-12-21 (build/stby, build/acq, build/lead/acqcheck), before the CI run of this commit | closed for the sweep; the band-and-trk exchange while locked (a slew-limited bank) is not built (pending: review-C2) |
| C3 | 6175 and 6575 MHz read alike once direction bits near fs/2 are ignored | held: both alias to 175, 175 and 200 MHz; the deciding aliases lie 12.5 MHz from fs/2 | rtl bench: the decoder scores 350 candidates against both windows; the pairs 5575/6425, 2650/4150, 6175/6575, 2987.5/3387.5 MHz under all sign patterns of ±5 MHz alias errors: 512 of 512 right, none refused, none wrong; 2650 MHz against 9037.5 MHz (12.5 MHz apart at every clock, same slopes) is read at all 8 sample phases with a third window 4 assist steps down, taken after a refused read (docs/failures/071, 150); a wrong read of 9575 MHz as 3170 MHz with a 13.5–16 MHz step (docs/failures/153) is closed: the two-window read is refused when the best rival also fits within the tolerance, and the third window decides (case decode_9575_small_step, 12 of 12 right; docs/failures/154) | closed for the logic; open: ftlread's cases on transistors (pending) |
| C4 | supply ripple and noise reach the ring through vref | held for the plan (cgm_bias's entries were "—") | blk_ldo with the real cgm_bias driving vref and ib from the same rippled supply: 5 mV at 5 MHz gives 14.7–29.9 µV on vreg (0.36 MHz at 12 GHz/V at worst), PSR mask met with 9.5 dB margin or more, noise 2.3–2.4 nV/√Hz with the bias's noise included (blk_ldo, five corners) | fixed: cgm_bias filters vref (50 µs), and the ldo's deck measures PSR and noise this way |
| C5 | lock declared after 80 ns cannot tell a captured loop from a slow beat | held: a ring 5 MHz off toggles q400 only every 40 cycles | rtl bench, cases beat_40_cycles, beat_67_cycles, wake_beat_40_cycles, wake_beat_67_cycles: no lock; planted fault lock_quiet_32 fails logic_bench; the model's check at every rise of lock (model/acquire.py, 384 cold starts a corner): no rise with \|phase\| over 10 ps at five corners, largest 1.4–1.8 ps, by hand on the model bench's block runs of the working tree of 2026-12-21 (build/stby, build/acq, build/lead/acqcheck), before the CI run of this commit | closed |

## Review of the first transistor loop (W1–W11)
| id | finding | covered here by | state |
|---|---|---|---|
| W1 | the lock test reads the sampler's own offset as phase error | loop bench at five corners: the phase error from the switch's actual opening (a replica sampler in the same run), the static offset printed apart: −4.5 to −10.0 ps; phase error −2.1 to +3.8 ps, locked at every corner; the loop's own sampler agrees within 0.7 ps (`python3 benches/loop.py --corner C`, commit 7a15d5c) | closed at 1x wire; the doubled-wire run is not made (pending) |
| W2 | the ring drifts too fast for standby relock and drift tracking | cgm_bias's vref carries a PTAT term whose slope follows the process through a weak-inversion slvt sensor (+0.24 mV/°C at ss_hot to +0.43 at ff_hot; blk_cgm_bias, five corners); tuning at five corners on the twelve-cell ring: ring + ldo + cgm_bias −112 to +78 ppm/°C on the channel bands (was −201 to +227 with one slope), drift for 5 °C at most 2.78 MHz (ss_cold); blk_ldo at five corners: dropout ≤ 51 mV, PSR mask margin ≥ 5.7 dB (ss_hot) | closed for the 150 ppm/°C at every corner; the aim of 100 is missed at ss_cold and ff_cold, and the slope's mismatch is not simulated (docs/failures/090, 160–162; pending budget-ring-tempco) |
| W3 | the gain spread over vctrl breaks the bandwidth row | vc_monitor's thresholds moved to 0.415 and 0.811 of vref (0.22–0.43 V at tt), the flat top of the bell (failure note 250); the model's bandwidth over the window's grid, bands, channels and R, C apart: 7.27–12.61 MHz (model bench, five corners, in the sign-off run of commit 800536d (`signoff sim signoff/flaxlock.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` gives the same)) | closed for the row; Kv/f0 inside the window is still ±9.7–16.2 % against the ±4 % share, as the bell's peak moves faster with temperature than the thresholds (pending: budget-kv-flatness) |
| W4 | three trk cells cannot hold a locked drift | blk_ring at five corners: twelve trk cells, 24–35 MHz each at 5.6 GHz (27.5–37.6 % of a band step); the logic starts trk at mid-travel and never changes a band while locked (rtl bench, drift_up and drift_down); the model's locked 0 → 100 → 0 °C sweep at five corners on the measured f(T) (model/standby.py): lol 0, trk never stepped, vctrl within the drift window by hand on the model bench's block runs of the working tree of 2026-12-21 (build/stby, build/acq, build/lead/acqcheck), before the CI run of this commit | closed |
| W5 | the multipliers, ref_div16 and the results table are missing | blk_ref_div16 at five corners (25.000 MHz, duty 49.99–50.00 %); blk_cp_vco at five corners; blk_cp_mult at tt from cold: lock port up 2.50 µs (×15) and 2.42 µs (×17) after en, 374.98 / 425.01 MHz, 0.575 / 0.570 mW; the README's results table from the sign-off run | closed at tt; open: cp_mult's cold lock at the other four corners (over 3 h a run; pending: budget-mult-lock) |
| W6 | CI will outgrow its time | each bench prints its simulated time and steps (the model and loop benches also bench_cpu_s); the model bench takes 4.4–5.1 CPU-minutes a corner and the loop bench about 12–14; CI time in the README | open: the doubled-wire run and ftlread are not in CI yet |
| W7 | the gain budget left out the window | the model bench's block runs print the product Gm·R1·S·τp·Kv/f0 per band, channel and vctrl step at each corner (gain_nNN_kK, gain_product_spread_pct: ±11.1 to ±15.7 % at a corner); the loop is centred on it over the five corners (R1 4.65 kΩ, failure note 251) and judged with ff_cold's R, C ×0.8 among the points (model bench, five corners, in the sign-off run of commit 800536d (`signoff sim signoff/flaxlock.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` gives the same)) | closed |
| W8 | q400 samples next to a latch-tap edge | lat400 about 29 ps after the sampling instant (blk_ss_pulser: 25.6–32.6 ps); loop bench at five corners: q400's margin to the nearest latch-tap edge 34.2–42.7 ps locked, 32.2–37.9 ps through a +10 ps reference step, q400 constant | closed (≥ 30 ps at every corner); q400 samples 55–56 ps after the crossing at ss, past the plan's 38–54 ps, because the latch tap lags the crossing by up to 22 ps there (docs/failures/085; pending); since the loop bench's step became 20 ps (model_match), its margin through that step is 22.6–30.3 ps and q400 still does not toggle at any corner (CI of commit 800536d); in the CI of commit 7de5b05 (the ldo's Cx started at its running value, failure note 318) 40.4–43.4 ps locked and 21.7–28.6 ps through the step, no toggle |
| W9 | centring is too slow on the measured assist | gm_pump's assist at 3 ib/4: 5.9–13.0 µA each way from one reference, matched within 1.9–3.5 % (blk_gm_pump, five corners, build/gm/pump_final; failure note 310); blk_centring at five corners: done 1.36–2.52 µs after MULT from 0 V and 0.96–2.88 µs from the rail, within the multipliers' 3.0–3.3 µs at ss (model/mult.py); the decode's step 12.3–28.7 MHz on transistors (build/gm/cent2_*) | closed for the time; open: ff_cold from 0 V not measured (note 313), −10.1 mV from the middle at ff_cold from the rail (pending: centring-time, logic-assist-step) |
| W10 | trk still ramps after the band is chosen | blk_ring at five corners: trk_fast takes trk from 0 to mid-travel (151–183 MHz) within 0.17 MHz of its end at 0.2 µs and within 0.42 MHz at 2.5 and 12 µs (ss_hot); locked steps ramp over 5.6–48.9 µs (10–90 %); the logic drives trk_fast high through acquisition (rtl) | closed for the block; the cell lines' waveforms come from a ring-stopped transient forced into short ring runs, not one 12 µs transient with the ring running |
| W11 | lock after wake, and the leakage share | the model's relock (model/standby.py): relock_us 0.13–0.18 µs at five corners, the least safe wake quiet count 200 (WAKEQ resets to 400: the lock flag rises 1.09–1.13 µs after wake, 0.59–0.63 µs at 200), by hand on the model bench's block runs of the working tree of 2026-12-21 (build/stby, build/acq, build/lead/acqcheck), before the CI run of this commit; the current into vctrl at the hold point in standby −29 to −222 pA at the corners and −157 to −306 pA at 100 °C (benches/model_acq_blocks.py; the ldo's minimum load, failure notes 272, 300–304) | closed for the relock and the quiet count; open: the leakage share (pending: budget-ring-leakage, budget-standby-droop) |


## Review of the logic's landing (L1–L5)
| id | finding | covered here by | state |
|---|---|---|---|
| L1 | two multipliers share one bias pin; no multiplier ran on the real bias | cgm_bias has one pin a multiplier (ib_m375, ib_m425; ib_mult and ib_lat gone), every bench renamed; blk_cp_vco_bias runs cp_vco and cp_pump on each pin of the transistor cgm_bias at five corners, enabled in the sequencer's order: 7.34–14.60 µA a pin; cp_vco's follower went from 256 to 384 fins (it ran 308 MHz at 0.10 V at ff_hot, failure note 170), now 105–232 MHz at 0.10 V and 588–904 MHz at 0.50 V; ib settles to 1 % in 13–38 ns and the VCO's bias filter is within 2 mV 116–289 ns after the bias's en, so the sequencer's T_BIAS is now 0.5 µs (rtl bench met) | closed for the range and the bias time; open: blk_cp_mult's cold lock on the real bias and on the 384-fin follower (about 3 h a run), a multiplier's 0.86 mW at ff_hot against 0.8 (failure note 173), cp_pump's up/down match 8.7–16.3 % at the ends of 0.15–0.50 V against ±5 %; the model's multiplier lock is built: 1.94–3.26 µs at five corners, 2.58 / 2.42 µs at tt beside the transistors' 2.50 / 2.42 (build/mult) |
| L2 | loss of lock misses slow slips | lock_det: while locked one q400 toggle is lol; after wake's mask two toggles within 1 µs (a sliding window); rtl bench cases lol_beat_0p05mhz, lol_beat_0p2mhz, lol_beat_0p4mhz: lol 2.27, 0.58, 0.29 µs after the beat starts (one beat period allowed); drift_up runs on past trk's end to lol and a relock; planted fault lol_two_in_window (the old rule) fails logic_bench (3 failures by hand on a patched copy) | closed |
| L3 | the logic bench's plant cannot fail the harmonic, wake or slip checks | the plant captures the harmonic of 400 MHz nearest the ring within 6 MHz whichever it is, restarts the ring at a seeded phase and 0–5 ns delay on every ring_en rise (seeds printed), and saturates vctrl and Kv at 0.50 V; cases capture_n_plus_1, capture_n_minus_1 (no lock on N±1, re-acquisition), wake_random_phase (seed 20261221); planted fault harm_ok_true fails logic_bench (2 failures by hand) | closed |
| L4 | the harmonic proof allows one stray count | lock_det's HARM_TOL = 4 counts over the running 25 windows (a neighbouring harmonic drifts 25); cases harm_proof_stray_edge and harm_proof_two_stray_edges lock, the neighbour still fails the proof; blk_sa_latch_mult clocks sa_latch from cp_vco's own output stage (63–128 ps edges) at five corners: aperture 2.25–4.08 ps, offset 3σ 21.4–23.9 mV over seeds 1–8, no stray edge in 16 crossings with 1.2 ps rms seeded jitter | closed: the model's latches are sign samplers from a short run of the same kind in the model bench (benches/model_latch.py: aperture 2.27–3.83 ps, offset 3σ 21.4–23.7 mV, delay 14.7–26.5 ps, no stray edge, five corners, build/latchm) |
| L5 | the power row leaves out what runs locked | the loop bench (benches/model.py --loop) gives each block of the whole loop its own supply sense source and short runs of their own for the q400 sa_latch, vc_monitor, ref_div16 and both cp_mult with en low; power_mw is the sum, power_<block>_mw each; cp_vco's start-up replica is cut by a timer once its filter is precharged (both multipliers with en low 20–45 µW, was 171–385 µW; failure note 171) | closed except the logic's share, which comes with the flow (pending: flow) |

## Findings filed as issues
| id | finding | covered here by | state |
|---|---|---|---|
| I23 | flaxlock_ctrl did not compile in Icarus, so the specification's reset test could not run | the decoder's tables as functions and three enum casts; rtl bench case reset_icarus: 0 unknown outputs in 400 clk_ref edges (by hand, failure note 319; logic_bench met in the CI run of 47f71e0) | closed |
| I24 | the ripple figure left out the ring's path through its logic-driven band and enable lines; CTRL did not say how long run must stay low | docs/loop.md and the README say ripple_jitter leaves that path out; docs/registers.md: run low at least 15 µs | closed (documents only) |
| I22 | vref's mismatch moved the tuning range; some parts missed 4.8 or 5.6 GHz | core mirror, copies, Nn1/Nn2, reference pair stacked; slope term refitted; Cff: no part of 40 misses at any corner (CI of a1002e2, failure note 320) | closed |
| I28 | the slope term's own offsets, through the sensor's tap on vraw, hold vraw at the supply at ff_hot | fixed cases a, b in the mismatch bench; two term-free sensor gates met them, one raised sigma, one slowed the cold start (CI of 4842742: cases miss at ff_hot; failure note 321) | open |
