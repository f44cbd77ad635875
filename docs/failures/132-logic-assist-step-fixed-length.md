# 132 logic: a fixed-length assist step left the decoder's window at ff

**What failed.** The decode's assist step was a fixed 72 clk_ref cycles (180 ns), sized for a 3 uA
assist into 22 pF at 0.8 GHz/V (about +20 MHz). With gm_pump's assist after design review W9
(blk_gm_pump: 4.09-9.02 uA up at 0.325 V) into loop_filter's 17.8-26.8 pF, 72 cycles move vctrl
27.5 mV (ss_cold) to 91 mV (ff_hot), and at each corner's Kv where the decodes run (Kv/f0 over the
channel bands, tuning, times 4.6-5.9 GHz) the step is 16.6-25.7 MHz at ss_cold, 30-41 MHz at tt and
54-80 MHz at ff_hot, against the decoder's 9.4-40.6 MHz (sns_decode's DELTA_LO, DELTA_HI). At ff the
decoder would fit the two windows with a step it does not allow, and refuse or misread.

**Cause.** The step's dV is I x length / C, and I and C spread 2.2:1 and 1.5:1 over the corners,
both the same way at ff; a length fixed in cycles carries all of it.

**Fix.** The length follows T_up, which the centring has just counted with the same up current over
the known window: ASSIST = floor(T_up x ASSIST_K / 256), ASSIST_K = 31 (rtl/seq.sv, register ASSIST
in rtl/regs.sv). Then dV = (31/256) x (vth_hi - vth_lo - (I_up + I_dn) R1 C1/(C1 + C2)), 25-28 mV
at every corner: I x R1 is ib x rfac, which moves with temperature only, so the bracket stays
0.226-0.234 V (vth from blk_cgm_bias). The step is 13.5-28.9 MHz over the five corners with Kv
combined per corner (docs/logic.md, "The decode's assist step"), x1.44 and x1.41 inside the window.

**Run that shows it.** The arithmetic above from the block figures (docs/logic.md's table); the logic
bench at the five corners' pump, filter, monitor and Kv (`python3 benches/rtl.py`, cases assist_*,
figures step_mhz_*: 14.3-27.8 MHz); blk_centring at five corners on transistors (figures
step_dv_mv_0v, step_min_mhz_0v, step_max_mhz_0v).
