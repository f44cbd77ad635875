# 190 blk_sa_latch_mult: a 4 ps maximum step stopped the transient, and the deck read stale samples

**What failed.** The first version of benches/blocks/sa_latch_mult.sp (one transient, stopped after
every clock cycle to read q and set the next input) ran at tt with a 4 ps maximum step to save CPU
(scratch build/latch/scr/q4.sp, the deck cut after the aperture phase). At 192.7 ns, during the
offset bisection of mismatch seed 7, ngspice stopped with "Timestep too small; timestep = 5e-24:
trouble with node xv.enb" and exited 0. The control loop went on reading the last stored point:
seeds 7 and 8 came out at -63.94 mV (the bisection's end stop), the aperture at 0 ps and t_sample at
79.99 ps, all printed as if measured.

**Cause.** The kit's BSIM-CMG has no voltage limiting; a step that crosses the StrongARM's
regeneration (2 ps time constant) can leave a state from which no Newton solve succeeds (failure
notes 080, 110). The node named is cp_vco's, not the latch's, as in note 080. The same deck at a
2 ps maximum step (q2.sp) ran through all its cycles (both q2 and q4 ran the clock at the wrong
vctrl of note 191, about 700 MHz; the corrected deck runs at 2 ps through about 310 cycles at every
corner, build/latch/run5).

**Fix.** A 2 ps maximum step (tmaxs in the deck). After every cycle the deck checks that the
transient reached the cycle's end; if not it prints "error: the transient stopped ...",
sim_complete = 0 and no figure.

**Runs that show it.** build/latch/scr/q4.log (the stop), q2.log (2 ps: runs through),
build/latch/run5 (the deck as it stands, five corners).
