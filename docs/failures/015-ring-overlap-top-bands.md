# 015 ring: flat Kv/f0 left the top bands with 31-33 % overlap

**What failed.** With varactor segments switched with b4 and b3 so that Kv/f0 stays flat over the
bands (design review R2), the overlap of adjacent bands fell from about 65 % at band 0 to 31 % at
band 28 (tt) and 32.6 % at ff_hot (scratch sweeps, 32 bands at 0.15 and 0.50 V), against the 30 %
row and the 40 % aim.

**Cause.** A binary bank adds equal capacitance steps, so the relative band step grows as the total
capacitance falls: 1.5 % of f at band 0, 2.5-2.8 % at band 31 (ratio 1.87-2.0 over the range). A
flat Kv/f0 gives every band the same relative span, so the overlap 1 - step/span falls with the
band. Without segments Kv/f0 grows with f and the overlap is constant, which is the other side of
the same trade.

**Fix.** More fixed varactor, smaller segments: 1196 : 312 : 156 fins (fixed : b4 : b3) from 1060 :
370 : 185, so Kv/f0 rises by about 15 % from the lowest to the highest band, and 6 % less bank (the
range had 9-15 % margin at its ends). The least overlap is now 43.1 % (ff_hot, band 28) and 50-56 %
at the other corners (tuning bench, real ldo); over the three channels' bands Kv/f0 stays within +-3
to +-12 % of its mean at each corner. The trimmed b4/b3 weights are in the failure note on the
bank's binary weights.

**Run that shows it.** `signoff sim signoff/flaxlock.toml tuning --corner ...`: overlap_min_pct,
kvf0_spread_pct.
