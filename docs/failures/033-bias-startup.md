# 033 cgm_bias: the start-up feed could not move the gate line once it carried 1 pF

**What failed.** After Cpg was added (failure note: the core amplifier's loop had 7 degrees of
phase margin) the blk_cgm_bias start-up transient at tt ended with
ib_pump = 0.25 nA at 2 us: the core never started.

**Cause.** Start-up was a 20 Mohm resistor from en into the reference diode: 20 nA, of which the
amplifier's tail copied a fifth. 4 nA pulling down 1 pF (Cpg) takes tens of microseconds, and as vdd
ramps Cpg lifts the gate line with it. A first replacement that released the start-up on the
reference diode's voltage (ng) let go too early at ss_hot: the core crept up and needed 0.44 us.

**Fix.** An active start-up: Nsu pulls the gate line down while sg is high; sg is pulled up from en
through Rsg (10 Mohm) and held near 0 V by Nsd once Nn2 conducts (sensed at nd2, which stays low
while the core creeps). No current is injected into the core in operation (Nsu sees Vgs of a few
mV), so gm*Rb is not disturbed.

**Run that shows it.** blk_cgm_bias, five corners, vdd and en ramped 0 -> vdd in 100 ns: t_ib_us =
0.066-0.089 (ib_pump within 1 %), t_vref_us = 0.20-0.43 (vref within 1 %), both counted from
the start of the ramp.
