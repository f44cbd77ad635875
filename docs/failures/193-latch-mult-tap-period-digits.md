# 193 blk_sa_latch_mult: the tap's period cut to six digits moved its crossings by up to 2 ps

**What failed.** At ss_cold (build/latch/run_c4_tapround, the deck before this fix) five decisions of
the L4 run (samples 3, 18, 33, 48, 63: one crossing type, every 15th sample) differed from the ideal
sign sampler, their crossings 0.6-2.0 ps before the latch's sampling instant; sample_delay_ps came out
27.42 ps against the step method's t_sample_ps of 26.47 ps. At tt (build/latch/run_tt) the same
check had found no difference, and in an earlier tt run two (0.30 and 0.78 ps).

**Cause.** The tap is a trapezoid of phase (t - dly) / ttap, and ttap was passed to its source with
`alter vtap dc = $&t0`, six significant digits (failure note 192): 0.5e-6 ns of rounding over about
4000 tap periods at 700 ns is 0.011 of a period, 2 ps. The control section placed each crossing, and
judged the ideal sampler, with the exact period; the circuit had the rounded one, so the tap sat up to
2 ps off, more as the run went on. Aperture, offsets and t_sample do not use the tap.

**Fix.** ttap is the sum of a six-digit part and the rest in 1e-6 ns (vtap, vtapf), as the clock edge
in note 192.

**Run that shows it.** build/latch/run5 (all five corners on the fixed deck).
