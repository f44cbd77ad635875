# 012 ring: a PMOS varactor leaked 2 nA into vctrl at 100 C

**What failed.** The flattest varactor found was a pmos_slvt with its gate on vctrl and its channel
on the AC-coupled node (Kv within +-9 % over 0.15-0.50 V at band 31, tt, scratch). Its gate
tunnelling at 100 C is 0.64 nA per 1000 fins at 0.2 V of inversion and 1.4 nA at 0.38 V
(single-device scratch deck): with about 3200 fins, 2 nA at mid vctrl and 4.6 nA at 0.15 V. The hold
droop (flaxlock architecture, Main loop: 0.8 MHz over 100 us at 100 C, varactor gate leakage
counted) allows about 0.25 nA into the 22 pF of the loop filter at Kv = 0.7 GHz/V.

**Cause.** In this kit the PMOS gate-tunnelling parameters give 10 to 50 times the NMOS current at
the same bias (nmos_slvt: 0.012 nA per 1000 fins at 0.2 V).

**Fix.** NMOS slvt varactors, gate on the coupled node, channel on vctrl, body on vss. Standby
current into vctrl, ring stopped, band_5g6, is now -55 to +32 pA for vctrl 0.325-0.50 V over the
five corners, and +0.17 to +0.53 nA at vctrl 0.15 V (gate tunnelling of the active varactor at 0.38
V), which is over the droop share at the bottom of the range. The price is a less flat Kv over vctrl
(the failure note on Kv over vctrl).

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_ring --corner ss_hot,ff_hot`:
ileak_v015_pa, ileak_v0325_pa, ileak_v050_pa.
