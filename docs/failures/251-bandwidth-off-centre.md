# 251: the loop's -3 dB point sat above the middle of 7-13 MHz (bandwidth, attempt 3)

**What failed.** The model bench at five corners (`signoff sim signoff/flaxlock.toml model --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`, commit d10163e: the drift window of note 250 and ss_pulser's
device-only tau_p of notes 240-243) read the bandwidth row 7.74-13.56 MHz over the five corners, the
three channels, each channel's band and neighbours, the window's vctrl grid and R, C +-20 % apart:
13.56 MHz at ff_cold against the row's 13 MHz. Per corner: tt 8.37-12.64, ss_hot 7.74-12.37,
ss_cold 7.98-11.76, ff_hot 8.79-12.59, ff_cold 8.99-13.56 MHz; phase margin 58.0 deg or more.

**Cause.** The spread itself fits (13.56 / 7.74 = 1.75 against 13 / 7 = 1.86), but its geometric
middle was 10.24 MHz against the row's 9.54. The filter and Gm were placed in docs/loop.md from the
continuous loop with half a reference cycle of delay, which reads the -3 dB point lower than the
exact sampled loop for the same gain (note 220), and from the tt values alone; the architecture asks
f_c centred on the measured gain product.

**Fix.** R1 (loop_filter's lf_r1) from 5 k to 4.65 k: the loop gain by 0.93 (Gm*R1; rfac still
cancels), the zero and C2's pole 7.5 % higher. The model on the same block runs with R1 x 0.93
predicted 7.27-12.61 MHz, PM >= 56.6 deg; a Gm x 0.93 instead gave 7.22-12.60 MHz (R1 is the one
ideal element and moves nothing else). The logic bench's plant and model/ftl.py's assist
arithmetic take the new R1 (rtl bench: 0 failures of 51).

**Result.** The model bench at five corners on it (same command, working tree of 2026-12-21 with
lf_r1 = 4.65k): bandwidth 7.27 MHz (ss_hot) to 12.61 MHz (ff_cold), met, 3.8 % and 3.0 % inside
the limits; phase margin 56.6 deg or more (boost 49.1 deg or more); lock-in 7.37 MHz or more. The
margins are thin: the Kv/f0 spread inside the window (+-9.7 to +-16.2 %, budget +-4 %:
budget-kv-flatness on signoff/pending) is what is left to take out.

**Run that shows it.** `signoff sim signoff/flaxlock.toml model --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 5`; the sign-off run's figures are in the README's table.
