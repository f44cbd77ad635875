# 084 detector: gm_pump's deck lost an operating point at ss_cold with the new assist

**What failed.** With the assist rebuilt (one reference, 2-stack mirrors, parked outputs: design
review W9), blk_gm_pump at ss_cold printed gm_n14_us = 0, gm_r1_n14 = 0 and gmn_spread_pct = 150:
the third Gm sweep (nsel = 2) found no operating point ("Transient op failed, timestep too small",
trouble at cgm_bias's xb.ng, at ib5, or at a copy's new node x6.dpa), and the deck's measures kept
their initial zeros. The other four corners and the other sweeps ran; the deck with the old assist
had run at every corner (build/detect/base_gm_pump).

**Cause.** Not found in the time there was. The six pump copies each add seven stack-middle and
mirror nodes; ngspice's gmin and source stepping from the previous sweep's state fail for this one
bias set. itl1/itl2 500 and gminsteps/srcsteps 20 did not help (the latter lost all three sweeps).

**Fix.** `.options gmin=1e-13` in the deck (30 fA a junction at 0.3 V, below every figure, the
leakage figures being tens of pA): all three sweeps converge (scratch copy of the ss_cold deck:
gm_n12/13/14 = 132.8/122.1/113.3 uS). The deck still prints a zero rather than failing when a sweep
is lost: a measure whose analysis failed keeps its old value (known facts of these tools); the
figures were read against the log's errors here, and the deck still has that hole.

**Run that shows it.** blk_gm_pump ss_cold (build/detect/gmp2), then the scratch copies t0-t3 in
its run folder.
