# 273 standby leakage: one DC deck of all seven blocks did not converge, and an op after alter found another solution

**What failed.** The first standby leakage run held cgm_bias, ldo, ring, out_buffer, ss_pulser,
gm_pump and vc_monitor in one deck and swept vctrl once a channel and clock level: 176 CPU-seconds at
tt, every sweep's start going through gmin and source stepping. A `op` after `alter` of the band
sources read +231 pA into vctrl at 0.15 V, band 18, where the DC sweep read +1028 pA; a 3 us
transient from the operating point at 0.15 V held 1028 pA. The same deck swept once with the
channels and clock selected by B-sources (nested DC sweep) ended in "Transient op failed, timestep
too small"; with rshunt 1e12 it ran in 82 s but moved the result by 2-10 pA (the shunts on the
varactors' inner nodes draw from vctrl).

**Cause.** Weakly held nodes of the stopped ring (the segment-bias node so, 10 Mohm and leakage
only; MOS capacitors' inner nodes) with the other blocks' latches and mirrors in one matrix: the
Newton steps need gmin stepping at nearly every point, and a fresh operating point can stop on a
point that the transient leaves.

**Fix.** Two decks added (they meet only at the ideal vctrl source and vdd): cgm_bias, ldo, ring and
out_buffer, one DC sweep a channel's band; cgm_bias, ss_pulser, gm_pump and vc_monitor, one nested
sweep (vctrl inside the clock level). No `op` is read: every value is a sweep point reached from its
neighbour. Their sum at tt, band 18, 0.15 V: 1022 + 7 = 1029 pA against the one deck's 1028 and the
transient's 1028. 22 CPU-seconds for both at tt.

**Run that shows it.** Scratch decks in build/acqb/scratch/lk (full.sp, sw.sp, tr.sp, pa.sp, pb.sp)
and build/acqb/scratch/t1; the fixed runs in build/acqb/tt.
