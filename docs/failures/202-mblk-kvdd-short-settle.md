# 202 model bench's block runs: the ideal-vreg Kvdd runs read 2.5 ns after the operating point

**What failed.** Run 3 of `benches/model_blocks.py` (ring and out_buffer on an ideal vreg, at band
and vc_lock) first held vreg at the sweep's mean for 2.5 ns (9 ns only in N = 14's run, which carries
the out_buffer copies for the supply sensitivity) before its -10 mV and +10 mV levels. Its frequency
at the sweep's vreg, against N * f_ref (f_ideal_nNN_ppm), read -228 and -256 ppm at ss_hot and -170
and -198 ppm at ss_cold for N = 12 and 13, where N = 14's 9 ns runs read -3 and +46 ppm.

**Cause.** Not separated; the runs with 9 ns before the first reading agree with the ldo runs at
every corner (below), so something in the ring and out_buffer on an ideal vreg still settles
between 2.5 and 9 ns from the operating point (out_buffer's self-bias, 0.5 Mohm into its coupling
capacitor, is one such). Kvdd itself, a difference of two later levels, moved by less than 0.1 % at
ss_hot (6.988 against 6.986 GHz/V at N = 12).

**Fix.** Every channel's run holds the first level 9 ns (KVDD_T0). f_ideal_nNN_ppm was then -35 to
+88 ppm over the five corners and three channels, and is -34 to +56 ppm on the cgm_bias with the
0.22-0.43 V window (`python3 benches/model_blocks.py --corner C`, build/mblk, working tree of
2026-12-21).

**Run that shows it.** The same command at ss_hot and ss_cold; the 2.5 ns runs were the module's
earlier state in the same working tree.
