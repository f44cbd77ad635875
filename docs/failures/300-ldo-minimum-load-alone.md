# 300 ldo standby: a minimum load alone leaves vreg 16-54 mV above vref

**What failed.** The first fix of docs/failures/272: a minimum load on vreg mirrored from the ldo's
ib (20 fins from the tail's filtered bias, about 48 uA at tt), nothing else changed. With the ring
stopped vreg no longer climbed to vdd, but sat at 0.5505 V at tt (vref 0.5310: +19.5 mV), +16 mV at
ss_cold and ff_cold and +50 to +55 mV at 100 C (0.6075 at ss_hot, 0.6166 at ff_hot). The standby
deck's hold leakage at tt went from -331 to -44.5 pA, not to the -25.6 pA of an ideal vreg = vref;
at 100 C (tt's process) -266 pA against -123 pA.

**Cause.** Load regulation, not leakage. Between the ring's 4 mA and a load of tens of uA the pass
gate moves up by 0.13-0.22 V, and the amplifier, whose gain Rx holds near 10 for stability, needs
(o - d2)/A of input for it. At 100 C the pass device leaks 13-22 uA at vsg = 0, so the gate sits
within 40 mV of vdd, the mirror output leaves saturation and the gain falls further. A larger load
helps only logarithmically (+40 uA: -3 mV at tt).

**Fix.** Rx's DC path removed (Cx in series, 10 pF), so the amplifier has its own DC gain (about
20 at 25 C), with the minimum load at 4 x ib (16 fins) and the counter-offset of the inputs cut from
12 % to 6 %. Standby vreg then sits 5-8 mV above vref at 0-25 C and the hold leakage is within
0-9 pA of an ideal vreg's; at 100 C a residue of 39-41 mV stays, open (blocks/ldo.sp, Standby):
-246 pA at ff_hot against -135 pA with an ideal vreg and -893 pA before
(build/ldo/lk_final_*, lk_ideal_*, lk_before_*).

**Run that shows it.** By hand at the five corners and at 100 C, DC load sweep 0-40 uA with the real
cgm_bias (build/ldo/e1, tag nbl20); standby decks of benches/model_acq_blocks.py run 5 with this
netlist (build/ldo/lk_try_tt, lk_try_tt100) and with an ideal vreg = vref (build/ldo/lk_ideal_*).
