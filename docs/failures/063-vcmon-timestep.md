# 063 vc_monitor: transients stopped with "timestep too small"; the flip-flops were replaced

**What failed.** With the comparators followed by an inverter and a master-slave flip-flop, every
vc_monitor transient stopped with "Timestep too small": 24 ps after a clk edge (20.044 ns, whatever
the maximum step from 0.3 to 2 ns, trap or gear, reltol 1e-3 or 1e-4, KLU or Sparse, with a
transmission-gate flip-flop or a six-NAND one), and, in the slow-ramp trip test, at the moment
the comparator crossed (1.20645 us, vctrl = 0.18508 V, the same instant at every tolerance).

**Cause.** Found by removing parts. At the clk edges: after the breakpoint the step doubles to
12.7 ps while the buffered clock and the flip-flops still switch, and from the state accepted
after that step no Newton solve succeeds; a 10 ps maximum step or a 1 ps one avoids it (ASAP7 in
ngspice wants small steps while gates switch). At the crossing: the comparators alone ramp through
both thresholds without trouble, but with an inverter on the 600 V/V second-stage output the
inverter goes through its high-gain region at an instant no breakpoint can know, with steps of
nanoseconds, and the solve fails there. A 1 ps maximum step passes, but the 2.4 us ramp with four
copies then takes hours (150 ns took 12 minutes).

**Fix.** (1) The bench places pulse sources whose corners fall 5-165 ps after every clk edge, so
the step restarts small while anything switches. (2) Nothing switches between edges any more:
each comparator's output is sampled by a small StrongARM latch against a mid-rail reference and
held by a NOR SR stage; a latch only acts at the clk edge. The comparators are unchanged.

**Run that shows it.** Scratch one-copy ramp 0.15 -> 0.50 V over 4 us at 1 ns maximum step: the
latch version runs to the end (26 s) with vc_lo falling at 0.1868 V and vc_hi rising at 0.4668 V
(3.5 mV per clock in that run); blk_vc_monitor tt: trip_lo_v = 0.185, trip_hi_v = 0.465 (+-0.25 mV).
