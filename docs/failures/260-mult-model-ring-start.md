# 260 mult model: the multiplier's ring did not start from rest below about 0.16 V

**What failed.** The first VCO run of the model bench's multiplier runs (benches/model_mult.py, by
hand at tt, build/mult/scratch/tt, first mm_vco) enabled cp_vco in the sequencer's order (the bias's
en at 10 ns, the multipliers' en at 310 ns) with vctrl from a source stepped up from 0 V, and stopped
with "mm_vco: the x15 VCO gave 0 clk edges at vctrl 0.000 V". The clock stayed still through the
0.00, 0.05, 0.10 and 0.125 V steps and gave its first edge at 551.7 ns, 11.7 ns into the 0.15 V step,
where blk_cp_vco_bias's ring, kicked out of its DC state, runs at 143.2 MHz at 0.10 V (docs/blocks.md).

**Cause.** At en the ring's nodes rise together from 0 V (Ndis held vring at 0) to its symmetric DC
state. The ring leaves that equilibrium only when its loop gain makes a small asymmetry grow; in
ngspice the asymmetry is rounding, so the departure takes many growth time constants and comes at a
higher vctrl than the one at which a running ring keeps running (a kicked ring runs down to 0.10 V and
below). In a cold start the PFD holds UP from ref25's first edge (no div edge yet), and vctrl rises
from 0 V by the pump's step on R1 (about 0.13 V within 20 ns) and then 0.6 mV a ns: the ring then
starts near lock (375 MHz is at 0.196 V at tt).

**Fix.** The curve and the start are two runs. mm_vco kicks the ring (.ic on a ring node) at 0.50 V
and steps vctrl down to 0.10 V, so the ring runs at every point. mm_start reproduces the cold start
(the sequencer's order, UP held from ref25's first edge into the real cp_filter) and stops at the
ring's first clk edge (`stop when`): at tt 89.6 ns after en, at vctrl 0.164 V (build/mult/tt). The
model (model/mult.py) keeps the ring still until vctrl first reaches that vctrl. Whether a real ring,
whose departure noise sets rather than rounding, starts lower is not shown by these runs; on the tt
parameters the modelled lock moves by one ref25 period (40 ns; earlier at x15, later at x17) if the
ring starts at 0.10 V instead.
