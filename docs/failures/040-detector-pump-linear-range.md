# 040 detector: pump saturated at +-60 mV

**What failed.** The first gm_pump was an undegenerated slvt NMOS pair in weak inversion (6 fins a
side, 10 uA tail) with a symmetrical mirror. Its Gm was 122 uS at N = 14 (tt), but its output
current saturated at +-9.3 uA beyond +-60 mV of vsn - vsp (DC sweep of that draft, tt, vctrl held
at 0.33 V). The held sample swings +-0.2 V, so the pump clipped the sine-like sampled
characteristic to a near square: peak over slope 9.3 uA / (122 uS x 7 V/ns) x 2 pi 5.6 GHz = 0.38 rad,
against the 0.8 rad that the lock-in range rests on (flaxlock architecture, Main loop; design review
R8).

**Cause.** A weak-inversion pair is linear over about +-2 n UT only; and at the tap's 0.3 V common
mode an NMOS pair leaves its tail about 0.1 V, so a larger overdrive was not available.

**Fix.** A PMOS slvt pair (its sources sit near 0.5 V, the tails keep 0.15 V at 0.665 V) with split
tails and a degeneration resistor of R1's type between the sources: Gm = 1/(1/gm + R/2), linear
range 2 I0/Gm. The resistor also carries Gm*R1 through the rfac corners. nsel now switches
resistor segments (R linear in N).

**Run that shows it.** blk_gm_pump, tt: lin_m200_pct 96.7, lin_p200_pct 97.0, qlin 95-97 % (charge
per pulse at +-0.2 V over ten times that at +-0.02 V).
