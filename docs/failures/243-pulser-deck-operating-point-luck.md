# 243 detector: the pulser deck's operating point still converges by luck

**What failed.** With the device-only window in its final topology (note 240's fix), two sizings
lost blk_ss_pulser's operating point: f4 at ss_cold (build/taup/r_f4) and h5, the final sizing with
a 122-fin capacitor, at ff_cold (build/taup/r_h5):
"Transient solution failed", Newton's last iterate at tens of volts on the stack nodes. The same
deck converged with the capacitor at 121, 123 or 124 fins, with x5's boost tied low, with x4's en
high, or with `.options noopiter` (build/taup/r_h5/ff_cold/q0-q3.sp, op_h5c121..124).

**Cause.** The MOS capacitor enters DC only through its gate leakage, so its size cannot decide a
well-posed operating point: the plain Newton solve of the five-copy deck from zero diverges or not
by luck, as in failure note 087 (the earlier RC window). Series stacks of always-on devices add
nodes that Newton starts far from their solution (all at vdd). When it fails there, gmin stepping
from that state fails too; gmin stepping from the start (noopiter) converged.

**Fix.** Not made: the 121-fin sizing converges at the five corners, at tt with rfac 0.8 and 1.2
and in the doubled-wire run at tt (build/taup/fin2, r_final_rfac, wire2x). The decks that hold ss_pulser
(benches/loop.py, benches/model_blocks.py run 4, this block deck) are other owners' or shared; a
node set on pa1..pa3, pb2 and pt at vdd, or noopiter, in each of them would take the luck out.

**Run that shows it.** build/taup/op_h5, op_h5c121, op_h5c123, op_h5c124 (tools/optest.sh: 20 ps of
blk_ss_pulser's deck at five corners).
