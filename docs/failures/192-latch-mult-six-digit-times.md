# 192 blk_sa_latch_mult: times passed through alter and stop kept six digits (1 ps at 100 ns)

**What failed.** The deck passes each cycle's predicted clock edge to its input sources with
`alter vte dc = $&t0` (ns) and stops with `stop when time > $&ts`. At tt (build/latch/run_tt, first
try) the run ended at 114.7 ns with "error: the transient stopped" although ngspice had only paused:
the stop condition read 1.14707e-07 where ts was 1.1470749e-07, so the last point lay 0.5 ps short
of ts. The same rounding put the predicted edge, and with it the aperture step and the tap crossing,
up to 0.5 ps off from about 100 ns on: as large as the figures' resolution.

**Cause.** ngspice substitutes `$&name` with six significant digits.

**Fix.** The edge is split into whole nanoseconds (vteb) and the rest in picoseconds (vtef: 0.001 ps
resolution), summed by a behavioural source; the stop check allows 5 ps; the ideal sampler's sign in
the L4 run is computed from the tap's phase in the control section (double precision), not by a
measure at a rounded time.

**Run that shows it.** build/latch/run5 (the deck as it stands; the tap's period had the same
rounding, failure note 193).
