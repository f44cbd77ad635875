# 101 mult: the VCO's start-up switch leaks into the bias filter at 100 C

**What failed.** After the start-up replica of failure note 059, blk_cp_vco ran slower at the hot
corners (`signoff sim signoff/flaxlock.toml blk_cp_vco --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`,
commit bb8a7eb, runs in build/): at ss_hot 257 / 346 / 428 / 604 MHz at vctrl 0.15 / 0.20 / 0.25 /
0.50 V against 309 / 400 / 484 / 681 before the change (build/runs/vco4, commit 89321f5), at ff_hot
282 / 389 / 485 / 642 against 348 / 462 / 565 / 767; at 0.10 V both ran below the deck's 160 MHz
window, so f_low_mhz was not measured there. At tt, ss_cold and ff_cold the figures moved by 1 % or
less (tt 323 / 442 / 549 / 719 against 326 / 446 / 552 / 725). The range of the budget (300-550 MHz
covered) still holds at every corner, but the ring's current now depends on leakage.

**Cause** (first read from the netlist and the pattern of the runs, then shown by the deck below).
While en is high the replica is off and its diode node vbr floats up to within 48-60 mV of vdd, so the
off precharge switch holds about 0.3 V across it into vbf, the 400 kohm / 40 pF filter node that sets
the current source's gate. Of its two halves only the PMOS leaks: its gate (en, at vdd) is only about
50 mV above its source (vbr), where the NMOS's gate (enb, at 0) is about 0.3 V below its source (vbf).
At 100 C the PMOS half's current moves vbf by 22 mV through the 400 kohm (480 kohm at ss), and the
source's current falls with it.

Shortest deck: cp_vco at DC with en high and vctrl 0.2 V, three copies side by side on one ib diode:
(a) as committed, a 0 V source between each half of the switch and vbf; (b) without the switch;
(c) with the fix below (build/vco/s1, op_*.sp and op2_*.sp for (a) and (b), op3_*.sp for all three):

| corner | vbr (V) | PMOS half (nA) | NMOS half (pA) | vbf - vbd, (a) | (b) no switch | (c) fix | (c) switch (pA) |
|---|---|---|---|---|---|---|---|
| tt | 0.647 | 2.34 | 3.9 | 0.96 mV | 0.026 mV | 0.022 mV | 12 |
| ss_hot | 0.617 | 46.4 | 1.5 | 22.4 mV | 0.21 mV | 0.22 mV | 23 |
| ff_hot | 0.685 | 67.4 | 20 | 21.7 mV | 0.18 mV | 0.17 mV | 46 |
| ss_cold | 0.609 | 0.41 (both halves) | | 0.23 mV | 0.029 mV | 0.027 mV | 3 |
| ff_cold | 0.675 | 0.51 (both halves) | | 0.18 mV | 0.012 mV | 0.003 mV | 27 |

What is left without the switch (0.2 mV at the hot corners) is the off device Noff and the gate
current of the 340-fin source, as before the replica. The blk_cp_vco bench takes its operating point
with en high, so it shows the filter's final state; in the product vbf moves there with the filter's
time constant (16-19 us) after en rises, so a multiplier would have started near the right bias and
its loop would then have had to follow a VCO drifting 15-17 % slow over tens of microseconds.

**Fix.** The precharge switch is an NMOS alone (Nbyn, slvt, 48 fins; Nbyp removed). While en is low
it conducts with Vgs = vdd - vbf, 0.33 V (ff_hot) to 0.40 V (ss_cold), and passes vbf down from vdd
with its source on the replica's side; while en is high it sits at Vgs = -vbf and leaks 3-46 pA.
With 16 fins alone the filter was 12.7 mV off vbd at 0.29 us at ss_hot, with 32 fins 3.0 mV, with
48 fins 1.9 mV and with 64 fins 1.5 mV (build/vco/su, s_n16/s_n32/s_n48/s_n64_ss_hot.sp): 48 fins,
better than the transmission gate it replaces (3.2 mV). The guarded switch (two in series, the middle
node tied to vbd while en is high) was not built: it would have kept the leaking PMOS half and sent
its current into vbd instead. Nothing draws current that did not before: the supply current with en
low (250-290 ns) is 165.4 uA at ss_hot and 166.8 uA at tt, as with the old switch. The enable
inverter (4 fins) now drives 118 fins of gate on enb; enb falls in 14-24 ps over the five corners.

Start-up, scratch deck of failure note 059 at every corner (cp_vco alone, vdd from 0 as
1 - exp(-t/0.5 ns), ib 10 uA from t = 0, en at 300 ns, vctrl 0.2 V; build/vco/su, s_new_CORNER.sp
against s_a_CORNER.sp for the block before the fix):

| corner | vbf - vbd at 0.1 / 0.2 / 0.29 / 0.69 us (mV), fix | before the fix | ring at 0.6-0.69 us | first clk edge after en |
|---|---|---|---|---|
| tt | 43.1 / 1.15 / 0.60 / 0.69 | 46.3 / 2.19 / 0.66 / 0.77 | 442.9 MHz | 6.6 ns |
| ss_hot | 99.7 / 9.5 / 1.86 / 1.75 | 93.3 / 14.2 / 3.18 / 3.23 | 395.7 MHz | 5.1 ns |
| ss_cold | 100.5 / 5.2 / 0.95 / 0.97 | 100.2 / 10.7 / 1.87 / 1.71 | 419.1 MHz | 7.0 ns |
| ff_hot | 12.1 / 0.69 / 0.63 / 0.74 | 13.2 / 0.78 / 0.63 / 1.57 | 459.6 MHz | 9.7 ns |
| ff_cold | 8.7 / 0.42 / 0.41 / 0.53 | 11.9 / 0.46 / 0.41 / 0.56 | 478.7 MHz | 13.8 ns |

The part that does not settle is the replica's own offset: with en held low for 1.5 us, vbf - vbd is
1.16 mV at ss_hot with either switch (l_a_ss_hot.sp, l_n32_ss_hot.sp); it decays with the filter's
time constant once en is high, about 1 % of ring frequency at first, for the multiplier's loop to
follow. Note 059 had shown the start-up at tt only; at ss_hot the old switch left 3.2 mV at 0.29 us.

**Runs that show it.** `signoff sim signoff/flaxlock.toml blk_cp_vco --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2 --out build/vco/vco5`, with the low point's longer window of
failure note 102: f at vctrl 0.15 / 0.20 / 0.25 / 0.50 V (MHz)

| corner | this fix (build/vco/vco5) | before the replica (build/runs/vco4, commit 89321f5) | with the leaking switch (build/runs/vco5) |
|---|---|---|---|
| tt | 326.2 / 445.8 / 552.2 / 724.7 | 326 / 446 / 552 / 725 | 323.2 / 442.5 / 548.6 / 718.9 |
| ss_hot | 308.9 / 400.1 / 483.8 / 681.5 | 309 / 400 / 484 / 681 | 257.4 / 346.3 / 428.1 / 603.7 |
| ss_cold | 309.3 / 422.5 / 523.6 / 686.2 | 309 / 423 / 524 / 686 | 308.8 / 421.9 / 523.1 / 685.2 |
| ff_hot | 348.0 / 461.9 / 564.6 / 766.9 | 348 / 462 / 565 / 767 | 282.1 / 389.4 / 485.5 / 642.3 |
| ff_cold | 344.2 / 481.2 / 597.8 / 735.2 | 344 / 481 / 598 / 735 | 343.4 / 480.4 / 597.0 / 733.9 |

The figures are back on those before the replica within 0.1 %. f_low_mhz (0.10 V): tt 205.6, ss_hot
216.0, ss_cold 194.4, ff_hot 232.8, ff_cold 204.2. With the leaking switch the hot corners' low points
were 169.0 MHz (ss_hot) and 176.2 MHz (ff_hot), not below 160 MHz: failure note 102. The multiplier's cold lock on
transistors with this switch is not run yet.
