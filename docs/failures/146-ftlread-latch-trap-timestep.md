# 146 ftlread: the latch decks stopped at 1.13 ns on the multipliers' clocks (open)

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

**Fix.** Not found. The latch decks and the sampling sweep were moved to gear with trtol 1
(LATCH_OPTIONS), but the rerun of stages 4-6 at tt on that change (build/ftl2/tt46b) stopped at the
same instant, 1.1344 ns, with the same node, after 682 s of CPU: the cut copy that ran through
differed only in its stop time (1.6 ns against 27.5 ns), which sets ngspice's first step and
breakpoint handling, so the pass of b.sp was not a fix. gear stays (no run was worse with it). Case 22's
425 MHz latches alone (their source, the three copies and the clocks cut out of the same deck,
build/lead/lt/c22t.sp and c22g.sp, the whole 27.5 ns) ran through under both trap (37 500 time
points) and gear (69 383): the stall is not in that slot by itself but in the step sequence that the
whole deck's many latches make together. The next try is one latch deck a case (its three clocks and
copies), run side by side, which also gives each deck fewer time points.

**Runs that show it.** build/ftl2/tt46/spec/ftl2_tt46/tt/latches0.log (trap: the stop),
build/ftl2/tt46b/spec/ftl2_tt46/tt/latches0.log (gear: the same stop), build/lead/lt/a.log (trap,
trtol 1, cut to 1.6 ns: the same stop), b.log (gear, cut to 1.6 ns: runs through), c22t.log and c22g.log (case 22's 425 MHz latches alone: run through).
