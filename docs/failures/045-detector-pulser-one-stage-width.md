# 045 detector: one slow inverter could not set the sampling pulse

**What failed.** To save four devices, smp_pulse = NOR(r1, r2) with r2 a single slow inverter
(1-fin sram or rvt pull-up, 6-fin MOS capacitor) in place of the three-inverter chain. The pulse
never reached the rail: its peak was 0.51 V at tt, 0.46 V at ss_hot, 0.57 V at ff_cold, 12-18 ps
wide (ss_pulser scratch runs, 1.5 fF load). The sampler switches (slvt, gate at 0.46 V over a 0.3 V
input) would barely conduct.

**Cause.** r2 rises slowly from the start of the pulse, so the NOR's r2-side pull-up weakens
while it is still lifting smp_pulse: the pulse is cut before it reaches the rail. The sampling
edge is also slower.

**Fix.** The three-inverter chain stays: r4 switches sharply after three gate delays, the NOR's
pull-up is fully on until then, and smp_pulse reaches 0.68-0.75 V (blk_ss_pulser smp_peak_v).
