# 265 model_latch: compose read a list of negative values as one difference, and the deck stopped

**What failed.** The first tt run of benches/model_latch.py's bisection deck (ml_latch_bis.sp: 14
sa_latch copies bisecting in parallel on cp_vco's replayed clock) stopped after its first cycle with
"Timestep too small; time = 7.149e-10 ... trouble with node xl0.ckb" (and at 6.72e-10 s with the
stop 60 ps after the clock's fall). Scratch copies of the deck showed that the stop followed the
alter of the offset copies' controls only (build/latchm/scr: e6 and e9 stop, e3, e7 and e8 run
through), and an echo in the loop (h4) showed the nominal copy's next input at -22.9 V in place of
-16 mV.

**Cause.** The control section built the bisection windows with `compose lo values -0.032 -0.064 ...`.
compose parses its value list as expressions, so "-0.032 -0.064 -10" is one difference, -10.096
(build/latchm/scr/e3t.sp prints it), and the vectors lo, hi and their midpoint held nonsense. The
"trouble" node named by ngspice was only where Newton gave up on a latch whose input sat tens of
volts off; the solver and the stop time were not at fault.

**Fix.** Every vector of the control section is made element by element (`let lo[k] = ...`,
model_latch.vector_lines). With it the deck runs through its cycles at tt (build/latchm/try2 on,
then build/latchm/tt).

**Runs that show it.** build/latchm/scr/e1.log, e6.log, e9.log (the stop), h4.log (U=-22.9), e3t.sp
(compose's reading), build/latchm/tt (the fixed bench).
