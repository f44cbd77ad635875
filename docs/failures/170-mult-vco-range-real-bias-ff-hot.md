# 170 mult: on the real bias the VCO ran at 308 MHz at vctrl 0.10 V at ff_hot

**What failed.** blk_cp_vco_bias (cp_vco and cp_pump on each multiplier's own cgm_bias pin, the
transistor cgm_bias at the corner; `signoff sim build/l1/flaxlock.toml blk_cp_vco_bias --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`, working tree of 2026-12-21 with cp_vco as committed (unchanged since bdac0ae),
printed figures in build/l1/cpvb_run1.log) found the pins at 9.50 / 9.86 / 7.34 / 14.60 / 10.82 uA
(tt / ss_hot / ss_cold / ff_hot / ff_cold) into cp_pump's diode, and the VCO at 0.10 V at 197.0 /
213.4 / 148.7 / **308.1** / 217.6 MHz, at 0.50 V at 705.8 / 678.2 / 589.1 / 905.4 / 766.8 MHz. At
ff_hot 300 MHz was no longer inside the range; on the ideal 10 uA of blk_cp_vco the same corner read
232.8 MHz (docs/blocks.md).

**Cause.** The ring source is 85 x ib whatever vctrl is; the follower Nfol sinks what the ring does
not take, and vring = vctrl + Vsg(Nfol). At the low end the follower carries most of the source's
current, so its Vsg, and the ring's supply, rise with ib: at ff_hot, 14.6 uA gives 1.24 mA of source
against 0.85 mA at 10 uA, and vring at vctrl 0.10 V was 0.343 V (scratch copy of the ff_hot run deck
with only the f points, build/l1/scratch/ff_hot_base). The ring source ratio is not the knob: it
sets f at 0.50 V, which at ss_cold (7.34 uA, 0.62 mA) is 589 MHz, 7 % above 550 MHz; a smaller ratio
would lose the top at ss_cold for a few MHz at the bottom at ff_hot.

**Fix.** Nfol from 256 to 384 fins: the same excess current at a lower density, so a lower Vsg
where the follower conducts, and no change where the source limits the ring (the follower is off
there). Scratch at ff_hot (build/l1/scratch/ff_hot_f384, ff_hot_f512): f at 0.10 / 0.20 / 0.50 V was
308.1 / 548.6 / 905.4 MHz with 256 fins, 232.4 / 483.2 / 903.8 with 384 (vring 0.318 V at 0.10 V),
186.3 / 437.9 / 902.1 with 512. 384 puts ff_hot back where the ideal 10 uA had it; the lock points
move up (on the real bias 0.16-0.25 V over the corners, 425 MHz near 0.25 V at ss_cold), inside the
pump's 0.15-0.50 V.

**Runs that show it.** blk_cp_vco_bias at the five corners with the fix (build/l1/cpvb_run8.log,
build/signoff/l1-1x.sim.blk_cp_vco_bias): f at 0.10 V 105.3-232.4 MHz, at 0.50 V 588.4-903.7 MHz.
