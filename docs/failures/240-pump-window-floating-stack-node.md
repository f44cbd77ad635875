# 240 detector: a device-only pump window lost the operating point (a node between two off switches)

**What failed.** The first device-only windows of ss_pulser (the RC window replaced by always-on
PMOS stacks, working tree of 2026-12-21): two stacks of one-fin PMOS, each with its own latn switch on top,
stack B with a boost switch under it. blk_ss_pulser printed zeros ("Transient solution failed",
nan at every node) at ss_cold and ff_cold with 4-stack rvt (build/taup/r_v2), at ff_cold with
4-stack slvt and a 110-fin capacitor (build/taup/r_v3). With one shared latn switch on top of both
stacks it failed at ss_cold again (build/taup/r_v19, r_v20).

**Cause.** With boost high (the deck's copy x5) the node between B's latn switch and its open
boost switch floats at DC; with the switch on top, the stack nodes between the off switch and xp
(held at 0 V, where a PMOS with its gate at vss is off too) have no DC path either. A copy of the
failing ff_cold deck with x5's boost tied low converged (build/taup/r_v3/ff_cold/t1.sp).

**Fix.** Both stacks hang from vdd, where every always-on PMOS is on, and meet at pt above the one
latn switch (NPt) into xp: at DC every stack node is at vdd, and B's nodes under its open boost
switch reach pt. That topology ran at all five corners in every sizing tried but two, which lost it by luck
(note 243).

**Run that shows it.** build/taup/r_v2, r_v3, r_v19, r_v20 (ss_pulser scratch variants v2, v3,
v19, v20 with blk_ss_pulser's deck, by hand); the fix: build/taup/r_v21, r_v22 and fin2.
