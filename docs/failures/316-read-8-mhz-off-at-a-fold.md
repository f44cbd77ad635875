# 316 logic: reads 8.2-8.6 MHz off the ring still accepted where one clock sits at a fold

**What failed.** With the acquisition's plausibility window (failure note 315), the cold-start model
(model/acquire.py's 384 cold starts a corner on build/acq/CORNER/p.json with build/acq/multfix.py)
still accepted one read a corner past the decoder's 5 MHz and a count (8.1 MHz at m = 1) at tt and
ff_hot (build/dec/gate/tt, build/dec/gate/ff_hot) and, with failure note 306's first-step table in a
copy of the tree, at ss_hot (build/dec/table/ss_hot). Each decode, by hand with
`python3 build/dec/dbg_case.py ROOT CORNER CASE` (the counts of each window, the ring in each):

| corner, case | ring in window 1 (MHz) | aliases 375 / 400 / 425 MHz (MHz) | counts n1 (due) | read (MHz) | R, margin | lock (us) |
|---|---|---|---|---|---|---|
| tt, 146 (N = 13) | 5200.54 | 49.5 / 0.5 at 0 / 100.5 | 16, 5, 32 (16, 0, 32) | 5192.19 | 5, 3 | 8.72 |
| ff_hot, 169 (N = 14) | 5525.36 | 99.6 / 74.6 / 0.4 at 0 | 32, 24, 5 (32, 24, 0) | 5517.19 | 5, 4 | 9.36 |
| ss_hot + table, 13 (N = 12) | 4888.30 | 13.3 / 88.3 / 211.7, 0.8 from fs/2 | 4, 28, 63 (4, 28, 68) | 4879.69 | 5, 4 | 10.08 |

(R and margin in counts of 3.125 MHz; the plausibility window cannot see these: they lie within
10 MHz of the ring.)

**Cause.** Failure note 283's mechanism: one clock's alias within 0.4-0.8 MHz of a fold, its latch
reads its own noise for the whole window, and that clock's count is off by 5 counts (15.6 MHz) while
the other two are right. The fit then splits the difference: the read lies between the two good
clocks' estimate (the ring) and the bad one's, R = 5 counts (15.6 MHz, inside RTOL_Q1's 16.4 MHz)
and the margin over the rival 3-4 counts (9-12 MHz, over MARGIN_Q's 5.5 MHz).

**Effect.** None on the rows: each was its acquisition's last decode; band_set settled on it, and
the FLL, good within 25 MHz of the channel, took the 8 MHz. The three cold starts locked
at 8.72, 9.36 and 10.08 us. No tolerance was loosened or tightened for them.

**What would separate them (not made).** The two good clocks agree on the ring within a count; only
the clock at the fold disagrees. A decoder that leaves out of the score a clock whose window-1 count
lies within a count or two of 0 or of fs/2 at both windows' ends (failure note 283, option (a)) would
read all three within a count; so would window 1 placed a quarter assist step off the channel
(option (b)). Either changes sns_decode's separations (C3), which the logic bench's decoder vectors
and ftl_read would have to show again.
