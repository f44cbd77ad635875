# 311 gm_pump: both assist switches at 3 fins leaked more and lost two operating points

**What failed.** The first build of the 3 ib/4 assist (failure note 310) grew every device of the
assist path 1.5 times, the two switches from 2 to 3 fins (Nfs, NPfs), to keep each at its former
current density. blk_gm_pump at five corners on it (build/gm/pump_after, one ngspice thread): the
standby leakage into vctrl at 0.33 V, the hold point, went from -1.7 to -2.1 pA (ss_hot, tt) to
-2.1 to -2.5 pA, -3.6 pA at ff_cold against -2.9 pA, and at 0.15 V to 151 pA at ff_hot against 129;
at ff_cold the bench's vctrl = 0.50 V sweep found no operating point ("trouble with node xp.xp",
the pulser copy of the same deck; gm_n14_vc050_us and i_vc050_ua not measured). blk_centring at tt
(build/gm/cent_4c) found no operating point for the start at the rail (vctrl held at vdd by .ic:
gmin and source stepping failed at xm.vr, xb.pg), so its rail figures were void; ss_cold ran
(build/gm/cent_ss_cold).

**Cause.** The off switches set the assist's share of the standby leakage, which grows with their
width: with 3 fins each, 1.2 times the former at every corner. The lost operating points are
the convergence luck of the whole deck that failure notes 131 and 243 met: operating-point decks cut
from the two benches (build/gm/oprail, var.py: the rail start of blk_centring and the 0.50 V point
of blk_gm_pump at five corners) found them with the former netlist at every corner, and lost them
with both switches at 3 fins at tt and ss_hot (rail) and ff_cold (0.50 V); with the parking devices
at 2 fins instead, the rail start at ff_cold was lost.

**Fix.** The down switch keeps 2 fins (under 45 mV at 14 uA: the down current at 0.185 V is 1 %
under 1.5 times the former, by hand at five corners, build/gm/dc, variant up3dn2) and the up switch
has 3 fins. The up current, the weaker of the two, then sits higher at mid-window, so the match
at 0.325 V is 1.9-3.5 % (was 2.2-3.9 %); the leakage at 0.33 V is -1.3 to -3.0 pA at the five corners
(the former netlist in the same DC deck: -1.3 to -2.9 pA; blk_gm_pump on the new netlist, build/gm/pump_final: -1.5 to -3.0 pA, as before), and both op decks find their operating
points at all five corners.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_gm_pump --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1 --out build/gm/pump_after` and `signoff sim
signoff/flaxlock.toml blk_centring --corner ff_hot,tt,ss_hot,ff_cold -j 1 --out build/gm/cent_4c`
on the netlist with both switches at 3 fins; the op decks `python3 build/gm/oprail/var.py
orig,new,sw2,park2,up3dn2 rail,b050 tt,ss_hot,ss_cold,ff_hot,ff_cold`; the DC decks of the assist and
the leakage, build/gm/dc (mk.py, one deck a variant and corner).
