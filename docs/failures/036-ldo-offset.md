# 036 ldo: vreg sat 2-10 mV above vref

**What failed.** The first full blk_ldo run gave vreg - vref = +4.4 (tt), +6.5 (ss_hot), +2.4
(ss_cold), +10.0 (ff_hot), +4.6 mV (ff_cold): vreg 0.5293-0.5412 V, +2.1 % at ff_hot, most of the
+-3 % allowed to vreg before any random offset.

**Cause.** The pass gate must sit where 4 mA flows (0.40-0.55 V over the corners) while the mirror
diode sits at vdd - Vsg(load); the amplifier, whose gain Rx holds near 10 for stability, runs
unbalanced by (o - d2)/A. Matching the loads to the pass device's density (o = d2) removed the
offset but took PSRR at ss_hot from 44 to 38-39 dB (scratch runs with 250 and 350 fins).

**Fix.** A built-in counter-offset: the vreg-side input has 224 fins against 200, which moves vreg
by -n*UT*ln(1.12), about -3.5 mV.

**Run that shows it.** blk_ldo, five corners: vreg_v = 0.5288 / 0.5354 / 0.5254 / 0.5359 / 0.5265 V
(-0.9 % to +1.1 %), PSRR unchanged within 0.8 dB.
