# 031 cgm_bias: the reference amplifier oscillated, and the bypass switch peak-detected it

**What failed.** In the first start-up transient (scratch deck, tt) vraw swung 0.01-0.68 V at a few
MHz and never settled; vref climbed to 0.64 V, above the 0.53 V it should hold.

**Cause.** The threshold taps (vth_hi, vth_lo) were taken from the amplifier's own feedback divider,
and each carried a 1 pF filter capacitor. With 112 kohm between taps they put a pole near 1.4 MHz
inside the loop; loop gain 38 dB, phase -220 deg at the 17 MHz crossover. The start-up bypass PMOS
(Nbp), a switch between vraw and vref, conducted on the peaks and charged Cf to the top of the swing.

**Fix.** Two dividers from vraw: Rd1/Rd2 for feedback, with no capacitor but the wire load, and
Rt1-Rt3 for the thresholds, with their 0.5 pF each; C1 (6 pF at vraw) is the loop's dominant
pole. The loop then crosses at 60-245 MHz with 69-89 deg of phase margin at the five corners (loop
broken at the slvt input's gate, scratch deck).

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_cgm_bias --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`: vref_pp_uv (last 0.5 us of the start-up transient) 0.1-0.8 uV,
vref 0.5257-0.5342 V.
