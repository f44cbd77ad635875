# 011 ring: a varactor with its gate on the ring node stops tuning above vctrl = 0.3 V

**What failed.** A MOS varactor with its gate on the ring node (0 to 0.53 V) and its channel on
vctrl cannot reach the usable vctrl of 0.15-0.50 V: an nmos_slvt's capacitance turns on between 0.1
and 0.4 V of gate over channel (0.0236 fF/fin at 0.1 V, 0.0546 at 0.3 V; C-V scratch deck, tt), so
with the gate never above 0.53 V the capacitance no longer changes once vctrl passes about 0.33 V.
Kv > 0 forces this orientation (capacitance falling as vctrl rises).

**Cause.** The varactor needs its gate about 0.2 V above vctrl at the top of the range, 0.7 V, and
the ring has only vreg.

**Fix.** The gate is AC-coupled to the ring node (ring_cc, 300 fF) and biased through ring_rb at vb,
about vreg: it swings vb +- 0.25 V, which keeps a slope over the whole range. A first try with a 200
kohm bias resistor and a 40 fF coupling capacitor (21 ns time constant) settled far slower than a
bench point, so the gate's mean sat about 0.23 V below vb after the ring started; with 1 kohm the
bias settles in 0.35 ns. The remaining shape over vctrl is in the failure note on Kv over vctrl.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_ring --corner tt`: kvf0_min_per_v,
kvf0_max_per_v over 0.15-0.50 V at band_5g6.
