# 127 loop: the operating point failed with the main sampler's hold nodes free (planted fault at tt)

**What failed.** CI of commit 31388c6 (`.ci/run` on a clean clone): the planted fault swap_vsp_vsn
(gm_pump's inputs swapped in a copy of the loop bench) must fail spec:lock_tt with locked = 0, but
its loop run at tt stopped before the transient: "Transient op failed, timestep too small" after
gmin and source stepping (build/signoff/flaxlock-1x/faults/swap_vsp_vsn of that CI clone). The
unfaulted loop ran at all five corners in the same CI. The fault's deck differs from the product's
only in the swapped pins; with the cgm_bias of commit 75a2c31 (vref's slope that follows the
process) the operating-point search took another path and did not converge.

**Cause.** The main sampler's hold nodes vsp and vsn float while its switch is open, as the
replica's did (failure note 126): the operating point there is set only by leakage, and whether the
search converges depends on small changes elsewhere. A scratch copy of the fault's deck
(build/lead/opt, f0.sp: `tran 1p 2p`) failed the same way.

**Fix.** The loop bench holds vsp and vsn at 0.3 V by .ic for the operating point only, as it holds
the replica's rvp and rvn; gm_pump is off until pen rises at 10 ns, and the sampler overwrites both
nodes at its first samples, so nothing the loop does depends on the value. The scratch copy with the
.ic (f1.sp) found its operating point at once.

**Runs that show it.** build/lead/opt/f0.log (fails), f1.log (the .ic: converges); the CI run of the
next commit for the whole set.
