# 044 detector: pump window tau_p spreads more than the loop-gain budget

**What failed.** tau_p enters the loop gain directly (omega_c ~ Gm R1 S tau_p f_ref Kv/f0; the
flaxlock architecture, Main loop, gives S*tau_p +-9 % with no trim). The window is an RC stage (an
ideal resistor of R1's type into a MOS capacitor, tripped by a gate near vdd/2), so its resistor
follows rfac (+-20 % with the corners). With an NMOS lvt capacitor tau_p was 179-240 ps over the
five corners (-11 %/+19 % of tt; ss_pulser scratch runs, 0.5 fF load): rfac came through almost
whole, and hot corners added about 10 %.

**Cause.** Any on-chip time constant built from the kit's resistor carries rfac, and gate delays
carry process and temperature (an rvt inverter chain moves 2.47-4.03 ps a stage, ff_cold to
ss_hot, +-24 %). The loop's Gm*R1 cancels rfac only between Gm and R1.

**What was tried.** NMOS capacitors of rvt, lvt and slvt (the threshold moves the charge to vdd/2
the wrong way with temperature), and PMOS capacitors (sram, rvt, lvt, slvt). A PMOS capacitor,
inverted over 0..vdd/2, gains charge in ff (lower threshold) where rfac is low and loses it in
ss: it cancels about half of rfac. pmos_slvt was best: -7.6 %/+13.6 % about a centred tt value.

**State.** Open in this first cut: tau_p spreads about +-10 % (blk_ss_pulser, five corners), more
than the S*tau_p share. The way out is a window timed from the reference itself (a small
delay-locked line on ref, or tau_p taken as a fixed fraction of the 2.5 ns period), or moving the
remaining spread into the loop's gain table. Left to the loop design with the measured figures.

**Run that shows it.** blk_ss_pulser at tt, ss_hot, ss_cold, ff_hot, ff_cold: tau_p_ps.
