# 290: the lock-in's weakest R and C taken from the proportional formula was the strongest edge by edge

**What failed.** The standby model's lock-in (model/standby.py, lock_in) was first searched at two
points a channel: the corner's R and C, and the R and C (of x0.8, x1.2 apart) at which
main_loop.lock_in_hz, Kv·R1·Gm·v_peak·τp·f_ref, is least, taken as the weakest. On the model bench's
block runs of this working tree with the test fixture's acquisition keys (by hand, build/stby,
run_corner.py at tt and ss_cold), that point was R x0.8, C x0.8 at every channel, and edge by edge
it pulled in from more, not less: at tt, N = 12, 18.91 MHz against 17.11 MHz at the corner's R and C;
at ss_cold 17.75 MHz at R x0.8, C x0.8 against 14.50 MHz at R x1.2, C x1.2 (N = 12), while
main_loop.lock_in_hz read 9.61 and 10.20 MHz there, the other way round.

**Cause.** lock_in_hz is the proportional path alone: with the measured Gm and τp at each R
(p["r_apart"]) Gm·R1·τp moves only a few percent with R, so the formula ranks the points by that
residue. The detector's pull-in edge by edge also rests on the integral path: each cycle's charge
moves vctrl by Q/(C1 + C2), so with C x0.8 the frequency error is taken out 25 % faster and the
loop captures from further; with C x1.2 and R x1.2 it is slowest.

**Fix.** The lock-in is searched edge by edge at the corner's R and C and at all four R, C x0.8 /
x1.2 apart (standby.LOCKIN_RC), and the least of the five is the channel's weakest
(lockin_weak_nNN_mhz; lockin_min_mhz over the channels); main_loop.lock_in_hz is printed beside
each point for comparison only.

**Run that shows it.** `python3 build/stby/run_corner.py ss_cold` (working tree of 2026-12-21; p
from build/base/ss_cold with the test fixture's keys): the five points' lines
"N=12 lock-in at R x..., C x...".
