# 013 ring: switched-off varactor segments drew up to 4 nA from vctrl in standby

**What failed.** The b4 and b3 varactor segments are switched off by pulling their gate bias low.
With the bias at 0 V, the ring stopped and the bits high, the ring drew 0.39 / 0.70 nA from vctrl at
0.325 V and 2.3 / 4.3 nA at 0.50 V (ss_hot / ff_hot; standby operating point, scratch deck), against
about 0.25 nA of hold-droop share (the failure note on varactor gate leakage). Clamping the low
level with a diode-connected NMOS only reached 0.05 V and cut 0.50 V's figure to 1.9 nA.

**Cause.** Edge tunnelling between gate and source/drain grows steeply with the gate below the
channel: 2.6 nA per 1000 fins at -0.5 V, 0.27 at -0.2 V, 0.03 at -0.15 V (nmos_slvt, channel at 0.5
V, 100 C, ss). While the ring runs the off gate must stay well below vctrl (its swing is +-0.25 V
and it must not reach vctrl + 0.2 V), but in standby it can sit just below vctrl.

**Fix.** The low level so is pulled to ground through Nso while en is high; in standby a one-fin lvt
follower on vctrl (Nfo, 50 nA in ring_rso) lifts it to about vctrl - 0.1 V. A first version without
Nso (follower always on, 10 Mohm load, no switch) was fast upwards and 10 us downwards: in the
tuning bench's sweep so stayed near 0.4 V after each step to 0.50 V, the off segments came back on
at low vctrl and band 27's frequency at 0.15 V read 1.4 % low (overlap 62 % against 48 % from fresh
operating points). With Nso the running level is within a few mV of ground at any vctrl. Standby
leakage with the segments off: -10 pA at 0.325 V, +15 pA at 0.50 V (ss_hot).

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_ring --corner ss_hot,ff_hot`
(ileak_*_pa at band_5g6, whose b4 is 1); the tuning bench agrees with blk_ring's overlap.
