# 023 out_buffer: the tap's tail ran out of headroom and its current ratio followed the corner

**What failed.** With an NMOS tail pulling the triangle's current (PMOS sources at the common
mode), the common mode fell to 0.20 V at ss_cold and the tail node to 0.11 V: the tail left
saturation and the tail/master ratio fell from 4.09 (tt) to 3.62 (ss). S was 3.8/4.4/4.7 V/ns at
ss/tt/ff (scratch decks). With a PMOS tail and the 28:7 fin tail and master, the ratio still moved
3.84/4.05/4.17 as the tail's drain-source voltage went 0.21/0.28/0.36 V.

**Cause.** The tap's common mode is set by a sink's (or source's) threshold, which moves some 70
mV over the corners, and at 0.665 V the stack had no room to spare. A third stacked device did
not help (ratio 3.78/4.03/4.14): the tail was near the edge of saturation, not short of output
resistance.

**Fix.** PMOS tail and master (the common mode is then an NMOS gate voltage, high at ss where vdd
is low, so the tail's headroom shrinks less), twice the fins (56:14, lower overdrive) and 12-fin
sinks that put the common mode at 0.27-0.34 V. Ratio 3.96/4.07/4.19 (stand-in ring, scratch); with
the real ring S is 4.54-5.14 V/ns at 5.6 GHz over the five corners, +-6 % about 4.84.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_out_buffer --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`: s_5g6_v_per_ns, tap_cm_mv.
