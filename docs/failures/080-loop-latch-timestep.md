# 080 loop bench: a latch inside the whole-loop transient stopped the solver

**What failed.** To print q400's margin (design review W8), the loop bench first put the q400
sa_latch (clocked by lat400 on the latch tap) and a replica sa_latch (its clock an ideal copy of
lat400) into the whole-loop netlist. Every run by hand at tt (`python3 benches/loop.py --corner tt`,
3.5 ps maximum step) stopped in its phase run with "Timestep too small" at a lat400 edge: at 5.38 ns
(trouble at xbias.ng, then at ib_pump), at 2.88 ns (latp) with chgtol 1e-16, at 0.38 ns with
breakpoints every 5-20 ps around the edge (xbias.ng) and with gmin, abstol, reltol or gear changed.
The node named was never the latch's own. Scratch copies of the phase deck cut at 6-7 ns
(build/detect/loop1-tt, decks a, b, c, d, e, g, h, k, k1 of that first try) located it:

| deck | latches in the loop | result |
|---|---|---|
| a | q400 only | runs |
| b | replica only, its inverted input from a behavioural source (B) | stops at 0.37 ns |
| d | replica only, both inputs from plain sources | runs |
| e | as b, clock by a resistor instead of the copy | stops at 2.88 ns |
| k | both, 1 fF on each q | stops at 2.88 ns |
| k1 | both, 1 ps maximum step | runs (48 s for 6 ns, about four times the 3.5 ps run) |

**Cause.** The StrongARM regenerates with a 2 ps time constant (blk_sa_latch); at the loop's 3.5 ps
steps the step accepted across a decision leaves a state from which no Newton solve succeeds (the
kit's trouble of failure note 054). A behavioural source in the loop made it worse. A 1 ps step
everywhere would put the loop bench far over its 15 core-minutes.

**Second try, also failed.** The latches out of the loop, in a third run driven by the loop run's
own lat400, latp and latn (every time point, about 47 000 a source, as PWL sources) at 1 ps steps:
that run stopped too, at 8.13 ns (trouble at vlat#branch, vlrp#branch), with the q400 latch alone
at 9.40 ns and with the replica alone at 8.30 ns, between clock edges. The replica alone with an
ideal pulse clock still stopped at 8.13 ns while the dense PWL sources stayed in the deck (driving
nothing); without them it ran (30 ns in 21 s). The PWL times were first written with six digits,
which also made some of them repeat (ngspice warned "non-increasing PWL time points").

**Fix.** No latch runs on the loop's waveforms. The loop bench's latch run is one sa_latch on its
own, its clock an ideal pulse with lat400's rise time and its inputs an ideal complementary edge with
the latch tap's rise time (both measured in the phase run), the edge stepping 0.5 ps a clock: where
q turns from 1 to 0 is the latch's sampling point. q400's sampling instant is lat400's vdd/2 rise in
the loop run plus that point, and q400's value the latch tap's sign there; the loop keeps the
latches' loads (3 fF on lat400 and on each latch-tap side, as before). The reference step is a PWL
of the same edges, the replica latch's inputs are two plain PWL sources, and PWL times are written
with twelve digits, so no behavioural source is left.

**Run that shows it.** `python3 benches/loop.py --corner tt --out build/detect/loop2-tt`: latch run
61 clocks, latch_sample_ps 13.25, one clean turn (figures in the report of this change).
