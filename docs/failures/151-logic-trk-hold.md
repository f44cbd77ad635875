# 151 logic: drift_trk's hold was shorter than a locked trk step's settling

**What failed.** drift_trk held 8000 clk_ref cycles (20 us) after each trk step before it judged
vc_lo and vc_hi again, sized for the first cut's three cells (a 5.9-15.3 us ramp). On the twelve-cell
ring a locked step settles within 1 MHz only after up to 27.9 us up (a cell on, ss_hot) and 79.6 us
down (a cell off, ss_cold) (blk_ring at five corners, docs/blocks.md): a down step was judged while
up to about a quarter of it had still to arrive, so vctrl could still sit past the edge and draw a
second step that the first would have made needless. The logic bench did not show it: its plant
ramped a cell linearly over 8 us in slow mode, and its drift ran at 0.5 MHz/us with K = 12.

**Cause.** The hold and its comment were not updated when the ring went from three cells to twelve
(design review W4), whose cells ramp through a divider with tau 8.2-18.4 us and settle down in
2.4-2.7 tau (blocks/ring.sp).

**Fix.** HOLD = 36000 cycles (90 us): 10 us past the slowest settling, in which the down step's tail
(tau 18.4 us at ss) falls to about 0.6 MHz. The hold also caps the rate that trk can follow, one cell
per 90.3 us (the hold and the 8-window filter); the fastest drift the plan states is design review
R5's 0 -> 100 -> 0 C ramp over 1 ms: at ss, 5.6 GHz, +125.4 MHz over 100 C in 0.5 ms (0.251 MHz/us)
against 25.1 MHz / 90.3 us = 0.278 MHz/us; at ff, 4.8 GHz, -72.1 MHz (0.144 MHz/us) against
18.4 MHz / 90.3 us = 0.204 MHz/us (drift and cells: blocks/ring.sp's header). The logic bench's
plant now settles a slow cell first-order within 4 % after 27.9 us up and 79.6 us down, and its
drift cases run at R5's rate in cells (one of the plant's cells per 100 us: 0.188 MHz/us), checking
that vctrl stays inside the usable 0.15-0.50 V while trk has cells left.

**Run that shows it.** `python3 benches/rtl.py` (bench rtl; build/logic2/it1, build/logic2/att1):
drift_up and drift_down pass with 6 steps one way each, none the other way, trk exhausted reported,
no lol; vctrl at most 0.09 mV past the window's edge before trk ran out (figures drift_past_mv_up,
drift_past_mv_dn; drift_rate_mhz_us_up/_dn 0.188). Not run: the model's locked 0 -> 100 -> 0 C sweep
(the model is not built).
The check bites: on a scratch copy with HOLD = 60000 (150 us, slower than one cell per 100 us) both
drift cases miss, vctrl 73 mV past the edge (build/logic2/holdprobe).
