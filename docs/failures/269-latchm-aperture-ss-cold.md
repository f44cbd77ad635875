# 269 model_latch: at ss_cold the short run's aperture lies 0.70 ps below the full deck's

**What failed.** benches/model_latch.py by hand at the five corners (build/latchm/<corner>) gives an
aperture (10-90 % of the sampling function, step method) within 0.02 ps of blk_sa_latch_mult's at
tt, ff_hot and ff_cold, 0.25 ps below at ss_hot (3.83 against 4.08 ps) and 0.70 ps below at
ss_cold (3.28 against 3.98 ps). The full deck run by hand at ss_cold on this tree
(build/latchm/full_ss_cold, ngspice on benches/blocks/sa_latch_mult.sp with the corner's header)
repeats its docs/blocks.md figures: aperture 3.98 ps, t_sample 26.57 ps, the eight seeds' offsets
within 0.14 mV of the short run's. The middle of the short run's sampling function, (tau_90 +
tau_10) / 2 = 26.68 ps, lies 0.11 ps from the full deck's t_sample: the two differ in the
function's width, not its place.

**Cause.** Only in part found. Ruled out by scratch runs at ss_cold: the integration method (gear
in place of trap: the same end points, build/latchm/scr/sc/bis_gear.log) and the clock pin's load
(the clock captured from cp_vco with a real sa_latch on clk at 2 ps steps in place of 10 fF: the
same aperture, build/latchm/scr/clklatch). Found: the shortened replayed cycle (500 ps against
2.67 ns) moves tau_10 0.16 ps earlier and leaves tau_90 where it is (a replayed period of 2.4 ns,
build/latchm/scr/flat600: aperture 3.52 ps). Left: about 0.46 ps, which neither the clock's shape
nor the solver explains; the full deck bisects all three fractions interleaved in one latch (each
decision follows another fraction's), the short run one fraction a copy, and at ss_cold the full
deck's own figure moved 0.15 ps with a change that does not touch the step method (failure note
193), and its sweeps turned three times within 0.4 ps. Which of the two histories the loop's latch
sees is not settled here.

**Fix.** None in the circuit (sa_latch is unchanged). The short run stays as it is, within its
90 CPU-seconds; sigma_t_s at ss_cold is 1.28 ps where the full deck's aperture gives 1.55 ps, and at
ss_hot 1.49 against 1.59 ps. A model run that needs the wider figure may scale sigma_t_s by the
full deck's aperture over the short run's (1.21 at ss_cold, 1.07 at ss_hot); either way sigma_t_s
stays near a tenth of the 11.9 ps that the 375 MHz latch steps a sample at N = 14.

**Runs that show it.** build/latchm/ss_cold, ss_hot (the short run), build/latchm/full_ss_cold (the
full deck), build/latchm/scr/flat600, clklatch, sc (the scratch runs named above).
