# 304 ldo: Cx = 40 pF leaves a slow tail after a load step

**What failed.** With Rx's series capacitor at 40 pF (doublet near 0.8 MHz, chosen to keep the PSRR
margin at ss_hot, 5.73 dB against 5.75 before), vreg after a step of the load from the stopped
ring's 0.2 uA to the ring's 4.6 mA settled within 1 mV of its final value only 504 ns after the
step (0.2 mV: 825 ns) at tt, and blk_ldo's 5 MHz ripple transient at ss_hot read 185 uV
(psrr_tran_5mhz_db 28.6 against 40.6 before): the deck's load steps from 2 to 4 mA at its start,
and the tail was still in the 200-400 ns window.

**Cause.** Above the doublet the amplifier's gain is Rx's (about 10), below it the pair's own: after
a load step vreg first moves by the pass gate's swing over 10 and then creeps to the swing over A0
as Cx charges through Rx, in about the loop-scaled Rx*Cx. The larger Cx, the longer the creep.

**Fix.** Cx = 10 pF (doublet 3.2 MHz at tt): within 1 mV 128 ns after the ring's 4.6 mA returns
(0.2 mV: 208 ns) at tt, 213 ns (328 ns) at ss_hot; the cost is 0.8 dB of PSRR margin at 10 MHz at
ss_hot (5.0 dB against 5.75, blk_ldo of the final netlist, build/ldo/blk_after212). The tail stays
in the wake: the ring runs 4 (tt) to 6 (ss_hot) cycles short over the first 145 ns after it
restarts (build/ldo/wr_final_tt, wr_final_ss_hot); open for the standby relock row to judge.

**Run that shows it.** By hand: ldo and the real cgm_bias with a current step (build/ldo/wk_try8_tt
against wk_try9_tt, wk_final_tt, wk_final_ss_hot); benches/blocks/ldo.sp at ss_hot with the 40 pF netlist (build/ldo/blk_try8_ss_hot).
