# 016 ring: Kv over vctrl is bell-shaped, about +-20 % (open)

**What failed.** The design review's R2 asks for Kv/f0 within +-5 % over the usable vctrl (a split
bias-offset varactor). At band_5g6 the ring's Kv/f0 over 50 mV steps from 0.15 to 0.50 V runs from
0.116 to 0.172 /V at tt (+-20 %) and 0.112 to 0.183 /V at ff_cold (+-24 %), highest near 0.30 V and
falling to two thirds at 0.45-0.50 V (blk_ring). Over the halves of the range (0.150-0.325,
0.325-0.500 V) the bell averages out to +-3 to +-12 % over the corners (tuning bench), which is what
a loop that moves over the whole range sees, but not what a loop parked near one end sees.

**Cause.** The varactor's capacitance follows its gate-to-channel voltage, vb + swing - vctrl, and
is steepest about 0.22 V above threshold (nmos_slvt). A split bias-offset varactor flattens the sum
of several such bells only if some of them peak above the range's middle, which needs a bias above
vctrl + 0.2 V at vctrl = 0.5 V: 0.7 V or more. The ring has nothing above vreg (0.53 V); vb = vreg
puts the single peak near 0.30 V. A pmos_slvt varactor peaked at about 0.32 V and gave +-9 %, but
leaked too much into vctrl (the failure note on varactor gate leakage).

**Not fixed in this cut.** Ways on: a bias above vreg for part of the varactor (a cross-coupled
charge pump on the coupled nodes lifts their mean to about vreg + 0.25 V; the oxide then sees up to
0.7-0.9 V, which needs a reliability decision), or a narrower usable vctrl (0.15-0.40 V is within
+-10 %), which the flaxlock interfaces fix at 0.15-0.50 V.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_ring --corner tt`: kvf0_min_per_v,
kvf0_max_per_v, kvf0_spread_pct.
