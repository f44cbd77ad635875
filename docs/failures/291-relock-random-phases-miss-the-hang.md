# 291: 32 random restart phases missed the wake's slowest start

**What failed.** The standby model's relock (model/standby.py) first took the worst over 32 seeded
restart phases a case (stratified, with the ring's jitter), as the logic bench's plant restarts the
ring (L3). By hand at tt (build/base/tt's block runs with the test fixture's acquisition keys,
build/stby/t5.py, t6.py), N = 12 relocked within 0.39 µs at worst over those phases, but a scan of
256 restart phases without jitter, 25 → 20 °C with the droop added, found starts near ring phase 0.5
(the time error ±104 ps, half a 4.8 GHz period) taking up to 0.655 µs: 1.7 times the figure the
seeded set gave. The slow starts lay within about 0.04 cycles of that point; 32 phases, one in each
1/32 of the cycle, hit it or not by the seed.

**Cause.** Near the detector's unstable point the held value is small and the loop leaves it only
by the wake's frequency error and the characteristic's slope there. The hang itself was the
characteristic's false zero at ±T/2 that main_loop.sampler makes past a table shorter than a
period (failure note 293); a random set of phases samples such a narrow region by chance.

**Fix.** Each wake case adds UNSTABLE_STARTS = 9 starts evenly over ±0.125 cycles about the
detector's unstable point (the rising zero of v(e) half a period from lock), without delay and
without jitter: the deterministic worst starts, which caught the 1.16 µs of note 293 at ss_hot.
With the characteristic closed across the gap (note 293) the 256-phase scan at tt reads at most
0.09 µs and the rows' N = 12 worst 0.13 µs.

**Run that shows it.** `python3 build/stby/t6.py` (256 phases, no jitter) and `python3
build/stby/t5.py` (the three channels' worst), working tree of 2026-12-21, before and after the
scan and note 293's closure.
