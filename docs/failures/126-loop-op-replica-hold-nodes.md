# 126 loop bench: the whole loop's operating point failed at ss_cold on the twelve-cell ring

**What failed.** In the CI run of commit a9750ae (`.ci/run` on a clean clone), the loop bench at
ss_cold stopped in its closed-loop run (loop.sp): "Transient op failed, timestep too small; initial
timepoint: trouble with node xbias.ng", every node NaN, after gmin and source stepping. The phase
run of the same bench (the same circuit but for the reference's and the replica's sources) passed.
tt, ss_hot, ff_hot and ff_cold locked.

**Cause.** The replica sampler's hold nodes (rvp, rvn: 0.65 fF and the wire load) float while its
switch is open, held only by the 1 Tohm shunts; the operating point is ill-conditioned there, and
small changes of the start decide whether Newton converges (failure notes 086, 125). Scratch copies
of the failing deck cut to 3 ps (build scratch, not committed): as committed, with rshunt 1e11, gmin
1e-13 or 1e-11, KLU, or itl1 3000 with 200 gmin steps: all failed; with the replica's sources at
0.3 V, with vctrl's .ic at 0.300 V, without the ring's kick .ic, with an .ic or with a .nodeset of
0.33-0.34 V on rvp and rvn: all converged.

**Fix.** `.ic v(rvp)=0.3 v(rvn)=0.3` in the whole-loop netlist (benches/loop.py, whole_loop, used by
the phase run and the closed-loop run): the floating hold nodes get a defined value for the operating
point only, and the replica's first sample overwrites it. A first try, `.nodeset v(rvp)=0.33
v(rvn)=0.33`, let the closed-loop run converge but made the phase run fail the same way (loop bench at
ss_cold through signoff); on scratch copies of both decks, an .ic or a .nodeset of 0.3 V converged
in both. The replica's hold nodes had an .ic before (failure note 086) that was removed.

**Run that shows it.** The CI run that follows this change (the README names it): the loop bench at
five corners.
