# 057 mult, ref_div16: "timestep too small" came from the charge tolerance, not from the kit cells

**What failed.** Under the settings of failure note 054 (gear, reltol 1e-3, abstol 1e-9, chgtol
1e-16, trtol 1, 50 ps maximum step) both blk_cp_mult runs at tt stopped with "Timestep too small
... trouble with node ib" at 112.7 ns (ratio 15) and 154.1 ns (ratio 17); with ngspice's default
tolerances they stopped at 20.07 ns, the first ref25 edge. blk_ref_div16 stopped at tt and ff_cold
at about 1.3 ns (056). itl4 = 100, rshunt = 1e12 or a resistor in place of the ideal ib source did
not help.

**Shortest decks** (build/mult/, 400 MHz ideal input with 20 ps edges, KLU, trap, tt):
- two inverters of our own devices (2 fins each, no explicit capacitor on the node between them,
  50 ps maximum step): stops at 0.514 ns, "trouble with node x", the middle node (p_inv2.sp);
- one kit DFFHQNx1_ASAP7_75t_R toggling (QN to D): stops at 0.544 ns at the kit's clock gate node
  n_m0_g with a 50 ps maximum step, at 1.81 ns with 20 ps, and runs 20 ns with 10 ps (t_*.sp);
- the same flip-flop from the kit's schematic netlist (.cdl, no extracted R or C) stops too, at
  0.531 ns; so do copies of the extracted cell without its capacitors, and model-card copies with
  igcmod = 0 or gidlmod = 0 (d_*.sp). The extraction, the 10 uOhm resistors and the gate current are
  not the cause.

**Cause.** ngspice's truncation-error test (CKTterr) accepts a step when the estimated error of each
charge is within max(abstol + reltol |i|, reltol max(|q|, chgtol) / h). A node of this kit holds
1e-17 to 1e-15 C (0.01-1 fF at 0.7 V), below the default chgtol of 1e-14 C, so the second term
rules: reltol chgtol / h is 1 uA at h = 10 ps, as large as the switching currents themselves. The
test never shortened a step through an edge; the maximum step alone did, and Newton had to cross a
whole edge in one step. The kit's BSIM-CMG Verilog-A has no voltage limiting ($limit), so that Newton
diverged, and every shorter retry failed as well, down to 1e-23 s. (Why the retries fail as well is
read from ngspice's source, not instrumented: OSDI devices are evaluated at the last Newton iterate,
CKTrhsOld, which a rejected step leaves in place, where SPICE's own MOS models predict their
voltages from the accepted history.) 054's chgtol of 1e-16 and trtol of 1 made the test 100 and 7
times stricter, which only moved the stop.

Proof in the same decks, with only chgtol changed (50 ps maximum step): the inverter pair stops at
0.514 ns with 1e-16 and at 4.27 ns with 1e-17, and runs 10 ns with 1e-18, 1e-19 and 1e-20; the
toggling kit flip-flop stops at 0.565 ns with 1e-16 and runs 20 ns with 1e-17 to 1e-20 (period
5.000 ns).

**Fix.** The ref_div16 and cp_mult decks use chgtol = 1e-19 C, KLU, trap and otherwise ngspice's
default tolerances, with a 50 ps maximum step; the truncation error now sets the step through every
edge. No kit netlist is edited and nothing is added to the kit cells. That was enough for ref_div16
and for the multiplier while its divider still carried 0.5 fF on every TSPC node; without those
capacitors (failure note 100) both blk_cp_mult runs at tt stopped again, at 0.357 us (ratio 15,
"trouble with node ib") and 0.354 us (ratio 17, the PFD flip-flop's clock gate; build/mult/cpm_tt_v1).
With trtol = 1 as well (the truncation-error tolerance 7 times tighter) a scratch copy at tt, ratio
17, went past that point to 0.45 us in 235 s (build/mult/cm/q_tr1.sp: 19120 points, 2720 rejected);
the cp_mult deck now has trtol = 1. reltol = 1e-4 instead was started and not finished.

**Runs that show it.** Scratch cp_mult at tt, ratio 17, 300 ns with the new settings (build/mult/cm,
k50_tt.sp): runs to the end in 227 s on a loaded machine (15108 points, 2704 steps rejected and
retried). blk_ref_div16 (with the supply ramp of 058) ran at all five corners, 205-286 s each on a
loaded machine (build/mult/div_tt, div_ss_cold, ... ; the figures are in the report of this change).
The first full blk_cp_mult runs at tt (build/mult/cpm_tt_old) reached 4 us without a stop; what they
showed is failure note 059.
