# 295 standby bench: a short check's standby left no settled window

**What failed.** The first run of benches/standby.py, a short check of its deck and analysis (lock
to 110 ns instead of the bench's 230, 40 cycles of standby, 120 after wake; build/stbyt/trial, tt),
simulated to its end (640 ns in all, 245938 time points) and then stopped in its analysis: numpy's
polyfit was given an empty window for vctrl's slope in standby ("expected non-empty vector for x").

**Cause.** The slope and the standby power are taken over the standby's settled part, from
STBY_SETTLE (200 ns) after the enables fall to the wake. A standby of 40 cycles (100 ns) is shorter
than STBY_SETTLE, so that window held no point. The bench's own standby (400 cycles, 1 us) was not
affected.

**Fix.** The settled part starts min(STBY_SETTLE, half the standby) after entry, and the entry read
of vctrl (droop_entry_mv) min(ENTRY_READ, a quarter of the standby), so that `--standby-cycles`
checks of 20 cycles or more run through. The trial's data, analysed again by the fixed bench
(build/stbyt/reanalyse.py, no new simulation), gave the figures of the short check: locked, wake
phase error -31.4 ps first and -42.8 ps at its largest, back within 10 ps 37.5 ns after wake.

**Run that shows it.** build/stbyt/trial (tt, working tree of 2026-12-21): trial.err holds the
traceback, trial.out is empty.
