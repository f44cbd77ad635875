# 124 ring: the fixed varactor's bias straight from vreg leaks 2-3 % more into vctrl at 0.15 V

**What failed.** With the trk cells moved off the varactor's bias, the fixed varactor's gate bias
is taken straight from vreg (through ring_rb only). The hold leakage into vctrl, ring stopped at
band_5g6, reads 430.5 pA at ss_hot and 539.6 pA at ff_hot at vctrl = 0.15 V, against 419 and 526 pA
with the first cut's cells (blk_ring; the issue of this change asks for no more leakage than
before). At the same band code (14 at ff_hot, 29 at ss_hot), by operating-point decks of the
first cut's ring (trk 0) and this one (trk at mid-travel; scratch, not committed), at 0.15 / 0.325 /
0.50 V: ff_hot 526.2 / 31.5 / 1.9 pA before, 540.1 / 33.3 / 5.5 pA now; ss_hot 418.9 / 12.0 / -15.4
before, 430.0 / 13.8 / -15.4 now: 2-3 % more at 0.15 V and about 2 pA more at the hold point.

**Cause.** The first cut's vb sat a little below vreg: 2 Mohm (ring_rtop) from vreg, loaded by the
varactors' gate leakage (up to about 0.5 nA at vctrl = 0.15 V and 100 C) and the off trk switches'
leakage. The lower gate bias leaked less into vctrl; straight from vreg that drop is gone.

**Tried.** vb from vreg through ring_rtop with ring_crmp to vreg, as the first cut had it with its
cells off. Its blk_ring run (stopped after tt, ss_hot, ss_cold) read 259.8 pA at tt and 425.9 pA at
ss_hot at 0.15 V: part of the difference back (the rest was the first cut's off switches). The
loop bench at tt then stopped at its first whole-loop run: "Transient op failed, timestep too
small" (gmin and source stepping failed). The same failure came without ring_rtop too, with only
ring_ck changed (failure note on the loop's operating point), so ring_rtop was not shown to cause
it; with the time left for the sign-off runs it was taken back all the same.

**Not fixed.** The leakage stays 2-3 % over the first cut's at 0.15 V and about 2 pA over it at
0.325 V (33.3 pA at ff_hot, inside W11's 0.15 nA at the hold point for everything on vctrl). The
budget line for the ring's leakage was already missed at 0.15 V.

**Runs that show it.** `signoff sim signoff/flaxlock.toml blk_ring --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`: ileak_v015_pa, ileak_v0325_pa, ileak_v050_pa; the loop with
ring_rtop: `signoff sim signoff/flaxlock.toml loop --corner tt` on that variant (build folder, not
committed).
