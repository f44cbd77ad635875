# 053 mult: the lock flip-flop leaked to "locked" at 100 C

**What failed.** The TSPC ripple counter of cp_lock (low-leakage sram devices, no added capacitance)
worked at tt, but at ff_hot (0.735 V, 100 C) the scratch deck with ideal PFD pulses showed lock
rising at 265 ns, after 6 events instead of 32.

**Cause.** After a reset, the lock flip-flop's stage-1 node is held low while its clock (q4b) stays
high for up to 640 ns. Only the off PMOS (about 0.2 nA at ff_hot) and the node's own fraction of a
femtofarad hold it: it rose past the NMOS threshold, the flip-flop evaluated and lock went high. The
counter's outputs drift the same way while their clock is low.

**Fix.** Hold capacitors: 2 fF on each counter stage's q and stage-1 node, 3 fF and 5 fF on the lock
stage's, and a static two-inverter buffer on lock. Same deck: lock at 1.2506 us at tt and at ff_hot
(the 32nd event), falling at the wide event (1.8101 us).
