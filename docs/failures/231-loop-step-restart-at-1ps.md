# 231 loop bench: the 20 ps step in a second transient at 1 ps re-acquired instead of stepping

**What failed.** The issue asks the loop bench's 20 ps reference step at 1 ps steps. 1 ps over the
whole loop run costs about three times its 3.5 ps run (the pump-off loop at tt: 2520 time points
in 5.2 s for 2.5 ns at 1 ps, 734 in 1.8 s at 3.5 ps), so the step was first given a transient of
its own: the loop locked at 3.5 ps as before, ngspice's wrnodev wrote every node's voltage at the
end of the locked window, and a second transient at 1 ps started from that state (held by .ic at
its operating point), ran 4 reference cycles, stepped the reference and ran 100 more. The restart
itself was faithful: 2 ns of the pump-off loop continued that way at the same 3.5 ps step put the
ring's edges within 0.012 ps of the uninterrupted run. But at 1 ps the locked loop drifted from the
first cycle: -2.0, -5.5, -8.9, -11.7 ps over the 4 cycles before the step (the first run had ended
at +0.1 ps), the response to the step peaked at -36.4 ps instead of -20 ps, and it was still 5.9 ps
off 250 ns later (build/mloop/loop1-tt, tt, working tree of 2026-12-21).

**Cause.** The trapezoidal rule makes a ring run slow by about (omega h)^2 / 12 of its frequency
(1260 ppm for a sine at 5.6 GHz and h = 3.5 ps, 100 ppm at 1 ps); the ring's sharper edges make it
more. The drift of the first cycle, -3.5 ps in 2.5 ns, is 1400 ppm: at 1 ps the ring came out
7.8 MHz faster at the same vctrl, a frequency step that the loop must re-acquire (a peak near
17 ps, settling over the slow zero's tail, hundreds of ns). Locked at 3.5 ps, the loop had hidden
that offset in vctrl. Compensating it before the step (vctrl, or the reference's period) needs the
offset to about 15 ppm, 1 % of itself; open-loop oscillator runs at the two steps do not give that
reliably, as the closed loop's sources cut its step pattern at other points.

**Fix.** The step is taken in the loop's own transient, after the locked window, at the loop's
3.5 ps step: the numerical frequency offset is then constant, and the loop has already absorbed
it; the baseline is the mean phase error of the 8 cycles before the step. What the 3.5 ps step
leaves is the edge scatter of docs/loop.md. Against the same bench run whole at 1 ps (`python3
benches/loop.py --step-ps 1`, by hand), the 3.5 ps response at tt differs by up to 0.92 ps, 4.6 %
of the step (cycle 38; single-cycle jumps of 0.3-0.75 ps while the loop moves, under 0.2 ps once it
is still), against the model_match row's 20 %: first sample -19.23 / -19.73 ps, overshoot 2.91 ps
at 60 ns / 2.93 ps at 55 ns, within 1 ps from 117.5 / 107.5 ns (3.5 ps / 1 ps); lock, power and
spur agree (locked, 4.176 / 4.176 mW, spur -83.2 / -80.4 dBc, locked phase error 0.55 / 0.36 ps). The cost: the loop bench's own part took
10 minutes at tt at 3.5 ps and 23.5 minutes at 1 ps (the whole-loop transient, 480 ns: 7.5 and 20.3
minutes; 265569 and 645993 time points in all). 1 ps over the response without 1 ps before it is
not possible in one transient either: any change of the largest step moves the ring's numerical
frequency at that instant.

**Runs that show it.** build/mloop/loop1-tt (the second transient at 1 ps), build/mloop/loop2-tt
(one run at 3.5 ps) and build/mloop/loopfine-tt (one run at 1 ps), all at tt on the working tree of
2026-12-21, `python3 benches/loop.py --corner tt [--step-ps 1]`.
