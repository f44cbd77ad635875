# 100 mult: the /15, /17 divider lost its count: a TSPC output dip reached the first stage's input

**What failed.** With the VCO's start-up fixed (059), a 0.9 us scratch run of cp_mult at tt, ratio
17 (build/mult/cm/short_tt.sp) showed vctrl rising at the full pump current, 0.64 V/us (0.152,
0.288, 0.409 V at 0.5, 0.7, 0.9 us), and clk at 706 MHz at 0.9 us: UP without end, so no div edge
reached the PFD. cp_div alone with an ideal clock (tt, ratio 17, build/mult/cm/dv_*.sp) confirmed
it: at 425 MHz five div edges in 550 ns, then none; at 700 MHz intervals of 2, 10 and 1 clocks.

**Cause.** A race inside the chain. When a TSPC stage holds a 1 across a clock edge, its precharged
node b must discharge before q is safe: until b falls, the clocked pull-down (Nn4 with Nn5, gate b)
pulls q down. With 0.5 fF on every TSPC node besides the wire load (added for failure note 054),
b fell slowly and s6 and s8 dipped to about 0.1 V for some 40 ps after the edge; the feedback gate
turned that into a 0.7 V pulse on d1 (68.853-68.895 ns in the scratch run), whose pull-down in the
first stage (not clocked) discharged node a while that stage was evaluating. Its b stopped at
0.35 V, s1 stayed at 0.1-0.23 V, and the chain lost its state for good.

**Fix.** The 0.5 fF capacitors are gone; the TSPC nodes carry their wire load ({cw}) only, as the
solver no longer needs them (057). A delay of two inverters on d1 instead, with the capacitors
kept, was worse (intervals of 10 and 1 clocks). cp_div alone, ideal clock, 500 ns (build/mult/dt,
V1_*): after the first four div edges every interval is 15.00 clocks (ratio17 low) or 17.00 (high)
at 300 and 700 MHz at tt, ss_cold, ss_hot and ff_cold, at 425 MHz at tt (ratio 17), and at
300 MHz at ff_hot (ratio 15; the other ff_hot points were not run). The first three intervals after
enable are 2 clocks, while the cleared chain fills.

Without the capacitors the whole multiplier needed a tighter truncation tolerance (trtol = 1) to get
past 0.35 us at tt (failure note 057).

**Runs that show it.** blk_cp_mult at tt, both ratios (build/mult/cpm_tt).
