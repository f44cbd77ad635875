# 292: vctrl's standby drift moves the ring 0.3–3.9 MHz against the 0.8 MHz of the wake budget

**What failed.** The standby model (model/standby.py, rows) holds vctrl for 100 µs with the ring
off and the pump high-Z; the current out of vctrl is the acquisition block runs' standby leakage at
100 °C (p["leak"], each channel's own curve). On the ldo as it stood before 11:43 (by hand,
build/stby/CORNER.out and droop.py: the model bench's block runs with benches/model_acq_blocks.py's
keys) vreg floated to 0.66–0.73 V in standby at every corner, the hold points drew −0.33 to
−0.96 nA, and the ring woke 0.9–6.1 MHz fast from the hold alone; the wake error with ±5 °C reached
5.20 MHz at ff_hot and 6.48 MHz at ff_cold, past the 5 MHz handover. Failure note 272 found the
cause in the same runs, and the ldo changed at 11:43. On the ldo of 11:43 (build/stby/
CORNER_final.out, droop_all.py; the acquisition runs of build/acqb) the drift a channel is:

| corner | vreg in standby (V) | N = 12 | N = 13 | N = 14 | wake error, ±5 °C included (MHz) |
|---|---|---|---|---|---|
| tt | 0.539 | −161 pA, 0.72 mV, 0.61 MHz | −118 pA, 0.53 mV, 0.51 MHz | −223 pA, 1.00 mV, 1.06 MHz | 3.92 |
| ss_hot | 0.663 | −270 pA, 1.00 mV, 0.74 MHz | −310 pA, 1.15 mV, 0.98 MHz | −425 pA, 1.58 mV, 1.44 MHz | 3.24 |
| ss_cold | 0.531 | −157 pA, 0.58 mV, 0.48 MHz | −119 pA, 0.44 mV, 0.40 MHz | −85 pA, 0.32 mV, 0.30 MHz | 2.57 |
| ff_hot | 0.730 | −835 pA, 4.59 mV, 3.76 MHz | −832 pA, 4.58 mV, 3.87 MHz | −600 pA, 3.32 mV, 3.18 MHz | 4.96 |
| ff_cold | 0.524 | −306 pA, 1.70 mV, 1.70 MHz | −199 pA, 1.11 mV, 1.13 MHz | −303 pA, 1.68 mV, 1.97 MHz | 3.42 |

(the current at 100 °C at the channel's hold point, negative: it charges vctrl; vctrl's rise; the
ring's frequency change). The architecture gives this drift 0.8 MHz of the 5 MHz wake error, with
everything on vctrl leaking ≤ 0.15 nA at the hold point (W11): every corner but ss_cold is over,
ff_hot five times. The relock still meets its row at every corner (0.14–0.18 µs), because the
detector alone pulls in from 14.25–15.75 MHz at the weakest R and C.

**Cause.** At the hot corners vreg still floats in standby (0.663 V at ss_hot, 0.730 V at ff_hot):
the ldo's pass device leaks more than the stopped ring draws, and the ring's varactor bias, taken
from vreg, raises its gate current into vctrl (failure note 272). At tt and ff_cold vreg holds
(0.539, 0.524 V) and what is left, 0.1–0.3 nA at 100 °C, is still over W11's 0.15 nA. The same
float moves the wake: the ring restarts on a vreg up to 0.2 V high, which its 4–6 mA take out of
the ldo's 1 nF in about 35 ns, with Kvdd 7.8–10 GHz/V the ring running up to 1.6 GHz fast
meanwhile; by hand at tt on the earlier ldo (build/stby/vreg_wake.py: that discharge, straight,
through Kvdd on top of the rows' wakes) the relock took 0.202 / 0.175 / 0.147 µs at N = 12 / 13 /
14 against 0.117 / 0.130 / 0.120 µs without it, no lol. standby.rows does not carry that
transient: p has neither the ldo's output capacitance nor the ring's current.

**Fix.** Not in the model (the blocks are not its files): vreg held at its regulated level in
standby at 100 °C as well (a bleed on the ldo's output while the ring's en is low, or the
varactor's bias from vref), and the rest of the hold leakage at 100 °C brought to W11's 0.15 nA.
The model reads whatever p["leak"] holds.

**Run that shows it.** `python3 build/stby/droop_all.py tt ss_cold ss_hot ff_hot ff_cold` (the
table), `python3 build/stby/run_corner.py CORNER acqb` (the rows), `python3 build/stby/droop.py`
and build/stby/CORNER.out (the earlier ldo), `ngspice -b build/stby/leak/vreg053.sp` (the
acquisition runs' leakage deck at tt with vreg held at 0.5305 V: 1.9 pA at 0.3625 V against 151 pA
on the earlier ldo); working tree of 2026-12-21.
