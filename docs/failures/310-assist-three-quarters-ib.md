# 310 gm_pump: the assist at 3 ib/4 for the centring from the rail

**What failed.** At ss_cold the centring from vctrl = vdd outlasted the multipliers: blk_centring on
the 0.415-0.811 vref window and ASSIST_K 46 ended 4.50 us after MULT's start (3.66 us from 0 V),
against the multipliers' 3.02-3.18 us at ss_cold (model/mult.py), and the cold-start model's worst
start at ss_cold was 12.68 us against the cold_start row's 12 us even with failure notes 281 and
282's repairs (failure note 284).

**Cause.** From vdd the down ramp to vth_lo alone takes 2.9 us at gm_pump's ib/2 assist (4.1 uA
into C1 + C2 = 26.8 pF at ss_cold), before the counted crossing of the window and the step back.

**Fix.** gm_pump's assist reference Nas at 9 of the ib diode's 12 fins (3 ib/4, from 6), its PMOS
copies at 12 fins and the NMOS stacks at 9 (the former current density, so the former gate and
drain voltages), the up switch at 3 fins and the down switch kept at 2 (failure note 311). The
decode's step follows T_up, so no constant of the logic moved; its margin did (failure note 312).
blk_centring on the new netlist, one ngspice thread, done after MULT's start (us) and the error
against the window's middle (mV), from 0 V / from the rail (the step: step_min_mhz, step_max_mhz):

| corner | done | error | T_up (cycles) | step at the corner's Kv where decodes run (MHz) |
|---|---|---|---|---|
| tt | 1.86 / 1.82 | -6.2 / +2.2 | 160 / 160 | 17.6-23.9 / 17.6-23.8 |
| ss_hot | 1.88 / 2.02 | -2.1 / -1.9 | 176 / 192 | 12.3-19.0 / 13.6-21.0 |
| ss_cold | 2.52 / 2.88 | -1.2 / +0.1 | 272 / 272 | 16.5-25.5 / 16.5-25.5 |
| ff_hot | 1.36 / 0.96 | -1.8 / -2.9 | 80 / 80 | 15.4-22.9 / 15.4-23.0 |
| ff_cold | stopped (failure note 313) / 1.36 | - / **-10.1** | - / 112 | - / 18.5-28.7 |

Before, at ib/2 (the centring-time row of the project's pending list, the same deck): done
1.70-3.66 us from 0 V and 1.52-4.50 us from the rail, ss_cold 3.66 / 4.50 us.
At ss_cold from the rail the centring now ends 2.88 us after MULT's start (from 4.50 us), before the
multipliers' lock ports rise, so there the multipliers and not the centring set MULT's end again.
At ff_cold from the rail the centring rests -10.1 mV from the middle, past the logic bench's
+-10 mV: the monitor's 40 ns sampling moves the rest by +-20 ns x I/(C1 + C2), +-11 mV there at
9.9 uA into 17.8 pF (+-7 mV at ib/2), on top of the down current's 3.4 % excess at 0.325 V.
The figures of blk_gm_pump that the assist does not touch stay where they were at all five corners
(Gm, Gm R1, the charge at vsp = vsn; the leakage at the hold point -3.0 to -1.5 pA as before, tt -2.1 and
ss_hot -1.8 pA against -2.1 and -1.7); the assist draws
its current whether on or off, so the pump's power with its ib rose 7 % (113 to 121 uW at tt).

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_centring --corner ss_cold -j 1 --out
build/gm/cent2_ss_cold` and `... --corner tt,ff_hot,ss_hot,ff_cold -j 1 --out build/gm/cent2_4c`;
`signoff sim signoff/flaxlock.toml blk_gm_pump --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1 --out
build/gm/pump_final`.
