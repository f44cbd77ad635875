# 232: the loop bench's vc_monitor power run stopped at ff_cold

**What failed.** `signoff sim signoff/flaxlock.toml loop --corner ss_hot,ff_cold -j 2` (working tree
of 2026-12-21, R1 4.65k): at ff_cold the bench exited 1 in its vc_monitor power run (L5), "Timestep
too small; time = 1.31 ns ... trouble with node x1.nb", so lock_tt, power, ref_spur and model_match
had no figure there. ss_hot ran through (locked, spur -78.5 dBc, step_error_pct 6.7).

**Cause.** The run copies blk_vc_monitor's solver (50 ps steps, chgtol 1e-20, the break sources of
note 063) under trap; at ff_cold with the drift window's new thresholds (0.2136 and 0.4189 V, note
250) the comparator's internal node nb rings from the operating point and trap cannot take the step
1.3 ns in, before the first clock edge. The same deck with rshunt 1e14 or 20 ps steps stopped the same
way.

**Fix.** That run alone uses gear (pll.run_ngspice's method argument): the deck from the failed run,
under gear, runs through its 66 ns in 2122 points, vc_monitor 0.0154 mW at ff_cold (by hand,
build/lead/vcm).

**Run that shows it.** The loop bench at ff_cold in the sign-off run (README).
