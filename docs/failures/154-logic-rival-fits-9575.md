# 154 logic: a rival that fit within the tolerance won the read (9575 MHz read as 3170 MHz)

**What failed.** Failure note 153's wrong read, now a case of the logic bench:
decode_9575_small_step takes 9575 MHz with the alias errors -5, +5, -5 MHz in window 1 and +5, -5,
+5 MHz in window 2 (375, 400, 425 MHz) at assist steps of 13.5, 14.5, 15.5 and 16 MHz (the low end of
the corners' 13.5-28.9 MHz, docs/logic.md, the decode's assist step), three sample phases each; a
wrong read or a refusal is a miss. With the decoder of failure note 150: 7 of 12 read as 3168.75 or
3170.31 MHz (both windows accepted it), 5 right by the third window, 0 refused; failures = 1 of 43
(bench rtl, build/dec9575/base, on a copy of the tree with the earlier decoder and the new case).

**Cause.** Not the step window alone. On continuous aliases (the scratch sweep of note 153, every
2.5 MHz of 1.5-12 GHz, 64 sign patterns on the two windows) the two windows also read 9575 MHz
wrong with the pattern +5, -5, +5 MHz in both windows at a 13.5 MHz step, and 9570 MHz with -5, -5,
-5 / +5, -5, +5 MHz at a 16 MHz step (note 153's sweep ran 13.5, 20 and 28.9 MHz and missed the
second). In the first, 3180 MHz fits the six aliases with R = 2 MHz and a step of 27.5 MHz, which
lies inside the steps the assist can make; the truth fits with R = 10 MHz, its errors' spread. The
winner passed every test: R within 2 x (5 MHz + a count), margin 8 MHz over the rival (5.5 asked).
But the rival, the truth, fitted within the tolerance too: two candidates that both fit are two
readings of the same counts, and the better fit need not be the true one.

**What was tried.**
1. A narrower step window (scratch, build/dec9575/scratch/e1.py, scan.py, scan2.py). Bit-true, on
   note 153's pattern: DELTA_HI 34.4 MHz left the wrong read at every step of 9.5-16 MHz; 31.25 MHz
   (5 % over the largest step blk_centring measured, 29.7 MHz) cleared it at steps of 13.5 MHz and up.
   On continuous aliases, windows 9.4-31.25, 12.5-31.25, 9.4-28.1, 12.5-28.1 and 12.5-34.4 MHz
   all still read 9575 MHz wrong at 13.5 MHz (the 3180 MHz rival with its 27.5 MHz step). No
   narrowing to the steps the assist can make removes a rival whose step lies inside them. Not
   taken.
2. Taking the two-window read only when the step it measured is one the assist can make (at most
   31.25 or 34.4 MHz; else the third window). The 3170 MHz reads measured 35.9-39.1 MHz, but the
   measured step carries the alias errors (up to 10 MHz): at a true 29.7 MHz step 54152 of 268864
   right reads measured more than 34.4 MHz and went to the third window, whose refusals rose from
   731 to 1778; and the 3180 MHz read (27.5 MHz) stayed wrong (scratch st1.py). Not taken.
3. A read refused when the best rival itself fits within the tolerance, R_rival x 4/m <= RTOL_Q[m]
   (2 x (5 MHz + a count)), on both tables (build/dec9575/fix2): the bench as in the result below,
   but bit-true over the whole range (below) it refused 130 of 53824 reads where the rule on table A
   alone refused 88, with no wrong read either way. Not kept on table B.
4. Taken: the same test on table A only, the two windows' decode; a refusal takes the third window
   (failure note 150), then the longer windows, as before. Table B's decode (the third window's,
   whose 4-step reach parts such rivals by their folds) keeps note 150's acceptance. Nothing was
   eased: the tolerance, the 1.5-12 GHz range, the 5.5 MHz margin, the step windows and the tables
   are unchanged, and a read accepted now was accepted before. rtl/sns_decode.sv (the acceptance and
   its header), model/ftl.py (the same line), tests/rtl/tb_main.cpp (the case), benches/rtl.py (its
   figures listed).

**Result.** Bench rtl (`signoff sim signoff/flaxlock.toml rtl --out build/dec9575/fix3`): failures
= 0 of 43, decode_9575_small_step 12 of 12 right (all 12 by the third window), the mirror at 0
differences in 8292 decisions, lint clean, pairs_all_error_patterns 512 right, 0 refused, 0 wrong
(11 by the third window against 13 before: one 2987.5 MHz read whose rival fitted at 15.6 MHz now
took the third window and read right, and the later reads' sample phases moved with it),
pair_2650_phases 8 of 8, decode_sweep 201 of 201, decode_folds 138 of 138; every other figure as
in build/dec9575/base. At K = 3, 8 and 16: 0 failures (build/dec9575/k3, k8, k16).

Bit-true (model/ftl.py's sns_decode and alias_count on ideal latches with the bench's error model:
the RTL's sequence m = 1, 2, 4 with the third window after each refusal, window 1's errors on it;
every 12.5 MHz of 1.5-12 GHz, 64 sign patterns, one sample phase a read, 53824 reads a step;
build/dec9575/scratch/btsweep.py, btsweep2.py). Before (note 150's decoder): 3 wrong reads at a
13.5 MHz step and 3 at 16 MHz, all 9575 MHz read as 3170.3 or 3179.7 MHz, 93 and 88 refused. After,
the test on both tables: 0 and 0 wrong, 139 and 114 refused. With the two halves of the range run
apart (the same sample phases for both rules; 13.5 MHz): the test on both tables 0 wrong, 130
refused (41 of them at 3.70-8.71 GHz); on table A alone 0 wrong, 88 refused (25 at 3.70-8.71 GHz).

Continuous aliases (no counts; RTOL 11.6 MHz) with the third window (window 1's errors on it, as
the bench's plant gives; the scratch of note 153's run4.py with note 150's third window,
build/dec9575/scratch/st2.py): every 2.5 MHz of 1.5-12 GHz, 64 patterns, 268864 reads a step. Wrong
reads before -> after (table A alone, and both tables alike): 13.5 MHz 3 -> 0, 16 MHz 4 -> 0, 20, 25,
28.9 and 29.7 MHz 0 -> 0; reads sent to the third window rose by 4-9 a step (10231 -> 10238 at
13.5 MHz) and reads refused after it by 2-5 (2814 -> 2816 at 13.5 MHz; these repeat at m = 2 and 4
in the RTL, which a continuous sweep does not model). With the third window's errors set apart
(note 150's run7.py: every 5 MHz, all 512 sign patterns on the three windows, 1075712 reads a step;
build/dec9575/scratch/st3.py with the test on both tables, st3A.py on table A alone), before ->
after: wrong 24 -> 0 at 13.5 MHz (all at 9575 MHz) and 32 -> 0 at 16 MHz (9570 and 9575 MHz) with
the test on both tables, 0 -> 0 at 20 and 28.9 MHz; the two windows' refusals rose by 32-72 a step
(42744 -> 42784 at 13.5 MHz) and the refusals after the third window by 2-9 (4813 -> 4819).
With the test on table A alone (st3A.py): wrong 24 -> 0 at 13.5 MHz and 32 -> 0 at 16 MHz, the two
windows' refusals 42744 -> 42784 and 34096 -> 34168, after the third window 4813 -> 4818 and
4620 -> 4629.
Before, no frequency but 9570 and 9575 MHz was read wrong; after, none. Not run: the bit-true sweep
with the test on table A alone at 16 MHz, and any bit-true sweep at steps above 16 MHz.
Nor was the ftlread bench rerun: its harness decodes with the same module (two windows, table A),
so its cases now run on this acceptance.

**Run that shows it.** `signoff sim signoff/flaxlock.toml rtl --out build/dec9575/fix3` (after);
`python3 benches/rtl.py` with SIGNOFF_DIR=build/dec9575/base on the copy build/dec9575/base_tree
(before); the scratch studies in build/dec9575/scratch (not committed).
