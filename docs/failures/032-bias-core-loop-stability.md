# 032 cgm_bias: the core amplifier's loop had 7 degrees of phase margin

**What failed.** With the drain-equalising amplifier added (failure note: gm*Rb of the plain beta
multiplier moved +-4 %), the start-up transient stopped with
"Timestep too small ... trouble with node x1.ng" at every step size above 0.05 ns: near vdd = 0.49 V
the core snapped on within a picosecond-scale edge.

**Cause.** The amplifier's loop (pg -> Npb -> nd2 -> amplifier -> pg) had two high-impedance nodes
of a few fF each and no dominant pole: loop gain 29 dB, crossover 1.7 GHz, phase margin 7 deg
(loop broken at Na1's gate; scratch deck at tt, ss_cold, ff_hot).

**Fix.** Cpg, 1 pF from the PMOS gate line to vdd (to vdd so that the output currents keep
following the supply): crossover 67-105 MHz, phase margin 70-72 deg. It also filters the gate line
that sets all six output currents. Its start-up consequence is the next failure note (the start-up feed could not move the gate line).

**Run that shows it.** The blk_cgm_bias start-up transient (0.2 ns steps) now completes at all five
corners.
