# 014 ring: binary weights of the bank's upper bits were double

**What failed.** With b4 and b3 spread over six nodes and b2..b0 over two, the first bank had gaps
between bands 7/8, 15/16 and 23/24 (band 7 at 0.50 V below band 8 at 0.15 V), while the lower bits
overlapped by about 50 % (scratch sweep, tt, 32 bands at 0.15 and 0.50 V): the LSB step was 56 MHz
and the b3 step 370 MHz.

**Cause.** The fin count of a six-node bit was written as 16u/3 and 8u/3 per node, where u was the
fin count of b0 on one node of two: 32u and 16u in all against 16 x (u) for the binary weight.
Second, a switched varactor segment (the failure note on the top bands' overlap) adds its own change
of capacitance to b4's and b3's steps.

**Fix.** Per node, b4 = 8u4/3 and b3 = 4u3/3 fins with u the LSB's total (1200 fins), then trimmed
for the segments: b4 14.7 units (2933 fins a node), b3 7.5 units (1493 fins a node); b0 at 0.87 of
its nominal (520 fins a node), because stage 1, which carries it, is loaded less than the others
above band 15. Adjacent-band overlap across the carries is now within the others' range.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_ring --corner tt`: overlap_min_pct and
the f_bNN_* table (the tuning bench's tuning_table.txt shows the same).
