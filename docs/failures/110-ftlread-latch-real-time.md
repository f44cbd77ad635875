# 110 ftlread: latches on the ring sources in real time stopped the solver, or cost 2.6 s a nanosecond

**What failed.** The first plan of the ftlread bench ran each case's three sa_latch copies in real
time on an ideal ring source (a clipped sine, 25 ps edges, as a behavioural source), clocked at 375,
400 and 425 MHz, across the whole window pair. Scratch decks at tt (build/ftlread/scr, l1*.sp, one
case, 100 ns):
- trap, ngspice's default tolerances, 20 ps maximum step: "Timestep too small" at 0.12 ns, trouble at
  the latch's clock buffer node (ckb);
- chgtol 1e-19 and KLU (the multiplier's settings, failure note 057), 20 ps: the same stop at 3.7 ns;
  with trtol 1 as well, at 6.4 ns;
- chgtol 1e-19, trtol 1, 5 ps maximum step: ran, but took 1020 time points a nanosecond (102 019 in
  100 ns) and 259 s of CPU: 2.6 s a simulated nanosecond for one case's three latches.
A window pair with its margins is about 0.9 us, so one case and one seed would cost about 40
core-minutes, and the set of 23 cases with three latch copies each about 45 core-hours a corner.

**Cause.** The StrongARM regenerates with a 2 ps time constant; a step that crosses a decision leaves
a state from which Newton does not recover (the kit's BSIM-CMG has no voltage limiting; failure notes
057 and 080). With chgtol 1e-19 the truncation-error test does shorten the steps, but then every ring
edge of every case, and every clock edge, sets them: the ring's 5 GHz edges, not the decisions, fill
the time axis.

**Fix.** The latch runs keep the 1 ps maximum step that works (failure note 080) but leave out the
time between decisions: each decision of each latch gets a slot of 200 ps holding one ideal clock
edge (the measured rise time of that multiplier's edges) and, from 30 ps before to 50 ps after it,
the ring exactly as it is around that real clock edge (piecewise-linear sources with a few points a
slot, no behavioural source); between slots the input makes at most one ring-like edge. The
StrongARM precharges in every slot, so the decision depends only on what the slot holds. Only the
decisions that can reach a window count run (each window's edges from 20 ns before it to 5 ns after
it: about 290 slots). On one case at tt (5.6 GHz, synthetic ideal clocks) the slotted latches made the decisions of an
ideal sign sampler at the latch's own sampling point (13.25 ps after its clock, the loop bench's
latch sweep) on all 275 q400 decisions, on 258 of 260 q375 and on 290 of 292 q425 decisions; the four
others were 0.4-0.5 ps from a ring crossing (build/ftlread/post, latches0), where the sampling point
of a 25 ps clock edge may differ that much from the sweep's 20 ps one. Cost: 0.7 s of CPU a slot for three latches at tt (build/ftlread/scr,
lt3.py: 40 slots, 10 331 points, 28 s on a loaded machine), so about 200 s a case and seed. A 300 ps
slot gave the same first 20 decisions at 1.5 times the points.

**Runs that show it.** build/ftlread/scr: l1.log, l1b.log (stops), l1c.log (5 ps run), lt*.py
(slots); build/ftlread/post (a whole slotted case with the harness, synthetic clocks).
