# 266 model_latch: the first working short run took 180-187 CPU-seconds a corner against 90

**What failed.** The short latch run for the model bench must take at most 90 CPU-seconds a corner.
Its first version that ran through at tt (build/latchm/try1, try2: a bisection deck of 14 copies and
an L4 deck of 8 copies, 10 and 11 replayed clock cycles of 800 ps, gear, the clock's PWL at the
5 ps grid of its cp_vco run, taps as 16-term Fourier series) took 179-187 CPU-seconds, and its L4
streams (8 of 10 samples, placed with a guessed 20 ps delay) went through 11 crossings, not 16.

**Cause.** The CPU follows the number of latch decisions, not the simulated time: each decision of
one 27-device copy cost 0.4-0.7 CPU-seconds (about 14 us a BSIM-CMG evaluation, 2.7 iterations a
point, 400-600 points a cycle, most of them on the clock's edges and the regeneration). Halving the
replayed cycle's flat parts saved few points (build/latchm/try3: 146 s). The clock's PWL points,
every 5 ps over the whole replayed period, were each a breakpoint (try1: steps near 1 ps everywhere;
decimated, try2: 7021 points in place of 9433 at the same CPU).

**Fix.** Fewer decisions and cheaper points: trap in place of gear (try3's bisection deck rerun
alone: 44 CPU-seconds with trap at trtol 1, 51 s with trap and 65 s with gear at trtol 7, the end
points within one bisection step of try3's gear at trtol 1, whose two decks took 137 s;
build/latchm/scr/v_trap_1, v_trap_7, v_gear_7), with a gear rerun if trap stops (latch_gear_reruns);
9 bisection steps over narrower windows; the delay from the tap copies alone (the step method's
f = 0.5 copy dropped); the L4 run as 16 streams of 3 samples, one crossing each, placed after the
bisection deck with the delay it measured; 8-term taps (1.9 mV largest error); the clock decimated
to 0.5 mV and its flat parts cut to 125 ps each side of an edge; nodesets (failure note 267); the
clock within 1 % of 375 MHz (two cp_vco runs at most corners). The five-corner pass by hand,
build/latchm/<corner> on a machine at load 7 of 8 cores: 60-85 CPU-seconds a corner, 16 crossings.

**Runs that show it.** build/latchm/try2, try3 (over budget), build/latchm/scr/v_*.log (the
integration methods), build/latchm/<corner> (the bench as it stands).
