# 072 logic: the first flaxlock_ctrl took 13.4 us to lock from cold

**What failed.** The first build locked 13.4 us after the channel write on the logic bench's plant
(case cold_n14_early: multipliers locked after 0.5 us, vctrl at 0.325 V), against the cold-start
row's 12 us (the model's row; target 6). Its timeline: bias 0.3 us, centring 4.2 us, three decodes
of 1.8 us each with 0.2 us band settling after each, FLL 1.7 us, detector 1.0 us.

**Cause.** The decoder scanned one candidate a clk_ref cycle (350 cycles, 0.9 us a decode); the band
set probed a fixed 8 bands, so a third decode was almost always needed to confirm the secant's
band; the FLL doubled its window 4 -> 8 -> 16 x 40 ns even when the first reading was already
within a count.

**Fix.** Two candidates a cycle in table order (0.45 us, same result as one a cycle: the Python
mirror is unchanged and matches); a first step by the nominal band step (72 MHz) instead of a fixed
probe; a secant step of one band settled at once, its middle taken from the measured band step; the
FLL goes to its final 640 ns window as soon as a reading is within a count. Lock 10.4 us in the
same case (after the centring change of failure note 074 as well), 11.6 and 12.6 us with a
multiplier locking only after 6 us (cases cold_n12_late375, cold_n13_late425, 2 us past cp_mult's
4 us budget). What is left: the centring (4.2 us at 3 uA into
22 pF from 0.325 V, 6.9 us from 0.7 V) and the 1 us quiet count (C5); the 6 us target needs a
larger assist or a preset of vctrl (design review W9), which the logic cannot give.

**Run that shows it.** `python3 benches/rtl.py` (bench rtl) before and after: figure lock_us_n14_m0
13.39 -> 11.39; 10.44 in the final build (bench rtl, build/rtl/final.log).
