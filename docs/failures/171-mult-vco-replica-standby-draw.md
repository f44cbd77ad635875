# 171 mult: the VCO's start-up replica drew 16 x ib through lock and standby

**What failed.** cp_vco's start-up replica (docs/failures/059) ran whenever en was low and ib was
there, which is also the whole of LOCKED and STBY (rtl/seq.sv: multipliers off, bias on). On the real
bias the two multipliers' vdd pin drew 235 / 230 / 171 / 385 / 284 uW (tt / ss_hot / ss_cold / ff_hot
/ ff_cold; blk_cp_vco_bias's operating point with both en low, build/l1/cpvb_run1.log), outside the
loop bench's power (design review L5).

**Cause.** The replica is needed once: it charges the 40 pF bias filter after ib appears. With ib on,
Rf holds the filter at the diode's voltage whatever en does, so every later start (re-acquisition
from MULT) finds it charged. Only en switched the replica.

**Fix.** A timer on the bias pin: two 1-fin PMOS in series from vbd (about ib/8) charge Ct = 2 pF;
two inverters make `done`; rep = NOR(en, done) drives the replica's switch Nrs and the precharge
switch Nbyn in place of enb. Rt = 1 Mohm empties Ct once ib is gone, so the next power-up of the bias
arms the replica again. blk_cp_vco_bias, five corners (build/l1/cpvb_run8.log): the timer fires
391-1209 ns after the bias's en, 3.4-4.2 times the precharge time (116-289 ns), so the precharge is
the same as before (precharge_off_ns = precharge_ns); the multipliers' draw after it is 20-45 uW for
both (the bias diode and the pump's copy, 2 x ib each); the filter is 0.36-0.88 mV from its final
value 2 us after the bias's en; the ring 100 ns after en runs within 0.4-1.6 % of its steady
frequency at 0.50 V.
