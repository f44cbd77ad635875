# 267 model_latch: the L4 deck's operating point failed once its streams were shortened

**What failed.** With the L4 run cut to 16 streams of 3 samples (failure note 266), the L4 deck at tt
(build/latchm/tt, the run of 11:16 UTC) stopped before its first time point: "Dynamic gmin stepping
failed", "singular matrix: check node n.xl1.n4#di", "source stepping failed", "Transient op failed,
timestep too small"; the gear rerun failed the same way and the bench gave no figure.

**Cause.** At the operating point clk is low, so every copy's NOR SR stage holds either state, and
the taps sit at whatever level each stream's first phase puts them. The operating point of sixteen
bistable copies at those levels is a matter of Newton's luck (as failure note 243's pulser deck);
the 4-sample streams of the run before had other first phases and converged.

**Fix.** A .nodeset for each copy: the precharged state with clk low (o1, o2, di1, di2, qb and ckb
at vdd; s, r, cki and q at 0). The rerun at tt then took 18.8 CPU-seconds for the L4 deck against
35 s for the 4-sample deck before (the operating point had been costly too), and the bisection
deck's figures did not move; the final five-corner pass ran every L4 deck through (16.9-27.2 s).

**Runs that show it.** build/latchm/tt/ml_latch_l4.log of the failing run was overwritten by the
fixed bench's run in build/latchm/tt; the failing text is quoted above from it.
