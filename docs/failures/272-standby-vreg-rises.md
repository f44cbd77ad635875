# 272 standby: the ldo loses regulation with the ring stopped, and the hold leakage is 2-5 times W11's share

**What failed.** In standby (rtl/seq.sv STBY: cgm_bias and ldo on, ring, out_buffer, pulser and pump
off) the DC run of cgm_bias, ldo, ring (en low) and out_buffer puts vreg at 0.694 V at tt (vdd 0.70),
not 0.53 V. The current that the standby blocks draw out of vctrl at the channels' hold points
(vc_lock of N = 12, 13, 14) is -332 / -278 / -153 pA at tt (negative: into vctrl, it rises), -700 pA
at the worst channel at 100 C with tt's process, and -1.15 nA at 0.15 V; design review W11 allows
0.15 nA for everything on vctrl at the hold point at ff_hot. With vreg held at 0.53 V the ring alone
gives +2 pA at 0.325 V and +262 pA at 0.15 V (blk_ring's figures, reproduced by hand).

**Cause.** The ldo has no minimum load. With the ring's footer open the ring draws about 0.2 uA
from vreg, less than the 8000-fin lvt pass device leaks with its gate at the error amplifier's top
(pass gate 0.686 V, 14 mV below vdd; the mirror and Rx keep it from reaching vdd), so vreg climbs to
about vdd - 6 mV. The fixed varactor's gate bias is vreg itself (ring_rb from vreg) and the b3
segment's follows vreg while b3 is low: about 0.16 V more gate bias raises their gate current into
vctrl about a hundredfold at the hold point. gm_pump and vc_monitor add -7 to +8 pA over 0.15-0.50 V.

**Fix.** blocks/ldo.sp: a minimum load Nbl of 4 x ib on vreg, and Cx in series with Rx so that the
amplifier keeps its DC gain and can pull the pass gate to vdd (docs/failures/300-304 record the tries):
standby vreg 5-8 mV above vref at 0-25 C (0.5388 V at tt) and the current into vctrl at the hold point
-33.8 pA at tt (build/ldo/lk_final_tt). Open: at 100 C vreg still sits 39-41 mV above vref and the
current is -180 to -320 pA at the hot points against W11's 0.15 nA; with an ideal vreg = vref it is
still -135 pA at ff_hot, so the rest is the ring's varactor bias (docs/blocks.md, ldo).

**Run that shows it.** build/acqb/tt (leak_vreg_v = 0.694, leak_hold_pa = -332, leak_hold_hot_pa =
-700): `python3 benches/model_acq_blocks.py --corner tt --base build/base/tt/params.json --out
build/acqb/tt`, decks ma_leak_ring.sp and ma_leak_pump.sp. The operating point's pass gate and vreg
by hand from the same deck (build/acqb/scratch/lk).
