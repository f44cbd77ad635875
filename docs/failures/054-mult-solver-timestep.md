# 054 mult: closed-loop transients stopped with "timestep too small"

**What failed.** The multiplier's closed-loop transients (and ref_div16's) stopped with "Timestep too
small" (step cut to 6e-23 s) under the usual settings: trap or gear, default trtol, chgtol 1e-14 or
1e-16, abstol 1e-12 or 1e-9, maximum step 20-200 ps. The node named varied: a kit flip-flop's clock
inverter gate (x...n_m0_g), the middle node of a TSPC stack (a1, b1), the pump's ib node.

**Cause.** Minimal scratch decks reproduced it: one DFFHQNx1_ASAP7_75t_R toggling at 400 MHz from an
ideal clock fails at its first edge with default settings (with or without its parasitic R and C,
with the 10 uOhm resistors raised to 1 Ohm, with gate current off); one nine-transistor TSPC
flip-flop fails at 0.506 ns; its second stage alone fails unless the middle node of its NMOS stack
carries an explicit capacitor (0.15 fF is enough there). With a wrong step across a switching edge,
no Newton solve from the accepted state succeeds, however short the next step; the trouble sits at
nodes whose capacitance is only the OSDI devices' own (stack middles, transmission-gate nodes, the
kit cells' extracted nets) or that an ideal current source drives (ib). ngspice's cshunt would hide
it but adds 0.1 fF to every extracted sub-node of the kit cells (clock-to-QN 59 -> 328 ps), so it
was not used.

**Fix.** (1) Every dynamic or stacked node of the multiplier's own circuits carries explicit
capacitance: 0.5 fF on each TSPC node in cp_div, hold capacitors in cp_lock, 0.5 pF on ib and on
the pump's PMOS bias. (2) The decks take their operating point with en low (divider cleared, PFD and
counter in reset) instead of `uic` from all-zero nodes, which left the divider's nodes at mid-rail
for the first clock edge; ref_div16's deck ramps vdd from 0 (at ss_cold its flip-flops gave no DC
solution). (3) Solver: gear, reltol 1e-3, abstol 1e-9, chgtol 1e-16, trtol 1, 50 ps maximum step.
With trtol 1.5, 3 or the default, the closed loop still fails (scratch, tt, at 22.9 ns, 42.5 ns).

**Cost.** That tolerance takes 60-75 time points a nanosecond with the VCO running, at about 15 ms a
point for the multiplier's 358 transistors (66 of them in kit cells with their extracted networks):
the two cold-lock runs of benches/blocks/cp_mult.sp take several hours at tt (see the report), far
over the bench's 60 minutes.
