# 312 logic arithmetic: with the 3 ib/4 assist the decode's step at ff_hot falls under 9.4 MHz

**What failed.** The logic page's arithmetic of the decode's assist step (the logic page, The
decode's assist step: model/ftl.py's assist_step_at, with the monitor's lags of -65 and +15 ns at
the two ends of T_up, failure note 130), run with gm_pump's 3 ib/4 assist (failure note 310; the up
current at 0.185, 0.325 and 0.465 V and the down current at 0.185 V from the DC decks of
build/gm/dc, variant up3dn2, in place of blk_gm_pump's ib/2 figures; build/gm/assist_new.py) gave
7.9-27.8 MHz over the five corners at ASSIST_K = 46, against the decoder's 9.4-40.6 MHz
(x0.84 at the low end; with ib/2 it was 12.7-32.9 MHz, x1.35 and x1.23 inside). The low end is
ff_hot at its least Kv: T_up 43-75 cycles, ASSIST 7-13 cycles, dV 13.3-24.7 mV.

**Cause.** The step length follows T_up, and T_up is counted on the monitor's 40 ns samples. At
1.5 times the current, T_up at ff_hot is about 70 cycles (175 ns, C1's span of 0.131 V at 13.4 uA
into 17.8 pF), so the lags' -65 ns is 37 % of it (20 % at ib/2) and ASSIST's floor of a 7-cycle
length another 14 %. The I R1 term of the counted span also grows with the current (C1 span
0.131-0.146 V against 0.160-0.166 V), which lowers dV by 12-19 % at every corner.

**Fix (for the logic; rtl/ is not changed here).** ASSIST_K alone can only share the loss:
ASSIST_K = 60 gives 11.2-37.0 MHz (x1.10 at both ends), 54 gives 10.1-33.9 MHz (x1.08, x1.20).
The monitor's lag is what shrank the margin: with vc_monitor clocked every 10 ns during MULT
(lags -16 and +4 ns) ASSIST_K = 53 gives 12.7-30.9 MHz (x1.35, x1.32), the margins of ib/2.
The transistor runs of blk_centring (build/gm/cent2_*) give each corner's step at the lag its run
lands on; failure note 310 lists them.

**Run that shows it.** `python3 build/gm/assist_new.py 46 50 52 54` (the arithmetic of
`python3 model/ftl.py --assist-table` with the new currents; its last two lines search ASSIST_K for
the two lag ranges).
