# 140 ftlread: slotted latches on the multipliers' slow clock edges stopped with "timestep too small"

**What failed.** The first stage-5 run of the ftlread bench on the multipliers' own clock edges (84
ps 10-90 % into 10 fF at tt, so slots of 360 ps with the clocks' vdd/2 rise at 57.5 ps) stopped at
its first slot: "Timestep too small; time = 2.75e-11, timestep = 1.25e-24: trouble with node
vn0_425#branch" (build/ftl2/dev5a, one case, seeds 0 and 1, the recorded clocks replaced by ideal
ones with the same rise time). 27.5 ps is the first point of the ring's piecewise-linear window (30
ps before the clock's vdd/2 rise), reached while the clock ramps (it starts at 5 ps). Earlier slotted
runs (docs/failures/110) used clocks with 20 ps edges and never met this. Scratch copies of the deck
(build/ftl2/scr/l1, tt, 2 ns): without the mismatch parameters, and with the 425 MHz latches left out,
it stopped at the same time at another source's branch; with the window's first point taken out it
stopped at the next slot's (387.5 ps); with the clock 1 ps later it ran.

**Cause.** The same as docs/failures/057: with ngspice's default chgtol (1e-14 C) the
truncation-error test does not shorten a step through the StrongARM's nodes (0.01-1 fF), and a step
that lands on a source's breakpoint while the clock's ramp turns the latch on leaves Newton a state
from which the kit's BSIM-CMG (no voltage limiting) does not recover, however short the retries.
Whether it fails hangs on how the breakpoints fall, so a deck that ran once proves nothing.

**Fix.** The latch runs (the slots and the sampling sweep) take chgtol = 1e-19 as well as the 1 ps
maximum step (LATCH_OPTIONS). The whole 66-slot deck then ran to its end (scratch f.sp: 40 064
points for 6 latches over 23.8 ns, 176 s of CPU on a loaded machine): the 1 ps maximum step, not the
charge tolerance, sets the points (1.7 a picosecond).

**Runs that show it.** build/ftl2/dev5a (the stop), build/ftl2/scr/l1 (a.log to f.log: the
variations above).
