# 059 mult: the VCO's 10 kHz bias filter left the ring without current after a cold start

**What failed.** The first blk_cp_mult runs that reached 4 us (tt, both ratios, the deck of failure
notes 057 and 058: vdd rising from 0, ib on from the start, en at 5 ns) never oscillated: no clk
edge after 3.6 us, no div edge, 22 uW from vdd (build/mult/cpm_tt_old; each run took 15 minutes
with the ring stopped). The earlier deck had hidden this: its operating point at full vdd with ib
on charged the filter as if the bias had been running for ever.

**Cause.** cp_vco's current source takes its gate from vbf, the 400 kOhm / 40 pF filter (10 kHz,
failure note 050) on the PMOS diode Nbd. Cf goes to vdd, so while the bias is off (supply ramp,
standby before a cold start, or ib not yet up) vbf sits near vdd and the 0.8 mA source is off. When
ib appears, vbf reaches the diode's voltage only through 400 kOhm: time constant 16 us, tens of
microseconds to settle, against a cold-start plan that enables the multipliers 0.3 us after the
bias and gives them 4 us to lock. The "filter stays charged while en is low" of 050 holds only if
the bias had been on long before. Scratch deck build/mult/vs/s_orig_4.sp (cp_vco alone, tt, vdd
from 0, ib from the start, en at 300 ns, vctrl 0.2 V): vbf = 0.693 V against vbd = 0.330 V at
290 ns, vring 0.5 mV and no clock at 590 ns.

**Fix.** While en is low a replica of the diode branch at 16 times the current and fins (Nbr, 64
fins; mirror Nrm1/Nrm2, 128 + 128 fins; switch Nrs above the mirror) drives vbf through an slvt
transmission gate (16 + 16 fins), and lets go when en rises; the 400 kOhm / 40 pF filter then holds
and filters as before. The enable inverter went from 1 to 4 fins for the added gates. Same scratch
deck: vbf = 0.3253 V against vbd = 0.3247 V at 290 ns (0.327 V at 200 ns), and the ring runs at
443 MHz at 590 ns (s_D.sp). A replica at 4 times was too slow (vbf 0.500 V at 290 ns, s_rep4.sp);
at 8 times vbf was 35 mV off at 200 ns and 5 mV at 290 ns (s_C.sp), too close to the 0.3 us once
the filter is 20 % larger and ib lower; one whose switch sat below the mirror, a three-device stack,
copied about two thirds of the current (s_A.sp). The cost: 16 x ib from vdd while en is low, about
0.11 mW at 10 uA and 0.18 mW with ib at 15.5 uA (cgm_bias's highest corner) and 0.735 V, that is in
standby and in lock once the tracking loop is off. The bench now raises en 0.3 us after the supply
and ib, as the cold-start plan does.

**Runs that show it.** Scratch cp_mult at tt, ratio 17, 0.9 us, the committed blocks but for the
divider (build/mult/cm/short_tt.sp): vbf = 0.3253 V against vbd = 0.3247 V at 0.29 us, the ring
running after en (what else it showed is failure note 100). blk_cp_mult at tt, both ratios
(build/mult/cpm_tt): see the report of this change.
