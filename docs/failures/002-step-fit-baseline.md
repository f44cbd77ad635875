# 002: the behavioural phase-step fit read the loop 50 % fast

**What failed.** The first runs of `benches/behav/step.py --corner tt` (behavioural views of all
eight blocks) fitted the linear loop at its grid's edge, gain scale 1.5 (−3 dB 15.2 MHz), with the
measured response 122 % of the step away from the nominal model; a second run, stepping 400 ns after
enabling, still gave 1.46 and a 31 % gap, and the response jumped by 0.3–0.5 ps between cycles.

**Cause.** Two, both in the measurement. The step came 150 ns after enabling, while the lock
transient's tail (the zero at f_c/4) was still moving by 2–3 ps, and the baseline was taken from the
40 ns before the step. And with a 3 ps largest step the trapezoidal rule moves a 5.6 GHz
oscillator's edges by about 0.3 ps whenever the time-step pattern changes, which is noise against a
5 ps step.

**Fix.** The step comes 400 ns after enabling, it is 10 ps (still within 2 % of linear on the
sine-like characteristic), and the fit runs with a 1 ps largest step. Rerun: gain scale 0.98,
f_c 6.09 MHz, −3 dB 9.79 MHz, PM 60.0°, largest gap 2.9 % of the step (docs/loop.md). The loop
bench keeps 3.5 ps: its ±10 ps lock test is not troubled by 0.3 ps.
