# 317 logic: with the plausibility window, fold refusals still hold ss_hot past 12 us; the first-step table not applied

**What failed.** The cold-start model (model/acquire.py's 384 cold starts a corner on
build/acq/CORNER/p.json with build/acq/multfix.py; by hand, `python3 build/dec/run_corner_root.py
ROOT CORNER OUT`) with the acquisition's plausibility window (failure note 315), on the working tree
(ROOT /work/main, OUT build/dec/gate/CORNER) and on a copy of it with failure note 306's first-step
table applied (build/logic/first_step_table.patch; ROOT build/dec/copy, OUT build/dec/table/CORNER):

| corner | window: coldstart_us, past 12 us, wrong reads, refused, median (us) | window + table: the same |
|---|---|---|
| ss_hot | 14.44, 2, 0, 10 (1 by the window), 9.48 | 14.04, 6, 1, 18 (1 by the window), 9.32 |
| ss_cold | 12.68, 32, 0, 0, 10.32 | 11.24, 0, 0, 0, 9.48 |
| tt | 11.92, 0, 1, 5, 8.44 | 11.92, 0, 1, 5, 8.44 |
| ff_hot | 12.88, 3, 1, 7, 9.56 | 11.04, 0, 0, 3, 7.56 |

(wrong reads: accepted more than 5 MHz and a count off the ring, all 8.2-8.6 MHz off at a fold and
harmless, failure note 316; CPU 86-148 s a run.) The table is better at ss_cold and ff_hot, where it
brings the cold start inside 12 us, the same at tt, and at ss_hot better in the worst start but worse
in the starts past 12 us (6 against 2) and the refusals (18 against 10). It is not better at every
corner, so it was not applied; the tree keeps band_set's one nominal step, and the cold_start row
misses at ss_hot either way.

**Cause.** Decodes refused at a fold (failure note 283's mechanism), each refusal costing about 1.3 us
(a third window, then both windows again at m = 2). By hand, `python3 build/dec/dbg_case.py ROOT
ss_hot CASE`:
- Without the table, case 265 (N = 14 from 0.50 V): the first step from band 19 (4971.9 MHz) by
  72 MHz lands on band 28, whose window 1 at 5812.2 MHz has its 375 MHz alias 0.32 MHz from fs/2
  (5812.5 MHz = 15.5 x 375 MHz): n1_375 = 51 where 60 were due; refused (R 8, margin 1), and the third
  window, read against that same window 1, refused too; m = 2 read it right; lock at 14.44 us (case
  280 the same).
- With the table, cases 30 and 298 (N = 12 from 0 and 0.665 V): the first step up by 62 MHz from
  band 10 (4333 MHz) lands on band 18, whose window 1 at 4887.9-4888.7 MHz has its 425 MHz alias
  0.4-1.2 MHz from fs/2 (4887.5 MHz = 11.5 x 425 MHz): n1_425 = 60-62 where 67-68 were due; refused
  (R 6-7, margin 1-3); the third window, 4 steps down at 4801.8-4805.0 MHz (the 400 MHz alias
  1.8-5 MHz from 0), read against the same window 1, refused too; lock at 14.04 and 13.56 us. At
  ss_hot band 18's middle lies within about a megahertz of that fold, and the table sends N = 12
  there; from the same start the one 72 MHz step reached band 17 (4797.6 MHz, read at once: lock at
  8.76 us, build/dec/gate/ss_hot).

**What would separate them (not made).** In each case window 2, 23-26 MHz up, is off the fold and
its counts are right; window 1 is wrong, and both reads use it (the third window, 85-100 MHz down,
sits near the 400 MHz fold itself in the N = 12 cases). A
third-window decode read against window 2 instead of window 1 (a step of 5 assist steps, 67-145 MHz
over the corners, which table B's 43.75-125 MHz does not span: a regenerated table B), or failure
note 283's option (a), leaving out of the score a clock whose window-1 count sits within a count or
two of a fold, would take these reads at m = 1. Both change the decoder's separations (C3) and need
the logic bench's decoder vectors and ftl_read again. With one of them made, the table of failure
note 306 should be weighed again on these runs.
