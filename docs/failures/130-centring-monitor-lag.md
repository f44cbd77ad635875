# 130 logic: the centring rested 20 ns of assist above the middle

**What failed.** With the logic bench's plant following gm_pump (5.56 uA up, 5.74 uA down into
22.3 pF at tt instead of 3 uA into 22 pF), vctrl at the first decode sat above the window's middle
in almost every case: +4.6 mV (tt), +8.0 mV (ff_cold), +4.3 mV (ff_hot) from 0 V, and +12.8 mV
from 0 V with the down current 5 % weaker (case centre_from_0v, a miss against its 12 mV); the ten
centring figures were -1.4 to +12.8 mV, mean +5.7 mV.

**Cause.** vc_monitor samples vctrl every 40 ns and seq acts 7.5 ns after the ref25 edge that saw a
change (two synchroniser flops and its state register). From below, the up ramp of C_UP starts
7.5 ns after the edge that saw vc_lo, and vctrl jumps above vth_lo at once (the assist through R1),
so T_up starts at the next ref25 edge, 32.5 ns into the up ramp; it ends at the edge that saw vc_hi,
a lag L_hi (0-40 ns) after the crossing, and the down ramp starts 7.5 ns later. With the lag L_lo of
the edge that saw vc_lo on the way down, C1 ends (20 ns + (L_hi - L_lo)/2) x I/C above the middle:
+5 mV on average at tt, +10 mV at ff_hot (9 uA into 17.8 pF). With the 3 uA plant it was +2.7 mV and
hid under the mismatch.

**Fix.** C_BACK runs T_up/2 + BACK_EXTRA cycles, BACK_EXTRA = 8 (20 ns) in rtl/seq.sv, and the
centring deck's controller does the same. What is left is +-20 ns x I/C (+-5 mV at tt, +-10 mV at
ff_hot) and the up/down mismatch. After the fix the ten figures are -6.3 to +8.1 mV, mean 0.0 mV;
centre_from_0v +8.1 mV (with its 5 % mismatch).

**Run that shows it.** `python3 benches/rtl.py` (bench rtl, build/assist/rtl) before and after the
change: figures centre_err_mv_* (logic bench, plant at the corners of tests/rtl/tb_main.cpp).
