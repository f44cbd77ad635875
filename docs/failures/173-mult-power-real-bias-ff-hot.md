# 173 mult: on the real bias a multiplier draws about 0.86 mW at ff_hot (budget 0.8 mW)

**What failed.** blk_cp_vco_bias (build/l1/cpvb_run8.log, working tree of 2026-12-21, cp_vco with
Nfol 384 and the replica timer): the two multipliers' vdd pin with both VCOs at vctrl 0.50 V and the
pumps idle drew 1.038 / 0.927 / 0.733 / 1.712 / 1.283 mW (tt / ss_hot / ss_cold / ff_hot / ff_cold),
0.52 / 0.46 / 0.37 / **0.86** / 0.64 mW a multiplier. cp_mult's budget is 0.8 mW (architecture,
Blocks); its PFD, divider and lock detector add about 0.01 mW at tt (blk_cp_mult 0.575 mW against
the VCO's 0.565 mW, docs/blocks.md).

**Cause.** The ring's source is 85 x ib at every vctrl (the follower sinks what the ring does not
take), so the VCO draws 85 x ib x vdd at lock too, and the pin's current doubles from ss_cold (7.34 uA)
to ff_hot (14.60 uA). The ratio cannot come down: at ss_cold the same 85 x ib gives 588 MHz at
0.50 V, 7 % above 550 MHz (note 170).

**Fix.** Not made (out of this change's time). The draw must stop following ib at the fast corners:
either a ring supply that passes only what the ring takes (a regulator in place of the source and
shunt follower), or a source current with less spread over the corners than the constant-gm copy.
Either changes cp_vco's noise and gain and needs blk_cp_mult again.
