# 125 loop: the whole-loop operating point failed after a change of the trk ramp capacitor

**What failed.** With ring_ck raised from 2.2 to 2.7 pF (to lengthen the trk ramp at ff_cold:
failure note on the trk ramp at ff_cold), the loop bench at tt stopped at its first whole-loop
transient (phase.sp): dynamic and true gmin stepping and source stepping failed, "Transient op
failed, timestep too small", singular-matrix warnings on the bank's and the pulser's internal
nodes. The same bench on the ring with 2.2 pF had locked (locked = 1, power_mw 3.887) after a
dynamic gmin stepping that completed.

**Cause.** Not found. The two decks differ only in ring_ck and in the preset's initial condition on
vctrl (0.276442 against 0.276472 V: the refinement's frequencies move by a few kHz with the lines'
capacitance). Capacitors do not enter the operating point, so the 30 uV in the preset is the only
change the solver sees: the whole loop's operating point is close to failing, and a small change of
its start decides it. The bench's solver settings are not the ring's.

**Fix (for this change).** ring_ck stays 2.2 pF and the divider's resistors set tau (8.92 and 16.56
Mohm, the same 0.65 vdd, tau 12.8 us). The preset then read 0.276437 V, and the whole loop's
operating point converged (dynamic gmin stepping completed). This is not a cure: the loop bench's
operating point stays fragile, and a later change to any loop block can meet it again; a
convergence aid in the bench (its owner's) would be the lasting fix.

**Runs that show it.** `signoff sim signoff/flaxlock.toml loop --corner tt` on the ring with 2.7 pF
(build folder, not committed: phase.log) and on the committed ring (locked, lock_tt row).
