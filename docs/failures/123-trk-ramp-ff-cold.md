# 123 ring: a trk step up ramped in 4.5 us at ff_cold with a 2.2 pF ramp capacitor

**What failed.** With ring_ck = 2.2 pF (tau = 10.4 us at rfac*cfac = 1, 6.7 us at ff) a trk step up
spanned 10-90 % of its frequency in 4.52 us at ff_cold and 5.61 us at ff_hot, against the >= 5 us
that the flaxlock architecture asks while locked (blk_ring, trk_ramp_up_us; 8.02 us at tt, 14.85
at ss_hot, 11.99 at ss_cold).

**Cause.** The estimate from one-cell curves (about 0.8-1.0 tau up) had no ff_cold curve. At
ff_cold the on level is the same 0.65 vdd (0.478 V), but the cell's frequency reaches 90 % of its
step at a line of about 0.25 V, against 0.28 V at ff_hot (blk_ring, trk_line_f*_ghz), so the 90 %
point comes after 0.73 tau instead of 0.87.

**Fix.** tau = 12.8 us (8.2 us at ff), by the divider's resistors (ring_rka 8.92 Mohm, ring_rkb
16.56 Mohm, the same 0.65 vdd) with ring_ck kept at 2.2 pF: a first fix by ring_ck = 2.7 pF moved
the loop bench's preset and its whole-loop operating point then failed (failure note on the loop's
operating point). The step down, already the slow one, grows by the same factor (see the ring's
entry in the block table for the figures of the run below).

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_ring --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`: trk_ramp_up_us, trk_ramp_dn_us, trk_settle_up_us,
trk_settle_dn_us (the 2.2 pF figures above are from the same deck on the ring before this fix).
