# 034 ldo: PSRR at ss_hot fell to the mask with a 3000-fin pass device

**What failed.** With a 3000-fin pmos_lvt pass device (1.33 uA/fin at 4 mA) the ldo, fed by the
real cgm_bias, gave PSRR 35.3-35.4 dB from 1 to 10 MHz at ss_hot: no margin to the 34.7 dB the
Kvdd*|PSR| mask asks for at 12 GHz/V (flaxlock architecture, Main loop). tt gave 47.8 dB and
ss_cold 41.5 dB (scratch deck, AC on the common supply). A symmetric mirror load (pmos_lvt at the
pass device's density) did not help: 43.6-43.9 dB at ss_hot with 2 nF.

**Cause.** Below the loop's crossover PSR ~ 1/(A*gm_p*ro_p). At 0.665 V the pass device has 135 mV
across it; at 100 C that is about 4 UT, so a device in moderate inversion is at the edge of triode:
gm_p*ro_p was 6.1 at ss_hot against 18 at tt.

**Fix.** A pass device in weak inversion: 8000 fins (0.5 uA/fin), gm_p*ro_p = 12.7 at ss_hot (22-30
at the other corners). Its larger gate (about 0.3 pF) lowered the second pole, so the error
amplifier's gain is set by Rx (5 kohm across the mirror nodes) to keep the crossover below it with
Co = 1 nF (phase margin 69-80 deg, scratch loop-gain deck).

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_ldo --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`: psr_margin_db >= 9.5 (ss_hot, PSRR 44.6 dB at 1 MHz).
