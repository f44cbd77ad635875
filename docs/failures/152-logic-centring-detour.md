# 152 logic: the centring's detour from below vth_lo cost 0.4 us more than it needs

**What failed.** At ss_cold the centring ended 4.48 us after MULT's start from vctrl = 0 V (5.40 us
from the rail), past the multipliers' 4 us, so there the centring and not cp_mult sets the cold start
(design review W9; blk_centring at five corners, docs/blocks.md). From below vth_lo seq goes up
until vc_lo clears and then PRE_EXTRA = 240 cycles (600 ns) more before it turns down (failure note
074), sized as "more than 2 R1 (C1 + C2) at the slowest corner" with 26.4 pF and a wide margin.

**Cause.** The detour needs less: C1 must rise (I_up + I_dn) R1 C1 / (C1 + C2) past the crossing so
that the down ramp, not the current's reversal, crosses vth_lo again, which takes less than
2 R1 (C1 + C2) of up current: 321 ns at ss (loop_filter: R1 5 kohm x 1.2, C1 + C2 (21 + 1.3) pF x
1.2); and the down ramp's crossing must be seen D_MIN (60 ns) or more into C_DN, or seq takes it for
a start below vth_lo again. That is 381 ns, less the two sightings' latency (a ref25 edge and three
clk_ref cycles: 7.5 ns or more each).

**Fix.** PRE_EXTRA = 160 cycles (400 ns), 34 ns or more over the sum (rtl/seq.sv; the centring deck
follows it, benches/blocks/centring.sp, and now prints dn_cycles, the cycles of the C_DN pass that
started the count). Each 200 ns less of up current also takes about 200 ns less of down current
back to vth_lo, so the start from below saves about 0.4 us; from above the window nothing changes.
It cannot bring ss_cold under 4 us: the rest is the ramps at 4.1 uA into 26.8 pF.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_centring --corner ss_cold --out
build/logic2/cent_ss_cold`, the same at tt (build/logic2/cent_tt) and at ss_hot, ff_hot, ff_cold
(build/logic2/cent_3c), one ngspice thread each. Done after MULT's start from 0 V / from the rail (us),
and the error against the window's middle (mV), with 400 ns (before, with 600 ns, docs/blocks.md):

| corner | done from 0 V | from the rail | error from 0 V | from the rail | dn_cycles from 0 V |
|---|---|---|---|---|---|
| tt | 2.86 (3.26) | 3.42 (3.42) | -4.5 (-5.3) | -4.9 (-4.9) | 111 |
| ss_hot | 3.26 (3.66) | 3.94 (3.94) | -7.9 (-8.1) | -8.5 (-8.5) | 79 |
| ss_cold | 4.08 (4.48) | 5.40 (5.40) | -3.5 (-3.1) | -6.7 (-6.7) | 79 |
| ff_hot | 1.90 (2.26) | 1.78 (1.78) | **-17.0** (-7.4) | -14.9 (-14.9) | 143 |
| ff_cold | 2.18 (2.58) | 2.42 (2.42) | -5.1 (-8.4) | -9.5 (-9.5) | 127 |

One C_PRE pass from 0 V at every corner and none from the rail; dn_cycles 79 or more against D_MIN's
24 (the sightings' latency was about 100 ns in these runs, against the 15 ns the sizing allows for).
0 V to vc_hi at ss_cold 3.27 us (3.67 before; W9 asks 3.7). ss_cold stays past 4 us, by 0.08 us from
0 V and 1.40 us from the rail. ff_hot from 0 V rests 17.0 mV low, past the +-10 mV of the blocks
table (the rail start there was already -14.9 mV): T_up is the same 192 cycles as before, so the move
is the monitor's 40 ns sampling (+-10 mV at ff_hot's 0.5 mV/ns) landing at another phase on top of
gm_pump's down current exceeding its up current by 8-11 % in the window's upper half (about -7 to
-12 mV over C_BACK); not a cause that PRE_EXTRA sets. The logic bench's centring cases pass (bench
rtl, build/logic2/final: centre_err_mv_v0 +5.6 mV, was +8.1).
