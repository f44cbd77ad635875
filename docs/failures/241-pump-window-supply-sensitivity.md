# 241 detector: a device-only pump window follows vdd ten times more than the RC window

**What failed.** The device-only tau_p (always-on PMOS stacks charging a MOS capacitor, working tree of
2026-12-21) moves with vdd: -0.13 to -0.33 ps/mV over the five corners (-0.08 to -0.15 %/mV;
blk_ss_pulser, build/taup/fin2), where the RC window it replaced moved -0.04 to +0.01 %/mV
(-0.02 ps/mV at tt; build/taup/r_v0). No budget names tau_p's supply sensitivity (the 0.2 ps/mV
of design review R3 is the sampling instant's, -0.026 to -0.076 ps/mV and unchanged).

**Cause.** The stacks' current rises with vdd faster than the vdd/2 trip: by hand at tt (scratch
deck build/taup/dec, variant v28), the charge to a fixed 0.35 V moved -0.41 ps/mV, to vdd/2
-0.19 ps/mV; the NOR's end added -0.04. A NOR with a weaker pull-down (sram) or a weaker
pull-up (rvt) was worse (-0.22 ps/mV and more, build/taup/r_n2, r_n3); the flavour of the stacks'
devices counts too (rvt or sram in the path: up to -0.22 ps/mV at tt, build/taup/r_g6).

**Fix, partial.** Slvt stacks, and a PMOS-heavy trip inverter (NPq 6-fin lvt, Nq 1-fin slvt) whose
trip rises about 0.7 mV a mV of vdd, then an inverter and NOR(latn, z): about 0.17 ps/mV at tt
against 0.21 for the NOR on xp with the same stacks (build/taup/r_t7 against r_v22), 4 devices
more.
The lvt devices that set the boost ratio (note 242) brought tt back to -0.21 ps/mV. tau_p's supply
sensitivity scales the loop gain only (the pump's net current in the window is zero at lock):
about 0.1 %/mV, 0.7 % for the specification's 5 mV ripple. Not fixed: a window whose charge current
and trip both go as vdd (a device-only reference) would remove it.

**Run that shows it.** blk_ss_pulser at five corners (build/taup/fin2, tau_p_sens_ps_per_mv).
