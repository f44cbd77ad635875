# 112 ftlread: a corner costs hours of CPU, not the 10 core-minutes of the CI budget

**What failed.** The flaxlock architecture gives ftlread 10 core-minutes a corner (CI budget; design
review R10 and W6 expected the multipliers' preset and parallel latch copies to make it fit). The
bench as built (benches/ftlread.py) was profiled at tt on a machine shared with other runs
(load 6-7 on 8 cores):

| stage | what runs | CPU |
|---|---|---|
| 1 | four cp_vco copies, 60 ns; cp_vco + cp_div x2, 75 ns | about 2.5 min |
| 2 | ref_div16, 130 ns | about 1.5 min |
| 3 | cp_mult x2 (two runs side by side), 2.8 us each: 0.3 us with en low, 1.32 us to the lock port, 0.15 us allowance, 0.96 us of window pair | 116 min (375 MHz: 572 740 time points); the 425 MHz run over 120 min |
| 4 | Verilator build, timing, the loop bench's latch sweep (76 ns at 1 ps) | about 1 min |
| 5 | slotted latch decisions: about 290 slots of 200 ps at 1 ps steps, three latches a case and seed | about 170 s a case and seed (docs/failures/110) |
| 6 | the harness, a case and seed | under 0.1 s |

With the 23 cases and three latch copies (seed 0 and two mismatch seeds) stage 5 is about 69 x 170 s
= 3.3 core-hours. Stage 3 must run 3.45 us, not 2.8 (the lock port came 0.6 us late: failure note
113): about 2 x 145 core-minutes. About 8 core-hours a corner, some 50 times the budget; on two
cores about four hours of wall time a corner.

**Cause.** Stage 3: cp_mult runs only under chgtol 1e-19 and trtol 1 (docs/failures/057, 100), which
put 110-230 time points in each nanosecond while its VCO runs, at about 12-14 ms a point (358 devices,
66 of them in kit cells with their extracted networks): about 2.5 s of CPU a simulated nanosecond. Its
lock port needs 32 narrow PFD events (1.28 us) after the phase is aligned, and the window pair needs
0.9 us more; the preset removes the pull-in (docs/failures/111) but not these. Stage 5: a latch
decision needs 1 ps steps (docs/failures/080), about 260 points, and every latch of a run is
evaluated at every point.

**Fix.** Not found within this change. What the bench does to be as short as it is: preset and
phase-aligned multipliers, the two multipliers and the two latch groups side by side, only the
decisions that reach a window count, no idle time between them (docs/failures/110). Ways not taken,
for the project to decide: a multiplier whose deck runs with a looser solver (the trouble is the
kit's limiter-less BSIM-CMG across edges, 057); cp_lock's count preset near 32 in the bench; fewer
latch copies (mismatch seeds on the cases nearest a decision boundary only); a CI entry that runs
ftlread at fewer corners or outside the 120-minute CI.

**Runs that show it.** build/ftlread/tt_mult (stages 1-3 at tt, by hand through signoff sim with a
scratch configuration), build/ftlread/post and build/ftlread/scr (stage 5's cost).
