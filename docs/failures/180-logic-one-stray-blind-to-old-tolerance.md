# 180 logic: one stray latch edge did not tell the harmonic proof's +-4 from the former +-1

**What failed.** Design review L4 asks for a case in which one stray latch edge (one extra count)
during the harmonic proof still locks. The first form of that case, harm_proof_stray_edge (one
extra 375 MHz edge 0.4 us into DET, N = 14; pass when lock rises and the proof does not restart
after the stray), passed with the new HARM_TOL = 4 and also on a copy with the former tolerance,
HARM_TOL = 1 (build/logic/tol1, bench rtl --only harm_proof_stray_edge: pass, 0 restarts, lock
7.84 us). It could not catch the rule that L4 replaces.

**Cause.** On the logic bench's plant the locked aliases are exact (25 and 75 MHz at N = 14: one and
three edges a 40 ns window, at a fixed phase to the tick), so the proof's running count carries no
edge quantisation: one stray leaves it one count off, inside +-1. On silicon the +-1 of
quantisation comes with jitter near the window's ends, which the plant does not make.

**Fix.** The one-stray case stays as L4 states it, and a second case, harm_proof_two_stray_edges
(two extra 375 MHz edges 0.2 us apart), stands for a stray on top of a count of quantisation: with
HARM_TOL = 1 it misses (6 proof restarts after the first stray, lock 0.6 us later:
build/logic/tol1), with HARM_TOL = 4 it passes (0 restarts, lock at 7.84 us: build/logic/w3,
working tree of 2026-12-21).
