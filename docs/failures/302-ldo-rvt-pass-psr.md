# 302 ldo: an rvt pass device cuts the 100 C standby offset to a third and loses the PSRR mask at ss_hot

**What failed.** To lower the pass device's leakage in standby (lvt, 8000 fins: 13-22 uA at 100 C
with the gate at vdd; rvt: 2.0-3.4 uA) the pass was made rvt, with Cx and the 4 x ib minimum load.
Standby vreg came to +4 to +5 mV over vref at 0-25 C and +15 mV at 100 C (against +39 to +41 mV
with lvt), but blk_ldo at ss_hot gave PSRR 32.5/29.8/29.9/30.2/30.9/33.0 dB at 1/10/20/30/50/100
MHz, least margin to the Kvdd x PSR mask -4.9 dB, dropout 71.5 mV; tt: margin 6.3 dB, dropout
70.3 mV. 12000 rvt fins: margin +0.3 dB at ss_hot, dropout 54 mV.

**Cause.** At 4 mA the rvt device needs 55-100 mV more gate drive and leaves weak inversion: with
110 mV across it at ss_hot its intrinsic gain gm*ro, which sets the PSR below the crossover, falls
(the reason for the wide lvt device in the header's PSR note).

**Fix.** The pass stays lvt, 8000 fins; the 100 C standby residue is reported, not closed.

**Run that shows it.** By hand, benches/blocks/ldo.sp with the trial netlists at tt and ss_hot
(build/ldo/blk_try4_tt, blk_try4_ss_hot, blk_try6_ss_hot); pass device alone (build/ldo/e3).
