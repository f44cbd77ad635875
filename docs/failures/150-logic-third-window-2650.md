# 150 logic: 2650 MHz read 5 MHz high at every alias was refused at one sample phase in eight

**What failed.** The logic bench's listed miss pair_2650_phases (failure note 071 is its first
recorded look; this is the second attempt): 2650 MHz with all six aliases read 5 MHz high, taken at
8 sample phases, read right at 7 and was refused (fail DECODE at 1280 ns) at 1; no read was wrong.
The rest of the bench passed: failures = 1 of 42 (bench rtl, build/logic2/base).

**Cause.** 9037.5 MHz aliases 12.5 MHz above 2650 MHz at all three clocks (37.5/162.5/112.5 against
25/150/100 MHz) with the same slopes (+, -, +). With every alias 5 MHz high, 2650 MHz fits with a
worst residual of 5 MHz and 9037.5 MHz with 7.5 MHz (its 400 and 425 MHz estimates, of opposite
slopes, stand 15 MHz apart): a margin of 5 MHz on the score against the 5.5 MHz asked, which the
counts' rounding passes at some phases and not at others. Window 2 cannot part them: an up step of
9.4-40.6 MHz crosses no fold of either, so it moves both candidates' aliases alike; longer windows do
not help, since the error is a frequency (071). Only a window past a fold that one of the two
crosses and the other does not gives new information: below 2650 MHz, 400 MHz's fold lies 50 MHz
down for 2650 and 37.5 MHz down for 9037.5 (and 375 MHz's 25 and 37.5 MHz down), so a window 42 to
about 110 MHz below window 1 parts them by 15-25 MHz of score (continuous-alias arithmetic,
build/logic2/scratch/run5.py); up, the first such fold is 100 MHz away.

**What was tried (attempt 2 of the specification's three).** A third window, taken only when the
two-window read is refused: seq steps vctrl down STEP3_MUL = 4 assist steps from the centre (4 x
13.5-28.9 MHz = 54-116 MHz over the corners, about 108 mV of vctrl: it stays above vth_lo), counts
one window of the same length, and sns_decode reads it against window 1 as a two-window decode whose
step is upwards from the third window to window 1: a second generated table (SNS_TABLE_B, 438
candidates, reach 40-130 MHz, its low window from 1370 MHz so that every read of 1.5-12 GHz has its
segment) with the step range 43.75-125 MHz, and the same scoring and acceptance (the winner within
2 x (5 MHz + a count), 5.5 MHz over the rival). The read is window 1's (the decoder's read plus the
step it measured), and DSTEP a quarter of that step, for the FLL. The step back up runs while the
decoder scans; the sequencer acts on the result once it is done. If this read is refused too, the
windows double as before (m = 1, 2, 4). Nothing of the case, its errors, the decoder's range or the
acceptance was changed; a read that the two windows accept is taken as before, so the third window
costs time only where the decode was refused: 4 steps down, up to two ticks, one window, and the
longer of the scan (0.56 us) and the 4 steps back up: 1.2 us at ff_hot, 1.4 us at tt, 1.9 us at
ss_cold (m = 1, the assist lengths of docs/logic.md). rtl/seq.sv, rtl/sns_decode.sv, rtl/gen_sns_table.py (and its output), rtl/regs.sv
(DECSTAT[15]), model/ftl.py (the mirror reads both tables), tests/rtl/tb_main.cpp (the third
window's counts go into the trace; figures _third).

**Result: the miss is closed.** Bench rtl (build/logic2/att1, and build/logic2/final with the rest
of this change): failures = 0 of 42; pair_2650_phases 8 of 8 right (6 by the third window), pairs_all
512 of 512 right (13 by the third window), 0 refused, 0 wrong (507/5/0 before); decode_sweep 201 of 201, decode_folds
138 of 138; ftl_differences = 0 in 8152 decisions (the mirror checks the third window's counts and
decodes too); lint clean. With ideal latches and the bench's error model on the mirror
(build/logic2/scratch/bt.py), 2650 MHz all 5 MHz high: the two windows alone refused at 3 of 5
phases, with the third window all 5 right. The bench's plant gives the third window window 1's
errors (its error set switches with the assist's direction); with the third window's three errors
set apart, all 8 sign patterns at 8 phases each, 60 of 64 read right and 4 were refused (pattern
-5, -5, +5), none wrong: the case as written is met, but an adversary's third window can still make
the decoder refuse this read.

Checked beyond the bench, on continuous aliases (no counts; the decoder's scoring, acceptance and
near-entry rule; build/logic2/scratch/run7.py): every 5 MHz of 1.5-12 GHz with all 512 sign patterns
of +-5 MHz on the three windows, at assist steps of 13.5, 20 and 28.9 MHz (the third window at 54, 80
and 115.6 MHz): the two windows refused 4.0, 2.8 and 2.6 % of the 1075712 reads, with the third
window 0.45, 0.51 and 0.38 %; wrong reads 24, 0 and 0, all the two windows' own at 9575 MHz; the
third window made none.
It does not remove a wrong read that the two windows make by themselves at 9575 MHz with a 13.5 MHz
step (failure note 153): there the two-window read is accepted, so the third window is never taken.

**Weighed and not taken.** (1) A prior from the band code: the ring's reach at band b over the
corners (docs/blocks.md, tuning: 3.70-8.71 GHz in all) would drop 9037.5 MHz, but it drops 2650 MHz
too (below band 0 at every corner), so the case would be refused at every phase; it is the range cut
that note 071 lists, against the architecture's decoder range of 1.5-12 GHz, which holds the ring's
range inside it on purpose (an extracted ring runs at 0.45-0.8 of the schematic's frequency). (2)
Taking the winner whenever the rival's residual exceeds the tolerance: under errors within +-5 MHz
it reads no wrong, but it drops the margin over the runner-up that the architecture's Frequency plan
asks, which guards against errors beyond the tolerance: an easing. (3) q400 at another phase: a
latch at another delay from the reference samples the same alias frequency, so it adds nothing for
two candidates whose aliases differ by a frequency.

**Run that shows it.** `signoff sim signoff/flaxlock.toml rtl --out build/logic2/base` (before) and
`python3 benches/rtl.py` with SIGNOFF_DIR=build/logic2/att1 and build/logic2/final (after); the
scratch studies in build/logic2/scratch (not committed).
