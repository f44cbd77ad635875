# 191 blk_sa_latch_mult: the VCO's frequency read failed and the deck ran at vctrl 0.54 V

**What failed.** The deck sets cp_vco's vctrl for 375 MHz from a first run at 0.17 V. With that run
cut from 14 to 10 ns (scratch build/latch/scr/q2.sp, tt), the measure of clk's fourth rise fell
outside the run ("out of interval"), the frequency came out as -435 MHz and the secant step put
vctrl at 0.538 V: the whole run (offsets, aperture) was made on a clock near 700 MHz, with no error.

**Cause.** cp_vco in the working tree of 2026-12-21 has a 384-fin follower (its comment cites
docs/failures/170): 0.17 V gives 320 MHz at tt (374.9 MHz in this session's first scratch run,
build/latch/scr/v1c.log, on the 256-fin follower), and its first rise comes about 1.9 ns after the
start, so the fourth rise lies after 10 ns. A failed meas keeps no usable value (known.md).

**Fix.** The first run is 14 ns again and reads the last two rises in it; a second VCO-only run
(20 ns) at the corrected vctrl gives a second point, and vctrl takes a secant step through both; the
deck prints f_clk_mhz from the long run's last period, so a clock far from 375 MHz shows. Slips on
the way, at tt (build/latch/run_tt, overwritten by each try): one secant step alone left the clock at
383 MHz; a 12 ns second run found no second rise; and vctrl's first value was read after the step
that used it, which put the second run at 0.025 V.

**Runs that show it.** build/latch/scr/q2.log (vctrl_v = 0.538331); build/latch/run5 (the fix:
f_clk_mhz printed at each corner).
