# 146 ftlread: the latch decks stopped at 1.13 ns under trap on the multipliers' clocks

**What failed.** Stages 4-6 at tt on the multiplier clocks of build/ftlread/tt_mult2 (build/ftl2/tt46,
all 23 cases, seeds 0, 1, 2, the near-crossing selection of docs/failures/140): the first latch
deck (latches0.sp, 23 cases' latches with their three copies a clock) stopped at 1.134 ns, in its
fourth slot, with "Timestep too small ... trouble with node vn22_425#branch" (the ring source of case
22 at the 425 MHz latches), under the options of failure note 140 (trap, rshunt 1e12, chgtol 1e-19,
1 ps maximum step), after 427 s of CPU. No read figure came out of the run.

**Cause.** Not isolated beyond the options: scratch copies of the same deck cut to 1.6 ns
(build/lead/lt) stopped at the same instant with trap and trtol 1 (a.sp) and ran through it with
gear and trtol 1 (b.sp: 7057 time points to 1.6 ns). Trap's ringing on the StrongARM's regenerating
nodes, which gear damps, is the likely reason; the slot's 84 ps clock edge leaves the latch longer
near its metastable point than the 20 ps edges of the loop bench's latch run.

**Fix.** The latch decks and the sampling sweep run with gear and trtol 1 (LATCH_OPTIONS). The
stage-4-6 run at tt was restarted on this change after the session's CI; its figure is not in this
commit.

**Runs that show it.** build/ftl2/tt46/spec/ftl2_tt46/tt/latches0.log (the stop), build/lead/lt/a.log
(trap, trtol 1: the same stop), b.log (gear: runs through).
