# 172 mult: blk_cp_vco_bias's operating points from scratch failed at some corners

**What failed.** The first blk_cp_vco_bias with the replica timer (build/l1/cpvb_run2.log, run3)
took the standby figures from an operating point with both en low: at ss_cold gmin stepping, source
stepping and the transient operating point failed ("trouble with node xb.ng"), and the transient at
vctrl 0.15 V failed its operating point at ss_cold too, while 0.10, 0.20, 0.25 and 0.50 V solved. A DC
sweep of mult_en from vdd to 0 (each point from the last) failed near vdd/2 at tt, ss_cold, ff_hot and
ff_cold (run3).

**Cause.** As in failure note 058: Newton from the first guess diverges in the kit's models; which
case does depends on the corner and the solver's rounding. Scratch copies of the ss_cold run deck
(build/l1/scratch/op2_*, op3_*): with en low, neither KLU nor rshunt = 1e12 nor both solved at
ss_cold; at vctrl 0.15 V KLU solved (and rshunt did, and so did dropping the ring's .ic).

**Fix, first.** The deck used KLU (as the multiplier's other decks do), ran each frequency point
after a reset from its own parameter, and took the standby figures from the end of a 2 us transient
with the multipliers kept off (the timer run) instead of an operating point. All five corners then
ran without an error (build/l1/cpvb_run4.log); but in the next run of the same deck, with only a
wire load and a parameter node added (run6, stopped on it; its ff_cold log has since been
overwritten), the DC sweep of the pumps with DN on failed at ff_cold ("trouble with node xb.ng" at
its first point), which had solved in run4.

**Fix.** No operating point from scratch but those with every en high and the pumps off (the first,
and each frequency run's with KLU), which solved at every corner in runs 4 and 6: the pumps are
measured in the start-up transient, which starts from the all-off state, as 10 ns steps of UP alone
and DN alone at each vctrl from 30 ns after the multipliers' en. Run: build/l1/cpvb_run8.log, all
five corners without an error (run7 stopped on a slip in that loop's control code).
