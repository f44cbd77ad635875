# 035 ldo: the bias current's noise reached vreg through the error amplifier's tail

**What failed.** With the real cgm_bias in place of an ideal 10 uA source, vreg's noise at 1 MHz at
ss_hot rose from 3.75 to 4.38 nV/rtHz (scratch deck), 0.6 nV/rtHz under the 5 nV/rtHz budget
(design review R11).

**Cause.** ib_ldo carries about 7.5 pA/rtHz (its mirror chain in cgm_bias), which the tail copies
40 times. The error amplifier is deliberately unbalanced (the pass gate sits 20-70 mV above the
mirror diode; failure note: vreg sat 2-10 mV above vref), so part of the tail's noise reaches the output as a differential signal.
vref's own contribution was below 0.9 nV/rtHz at 1 MHz (cgm_bias's 50 us filter).

**Fix.** An RC on the tail's gate inside the ldo (Ri 200 kohm, Ci 5 pF: 160 kHz).

**Run that shows it.** blk_ldo at ss_hot: noise_1mhz_nv = 3.82, noise_mean_nv = 2.33.
