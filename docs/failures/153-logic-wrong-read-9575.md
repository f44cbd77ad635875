# 153 logic: with a small assist step the two-window decode reads 9575 MHz as 3170 MHz

**What failed.** Not a bench case: a scratch study of the decoder made while closing the listed miss
(failure note 150) found one wrong read that the two-window decode makes by itself. 9575 MHz with
the alias errors -5, +5, -5 MHz in window 1 and +5, -5, +5 MHz in window 2 (375, 400, 425 MHz; within
the +-5 MHz tolerance) and an assist step of 9.5-16 MHz is read as 3170 MHz, accepted at 320 ns with
a score of 1 count and a margin of 2-3 counts over the best rival (bit-true, model/ftl.py's sns_decode
and alias_count on ideal latches with the logic bench's error model, three sample phases each,
build/logic2/scratch/bt.py, bt2.py). The bench's pair cases do not hold this frequency; its steps of
13.5-16 MHz lie inside the corners' range (13.5-28.9 MHz, docs/logic.md, the decode's assist step).

**Cause.** 3170 MHz's aliases (170, 30, 195 MHz; slopes +, -, +) lie 5 MHz from 9575 MHz's (175, 25,
200 MHz; -, -, -), so window 1 alone cannot part them under +-5 MHz; window 2 should, since their
aliases then move apart, but 3170 MHz's 425 and 375 MHz aliases sit 17.5 and 42.5 MHz below folds,
and the decoder allows any step of 9.4-40.6 MHz: with a step of about 38 MHz, past all three of its
folds, 3170 MHz predicts window 2's aliases within a count of what 9575 MHz gives after 13.5 MHz
with the errors' signs flipped. The step that the decoder allows spans 4.3:1 (the corners' spread
with margins); the true step is known only to Kv's spread.

**Fix.** None made here: 9575 MHz lies outside the ring's reach at every corner (3.70-8.71 GHz,
tuning), so no acquisition meets it, but it lies inside the decoder's 1.5-12 GHz. The third window of
failure note 150 does not help, since it is taken only after a refusal. Ways: a step range narrowed
per corner from T_up (the step's dV is known to a few per cent; Kv where the decodes run is not);
or a case in the logic bench for this read (it would stand as a listed miss until then). The
continuous-alias sweep (every 2.5 MHz of 1.5-12 GHz, 64 sign patterns, steps of 13.5, 20 and 28.9 MHz,
build/logic2/scratch/run4.py) found no other frequency read wrong, and none inside 3.70-8.71 GHz.

**Run that shows it.** `python3 build/logic2/scratch/bt2.py` (scratch, not committed): the steps
at which 9575 MHz reads 3170 MHz.
