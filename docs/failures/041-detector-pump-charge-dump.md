# 041 detector: pump output node dumped its charge into vctrl

**What failed.** With the transmission gate open between windows, the charge per pulse was not
linear near vsp = vsn: Gm as the loop sees it (charge over vsn - vsp over tau_p) was 175 uS at
+-20 mV and 123 uS at +-0.2 V (transient with the real ss_pulser, tt, vctrl held at 0.33 V). The
small-signal loop gain would have been 40 % above Gm*tau_p, and corner-dependent.

**Cause.** Between windows the output node o still received Ia - Ib from the mirrors. It ran to a
rail for any vsp != vsn, and at the next window its capacitance (about 2 fF) dumped
C_o (V_rail - vctrl) into vctrl: a saturating extra charge in the signal's direction.

**Fix.** Nrs ties o to the source-mirror diode ps while the gate is open. The output mirror then
closes on itself (the source copies the sink), no difference current flows and o stays at ps,
independent of the input. What is left is C_o (V_ps - vctrl), a small offset that moves with vctrl.

**Run that shows it.** blk_gm_pump, tt: gm_eff_us 150 against the DC gm_n14_us 139; qlin_p200_pct
97, qlin_m200_pct 95.
