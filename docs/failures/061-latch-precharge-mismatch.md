# 061 sa_latch: precharge mismatch steered the decision (offset 3 sigma 47 mV)

**What failed.** With the precharge devices and the tail on the same buffered clock, the offset's
sensitivity to each device's threshold (10 mV shift on one device, bisection on the input, tt) was
1.0 for the input pair, as expected, but 0.6 for each output precharge PMOS and 0.4-0.64 for the
PMOS cross pair. With 20 mV/sqrt(nfin) per device that is a 15.7 mV offset sigma (3 sigma 47 mV,
budget 30 mV).

**Cause.** A PMOS precharge device only turns off once the clock is within |Vtp| of vdd, while the
tail starts conducting as soon as the clock passes Vtn: for a few picoseconds both conduct, and a
precharge device with the lower threshold keeps its output up longer. The cross-pair PMOS start
from that unequal start.

**Fix.** The precharge devices take clk itself; the tail takes clk two inverters later (cki), so the
precharge is off before the tail starts. The output precharge sensitivity fell to 0.01, the PMOS
cross pair's to 0.05; the NMOS cross pair (0.26) and the input pair remain.

**Run that shows it.** Scratch sensitivity deck (tt); blk_sa_latch tt: offset_sigma_mv = 7.19,
offset_3sigma_mv = 21.6 over 16 seeds.
