# 018 ring: segment switching pulled the varactor bias down for microseconds

**What failed.** With the segment bias inverters supplied from vb (so that trk would move the
segments too), the tuning bench's sweep read band 16's span as 277 MHz against 215-228 MHz for its
neighbours and the b4 carry's overlap as 38.9 %, while fresh operating points (blk_ring) gave
regular spans (tt).

**Cause.** vb is an RC node (2 Mohm, about 4 pF with the coupled gates) that sets the trk ramp.
Turning a segment on charges its two gate nodes (about 0.35 pF each through ring_rb) from 0 V to vb,
0.3 pC, which sags vb by tens of millivolts and recovers over the 8 us time constant; every varactor
then sits on the wrong bias for the rest of the sweep. In the loop the same would follow each band
change in acquisition. The 4-fin inverters also took about 2 ns to switch.

**Fix.** The segment inverters run from vreg (the ldo's 1 nF takes 0.3 pC with 0.3 mV) with 16 fins;
trk moves the fixed varactor only, so a trk step is a little smaller where segments are on. Overlap
at the b4 carry is now in line with its neighbours (tuning bench, tt: least overlap 52.1 % at band
27, agreeing with blk_ring's 51.3 % at band 27).

**Run that shows it.** `signoff sim signoff/flaxlock.toml tuning --corner tt` against `signoff sim
signoff/flaxlock.toml blk_ring --corner tt`: overlap_min_pct and overlap_min_band.
