# 263 mult model: cp_div's and cp_lock's short decks did not start at every corner

**What failed.** Run by hand at five corners (benches/model_mult.py --corner C --out build/mult/C,
working tree of 2026-12-21):
- mm_div (cp_div alone, both ratios) took its operating point at full vdd with en low: at ss_cold
  every node read NaN ("Timestep too small; initial timepoint: trouble with node xd15.x1.a1").
  With vdd rising from 0 V as 1 - exp(-t / 0.5 ns), the run stopped during the rise
  ("Timestep too small" at 0.40-0.57 ns, node xd15.x1.a1 or xd15.x1.a) at ss_cold with chgtol 1e-17,
  at ff_cold with chgtol 1e-18 and reltol 3e-3, at tt and ss_cold with reltol 2e-3;
- mm_lock (cp_lock alone) at full vdd with en low: "Transient op failed, timestep too small" at
  ss_cold;
- mm_lock's first lags (fixed, 50-80 ps) did not reach the threshold at ss_hot (every lag narrow:
  the threshold is 102 ps there, failure note 262).

**Cause.** As failure note 058: Newton from the first guess diverges in the kit's models, and which
corner does depends on the tolerances and the solver's rounding; a fast supply rise leaves the
TSPC nodes' first steps to the same Newton.

**Fix.** mm_div raises vdd with a 1.5 ns time constant, en at 6 ns and the clock from 7 ns (KLU,
chgtol 1e-18, reltol 2e-3: the same edge counts as at 1e-3 and chgtol 1e-19, clk to div within
0.3 ps): it ran at all five corners (build/mult/scratch/CORNER, 19-22 CPU-s each). mm_lock raises
vdd from 0 V (0.5 ns), its inputs from 2 ns, en at 3 ns: it ran at all five. Its lags are multiples
(1.3-2.3) of the window delay that mm_pfd measures at the same corner, so the bracket follows the
corner. The runs of build/mult/tt ... ff_cold (bench.out) are on these decks.
