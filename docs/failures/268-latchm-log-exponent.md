# 268 model_latch: the log's upper-case exponents cut the bisection's end points, and figures came out 1e12 off

**What failed.** The first tt run of benches/model_latch.py that ran through (build/latchm/try1)
printed latch_delay_ps = 2.64e12, latch_offset_nom_mv = -3125 and seed offsets near -3120 mV, while
the bisections in its log had ended at sensible points (nominal offset between -0.06 and 0 mV, the
tap's crossings at 19.5 and 19.1 ps).

**Cause.** ngspice echoes small numbers with an upper-case exponent (-6.25E-05, 1.95313E-11); the
regular expression that read the decisions and the end points took only [0-9 .e+-], so each list
stopped at its first "E" and the numbers were shifted against their copies.

**Fix.** The patterns take [0-9 .eE+-]; a cycle whose decisions are missing from the log, or a copy
that never moved an end of its window, is an error (pll.BenchError), not a figure.

**Runs that show it.** build/latchm/try1 (the wrong figures, try1.out), build/latchm/try2 (read right).
