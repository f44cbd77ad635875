# 303 ldo: a source follower before the pass gate moves the offset to the ring's load

**What failed.** To keep the amplifier's output out of the rail in standby, the pass gate was driven
through a PMOS source follower (slvt, 20 then 200 fins, 2 x ib from vdd) from the amplifier's
output. 20 fins: a 0.2 V shift put the output at 0.19 V at 4 mA at ss_cold, the input pair left
saturation and vreg fell to 0.4943 V (-31 mV) at 4 mA. 200 fins: vreg -7.6 mV at 4 mA at ss_cold,
and at 100 C the follower was nearly off in standby, so the output still came within 60 mV of vdd
(standby +29 mV at ff_hot).

**Cause.** The shift that keeps the output clear of vdd in standby takes the same amount of headroom
from the bottom at full load, where the output already sits at 0.40-0.55 V over a tail near 0.1 V;
and a follower whose current source is in triode at the top shifts little there.

**Fix.** Not used (failure note 300, Fix).

**Run that shows it.** By hand, DC load sweep 0-6 mA with the real cgm_bias (build/ldo/e1, tags fol1,
fol2; netlist build/ldo/ldo_try7.sp).
