# 301 ldo standby: a current-limited shunt regulator on vreg does not pull vreg down

**What failed.** A second, small amplifier (vreg against vref, 80/92-fin pair for a +5 mV threshold,
20 uA tail from ib) driving an NMOS sink on vreg, limited to 4 x ib by a mirror in series, added to
the unchanged ldo. At tt in standby vreg stayed at 0.5522 V (+21 mV), the shunt's output at 0.66 V
(fully on) and its sink at its 4 x ib limit; 100 C: +66 mV.

**Cause.** At light load the main amplifier still regulates: its set point is vref plus its own
load-regulation offset (failure note 300), and it sources whatever the shunt sinks. To move vreg
by 1 mV the shunt would have to sink enough to move the pass gate by A x 1 mV, about 27 % of the
pass current: milliamperes. A shunt wins only when the main amplifier is at its top.

**Fix.** Not used; the main amplifier's DC gain was raised instead (failure note 300, Fix).

**Run that shows it.** By hand, DC load sweep with the real cgm_bias at five corners and 100 C
(build/ldo/e1, tag sh1; netlist build/ldo/ldo_try2.sp).
