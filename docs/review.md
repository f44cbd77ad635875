# flaxlock: the project's review table

One row per finding of the design review of the plan (R1–R13, the flaxlock design review) and of the
second review of the plan (C1–C5, from the project's issue "Cases from a second review of the plan"),
with the test or run that covers it here and its state. "Closed" means the run named was made and
shows the fix; "open" names the part that will close it. Runs are named as bench and corner; the
block decks run as `signoff sim signoff/flaxlock.toml blk_NAME --corner C`, the sign-off benches as
part of `make test` (`signoff run signoff/flaxlock.toml`).

## Design review (R1–R13)
| id | finding | covered here by | state |
|---|---|---|---|
| R1 | crossover taken for bandwidth | docs/loop.md: the filter placed from f_c = 6.1 MHz, Gm set for a 10.0 MHz −3 dB point (`model/loop_gain.py`); the behavioural loop's step response fitted at 9.79 MHz, PM 60° (`benches/behav/step.py`, tt) | open: the bandwidth and phase_margin rows need the model bench (pending) |
| R2 | loop-gain spread cannot stay in ±30 % | tuning prints Kv/f0 and S over the channel bands and vctrl at every corner: Kv/f0 spread ±4.8 to ±12.2 %, S ±7.4 to ±15.2 % (tuning, five corners); varactor segments switched with b4 and b3 keep Kv/f0 within about ±15 % over all 32 bands; gm_pump's nsel table holds Gm·N within 0.7 % | closed as a test: the tuning bench prints the spreads at every corner. The spreads miss the plan's ±9 % at ss_cold (Kv/f0 ±12.2 %; S ±15.2 %), and Kv/f0 over vctrl is ±20–24 % (no split bias-offset varactor yet: docs/failures/016); the model's bandwidth sweep, which judges the sum, is pending |
| R3 | supply-ripple budget fails | blk_ldo at tt, ss_hot, ss_cold: PSRR 1–100 MHz against the Kvdd·\|PSR\| mask with the real cgm_bias on the rippled supply: least margin 14.5 / 9.5 / 12.1 dB; ss_pulser's sampling instant −0.026 to −0.076 ps/mV, out_buffer's clock edge 0.05–0.15 ps/mV (≤ 0.2) | closed for the blocks (blk_ldo, blk_ss_pulser, blk_out_buffer, five corners); the ripple_jitter row's model sweep is pending |
| R4 | a band step while locked loses lock | the ring's trk cells ramp over 9–15 µs (5.9–7.0 µs at ff), steps 19–37 MHz (blk_ring) | open: the model's largest trk step at every corner (model, pending) |
| R5 | drift thresholds ping-pong; code limit raises fail while locked | vc_monitor trips at 0.185 / 0.465 V (blk_vc_monitor) | open: the logic (drift_trk) and the model's 0 → 100 → 0 °C ramp (pending) |
| R6 | "multiplier ready" by cycle count cannot see settling | cp_mult's lock port (blk_cp_mult) | see the cp_mult row of docs/blocks.md |
| R7 | wake from standby has no way to lock | — | open: the logic's WAKE state and the standby mode (pending) |
| R8 | handover errors exceed the lock-in range | the smp tap's v(Δt) over ±90 ps at every corner, peak over slope 1.56–1.63 rad (blk_out_buffer, five corners); the sampler keeps it, 0.97–1.01 rad for a 5.6 GHz sine (blk_ss_sampler) | v(Δt) part closed; lock-in per corner, standby_relock and cold_start are the model's (pending). The ring's temperature coefficient (−510 to −600 ppm/°C, docs/failures/010) is over the 150 ppm/°C that the wake error allows |
| R9 | ring-to-buffer levels make a dead zone | blk_out_buffer at every corner: AC-coupled self-biased first stage, ckp/ckn duty 49.4–50.2 %, v(Δt) of the smp tap without a dead zone (−15 ps: −70 to −80 mV, +15 ps: +66 to +74 mV) | closed |
| R10 | ftlread does not fit CI | tuning and loop print sim_time_ns and sim_steps at every corner; the CI time of `.ci/run` is in the README | closed for the benches built (tuning, loop); ftlread is pending |
| R11 | LDO noise line understated | blk_ldo: 2.27–2.38 nV/√Hz mean over 1–200 MHz (≤ 5) at five corners | open: the model's jitter by source (pending) |
| R12 | LDO headroom at the low supply | blk_ldo at ss_hot and ss_cold: vreg 0.5354 / 0.5254 V, dropout 53.5 / 43.1 mV at 6 mA (≥ the ring's 3.6 mA there, 5.9 mA at most anywhere), PSRR 44.2 / 46.8 dB at 10 MHz | closed |
| R13 | direction bits near a fold mislead the decoder | — | open: the logic's decoder and ftlread (pending); see also C3 |

## Second review of the plan (C1–C5)
Each case was read against the plan; the ones that held are entered here in the project's words. The
parts they concern that are not built yet carry their rule in docs/logic.md and stand on
`signoff/pending`.

| id | case | held for the plan? | covered here by | state |
|---|---|---|---|---|
| C1 | nothing centres vctrl before the band is chosen, so a decode at the discharged filter (0 V) or at a rail can lock outside the usable range | held: no port or state presets vctrl, and vc_monitor only reports 10 % and 90 % | docs/logic.md C1: the sequencer centres vctrl through the assist currents, timing the ramp from vth_lo to vth_hi and coming back half-way (0.325 V whatever C and I); the model's cold start from 0 V and both rails | not built yet (logic, model): on the pending list |
| C2 | drift tracking runs out after three quarter-steps and never steps a band | held: 11 MHz of room plus 37 MHz of trk against 84 MHz of drift at 150 ppm/°C; the ring measured here drifts faster (−510 to −600 ppm/°C), which makes it worse | docs/logic.md C2: trk's starting value defined, band step with trk re-centred in one slew-limited exchange; the model's locked 0–100 °C sweep | not built yet (logic, model; the bank's own slew limit is a ring change that comes with them): on the pending list |
| C3 | 6175 and 6575 MHz read alike once direction bits near fs/2 are ignored | held: both alias to 175, 175 and 200 MHz; the deciding aliases lie 12.5 MHz from fs/2 | docs/logic.md C3: candidates scored against both windows' alias values; 6175/6575 and 2987.5/3387.5 MHz added to ftlread's cases | not built yet (logic, ftlread): on the pending list |
| C4 | supply ripple and noise reach the ring through vref | held for the plan (cgm_bias's entries were "—") | blk_ldo with the real cgm_bias driving vref and ib from the same rippled supply: 5 mV at 5 MHz gives 14.7–29.9 µV on vreg (0.36 MHz at 12 GHz/V at worst), PSR mask met with 9.5 dB margin or more, noise 2.3–2.4 nV/√Hz with the bias's noise included (blk_ldo, five corners) | fixed: cgm_bias filters vref (50 µs), and the ldo's deck measures PSR and noise this way |
| C5 | lock declared after 80 ns cannot tell a captured loop from a slow beat | held: a ring 5 MHz off toggles q400 only every 40 cycles | docs/logic.md C5: lock after about 400 quiet cycles (1 µs) with the detector on; the model asserts ±10 ps whenever lock rises | not built yet (logic, model): on the pending list |
