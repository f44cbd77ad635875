# 293: the sampler's straight lines to 0 at half a period made a false zero; relock read 1.16 µs

**What failed.** standby_relock at ss_hot (by hand: the model bench's block runs at ss_hot,
build/stby/mb/ss_hot, with benches/model_acq_blocks.py's and benches/model_latch.py's keys;
build/stby/run_corner.py) read relock_us = 1.16 µs against the row's 1 µs, and the least safe wake
quiet count 435 against WAKEQ's reset of 400. The slow wakes were all N = 12 and N = 13 starts of
the scan about the detector's unstable point (failure note 291), with wake errors of 0.5–1.5 MHz:
1.09–1.16 µs, while every seeded start relocked within 0.29 µs (build/stby/t7.py).

**Cause.** The model bench's sampler table spans −91.5 to +92.8 ps at N = 13 and −94.8 to +96.2 ps
at N = 12 at ss_hot, less than the ring's period (192 and 208 ps). Past its ends main_loop.sampler
draws straight lines to 0 at ±T/2, taking that for the tap's falling crossing. The held value is
not 0 there: the sampler's own offset (W1; its zero at e = −9.4 to −9.6 ps at ss_hot) moves the
characteristic's unstable zero to T/2 + that offset (84.7 ps at N = 13), and at ±T/2 the
characteristic is S × 9.6 ps ≈ 50 mV: N = 14's table, which spans a whole period, reads 53.6 mV at
±89.3 ps. The straight lines bring it down to 0 at ±T/2 with v positive on both sides, a false
double zero where the pump gives almost nothing; a restart there drifts only by the wake's
frequency error.

**Fix.** locked.Loop reads v(e) through locked.sampler_gap: main_loop.sampler over the measured
span, and across the gap the straight line between the table's two ends a period apart (at N = 13,
ss_hot: 50.5 mV at ±T/2 instead of 0). ss_hot's N = 13 wakes then relock within 0.12 µs, tt's
N = 12 scan of 256 phases within 0.09 µs. main_loop.sampler itself is unchanged (not this model's
file): its lines to 0 touch only the edge loop's large errors (lock-in checks), not the rows it
reads near lock; the model bench's sampler run over a whole period at every channel would remove
the gap.

**Run that shows it.** `python3 build/stby/t7.py 13` (each start's relock at ss_hot, N = 13),
before and after; `python3 build/stby/run_corner.py ss_hot stby/mb`; working tree of 2026-12-21.
