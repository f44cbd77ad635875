# 281 model: the FLL dithers at two counts and sets the worst cold start

**What failed.** The cold-start model (model/acquire.py, rows at tt on the measured parameters: the
model bench's tt run build/base/tt, acquisition blocks build/acqb/tt, multipliers build/mult/tt,
latches build/latchm/tt, lat400 28.09 ps from the same model bench run's log; by hand,
`python3 run_corner.py tt` in build/acq, on the tree of 11:14: build/acq/tt/before) gave coldstart_us = 20.8 us against
the 12 us of the cold_start row, 42 of 384 cold starts past 12 us, and 34 cold starts more than
2.5 us in FLL (median 1.68 us). The worst, N = 14 from band code 11 and vctrl 0.15 V, ran FLL's
twelve evaluations without converging, failed it (fll_err) and locked only after a re-acquisition:
13.4 us from FLL's first entry to DET. On the run with latches from build/latchm/try2 (the same
blocks otherwise) N = 12 from band code 12 and 0.70 V, after its first pulse, read at M = 16
(640 ns) e = +2, -2, +2, -2, ... counts for seven evaluations in a row, each answered by a pulse of
the full error (delta = -e x 32/M FQ, 1.56 MHz), and stopped at the eighth only because the
counts' phase had moved (`python3 build/acq/dbg_case.py tt 12 12 0.7 --fll`).

**Cause.** fll.sv's reading over the continuous counters is good to one count a counter, so
e = (n425 - M E425) - (n375 - M E375) carries up to +-2 counts of edge quantisation besides
2 (f - f_t) M 40 ns. A ring 0.8-1.2 MHz off (1-1.5 counts at M = 16) reads 2 counts on a window
phase that repeats, and the pulse for 2 counts (1.56 MHz, and the decode's measured step makes it
up to 20 % more) takes it to the mirror error on the other side, where the same phase reads -2:
a limit cycle whose only exit is the counts' slow drift, at 0.7 us an evaluation. The same cycle
showed on the hand-made fixture (test fixture's acquisition keys on the base tt and ss_cold runs,
build/acq/interim: fll_us_max 5.4 and 7.1 us). The logic bench's cold-start cases are a few fixed
starts, not a sweep of band codes and vctrl, and none of them lands there.

**Fix (for the logic; not made here: rtl/ is not this model's).** In fll.sv, at M = 16 take
|e| <= 2 as done: |f - f_t| <= (2 + 2) x 12.5/16 = 3.1 MHz, inside the handover's 5 MHz (0.65 of the
weakest lock-in, design review R8), where the architecture's FLL line says 3 MHz (its text would
follow); or, keeping |e| <= 1, halve the correction at M = 16 (tried on the hand-made fixture only,
build/acq/interim/fllfix.py: most slow starts faster, some FLLs 3 us long). With the first form
patched into the mirror in memory (ftl.fll_eval, build/acq/fixexp.py; the product unchanged), the
same 384 cold starts at tt: fll_us_max 2.58 us, no FLL failure, coldstart_us 13.04 us (24 past
12 us, all with four decodes: failure note 282), median 9.31 us (9.78 before),
handover_mhz_max 2.44 MHz, no wrong harmonic, no phase violation (build/acq/tt/fix_fll.out).
A change to fll.sv needs ftl.fll_eval changed with it and the logic bench rerun.

**After the change.** fll.sv's DONE_E = 2 with ftl.fll_eval's (the working tree at 12:16, with
seq.sv's BAND0 and plausibility window; build/acq/state_tb2.md5): the mirror follows the RTL at 0
differences on the logic bench's 48 cases (2236818 edges, build/acq/tb), and the five corners'
rows (build/acq/CORNER/rows.out) give fll_us_max 2.30-3.52 us, no FLL failure, handover_mhz_max
2.31-2.92 MHz.
