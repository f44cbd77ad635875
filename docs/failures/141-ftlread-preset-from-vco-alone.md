# 141 ftlread: the multipliers' alignment, taken from cp_vco + cp_div alone, was 9.3 ns off

**What failed.** The ftlread bench set each cp_mult's preset voltage and en's lead from its stage 1:
cp_vco + cp_div alone, enabled from rest 2 ns into the run, the frequency read 50-75 ns after en and
corrected once by the local slope, and the divider's fourth edge after en taken as the start of the
first full-length cycle. At tt the 375 MHz multiplier then locked 48 reference cycles after the
aligned edge instead of 33 (docs/failures/113). Run on the multiplier itself, with its filter held at
that preset all the run and en where the bench put it (the first trim runs, build/ftl2/tt_m1_killed,
trim375 and trim425; frequency over the 30-40 clock periods after the first full-length cycle that
no PFD pulse disturbed, docs/failures/142):

| ratio | stage 1 said | the multiplier itself |
|---|---|---|
| 15 | 0.17099 V gives 375.000 MHz; first full cycle 46.36 ns after en | 374.918 MHz (-219 ppm); first full cycle 37.05 ns after en |
| 17 | 0.19217 V gives 425.000 MHz; first full cycle 34.94 ns after en | 424.959 MHz (-97 ppm); first full cycle 30.47 ns after en |

So the divider's first full-length cycle met its ref25 edge 9.3 ns (ratio 15) and 4.5 ns (ratio 17)
early: the released loop had to pull in that much phase, with PFD pulses far wider than cp_lock's
50 ps window, before its 32 narrow ones could start. The frequency was close (9 and 4 ps a reference
cycle).

**Cause.** Stage 1's copy starts differently from the multiplier: it is enabled 2 ns into the run,
without the 0.3 us with en low in which the multiplier's VCO bias filter charges (docs/failures/059),
and its ib comes from its own diode copy, not cp_pump's; so its clock starts about 9 ns (ratio 15)
later after en than the multiplier's.

**Fix.** A trim run of each multiplier itself (stage 3's first pair of runs): from the same cold
supply, en low for the same time, the filter held at stage 1's preset throughout, the PFD fed its own
divider as reference (docs/failures/142); it measures the clock over 60 ns after the divider's first
full-length cycle and that cycle's time after en. The main run takes the preset corrected once by
the local slope and en's lead corrected for the clock periods it spans.

**Runs that show it.** build/ftlread/tt_mult (stage 1's plan, lock after 48 cycles);
build/ftl2/tt_m1_killed/spec/ftl2_mult/tt (trim375.dat, trim425.dat: the divider's edges and the
clock).
