# 087 detector: ss_pulser's deck lost its operating point at ss_cold

**What failed.** After lat400's stage was resized (6-fin output inverter, 2-fin driver, 22k:
failure notes 083 and 085), blk_ss_pulser at ss_cold printed zeros: "The operating point could not
be simulated successfully", singular-matrix warnings at the sampler switches' inner nodes
(xs1..xs3 nsn#di) and the pulser's MOS capacitors (ncp, ncl), dynamic and true gmin stepping
failed. The other four corners ran (build/detect/ssp2), and the deck had run at ss_cold before.

**Cause.** The deck's three samplers hold their nodes through off switches only, and the MOS
capacitors' inner nodes have no DC path (pll.py's rshunt note, for the loop bench); whether the
operating point converges there is a matter of luck, and the resized stage tipped it. 1000
iterations did not help.

**Fix.** The deck sets gmin = 1e-13 S (30 fA a junction at 0.3 V, nothing against any of its
figures). The first fix, rshunt = 1e12 as in the loop bench, converged at ss_cold but lost ff_cold
instead (build/detect/ssp3); 1000 iterations and rshunt 1e14 did not help. Scratch copies of both
failing decks with gmin alone converge (ss_cold: lat400_delay_ps 32.4, tau_p_ps 206.7; ff_cold:
25.8, 178.7).

**Run that shows it.** build/detect/ssp2 and ssp3 (ss_cold, ff_cold: t1, t2 in the run folders),
then blk_ss_pulser at five corners with gmin (build/detect/ssp4).
