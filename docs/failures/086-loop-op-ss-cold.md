# 086 loop bench: the whole loop's operating point failed at ss_cold

**What failed.** After the replica sampler (design review W1) and gm_pump's new assist (W9) went
into the whole-loop netlist, its operating point at ss_cold failed ("Transient op failed, timestep
too small", after dynamic and true gmin stepping and source stepping; singular-matrix warnings at
the pulser's and the bank's MOS capacitors) in one run or the other: first in the closed-loop run
(the phase run, alike but for two sources, passed), then, after the replica's hold nodes lost their
.ic and lat400's resistor changed, in the phase run (`python3 benches/loop.py --corner ss_cold`,
run folder build/detect/loop-ss_cold). tt and ss_hot ran.

**Cause.** The whole loop's operating point at ss_cold is marginal for ngspice's default 100
iterations (pll.py's rshunt note says it failed there before the 1 Tohm shunts): small changes of
the netlist move it from converging to not. Not a circuit fault: with more iterations, or with a
smaller rshunt or a gmin, the same decks converge.

**Fix.** The loop bench's netlist sets `.options itl1=1000`, which changes no result, only how long
the solver may try. Scratch copies of both failing decks cut to 10 ps: itl1=1000 converges in
both; rshunt 1e11 and gmin 1e-13 also do; srcsteps/gminsteps 50 and itl6 100 do not.

**Run that shows it.** The scratch decks p0/p1/p2 in build/detect/loop-ss_cold, and the bench at
ss_cold after the change.
