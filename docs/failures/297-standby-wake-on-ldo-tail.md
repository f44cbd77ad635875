# 297 standby on transistors: on the ldo with Cx the wake slips four cycles on vreg's tail

**What failed.** The standby bench's short check at tt on the blocks of 12:15 (blocks/ldo.sp with
its minimum load Nbl and Cx = 10 pF, blocks/gm_pump.sp of 12:04; `python3 benches/standby.py
--corner tt --standby-cycles 40 --wake-cycles 120`: the loop bench's lock to 230 ns, 100 ns of
standby, 300 ns after wake) woke with a first phase error of -4.5 ps and then slipped four cycles:
the error walked about +40 ps a reference cycle (-4.5, 13.8, 57.0, -81.3, -40.4, ... ps), came
within 10 ps for good 120.0 ns after wake, and q400 changed 10 times, the last 97.5 ns after wake
(the logic's lol is masked for 2 us after wake; the lock flag counts quiet_wake cycles from that
last change). Over the standby vreg stood 13.6 mV above its locked 0.5302 V (regulated, flat from
about 50 ns); after wake it fell to 0.5204 V (-9.9 mV) at 7.4 ns and crept back: -4.2 mV at 50 ns,
-0.6 mV at 150 ns. The ring ran +86 MHz over the first reference cycle, then -92 MHz over the third
and fourth, -63 MHz at 30 ns, -35 MHz at 75 ns, under 1 MHz from 150 ns: far beyond the 5 MHz wake
handover of the architecture's Main loop (design review R8), for about 100 ns.

**Cause.** The ldo's doublet (Cx in series with Rx, 3.2 MHz at tt): after the ring's 4.6 mA returns,
vreg first recovers to the pass gate's swing over Rx's gain (about 10) and then creeps to it over
the pair's own gain as Cx charges (the ldo's failure note on Cx's tail, which gives 128 ns to 1 mV
for the same step on the block alone). With Kvdd about 10 GHz/V at 5.6 GHz, 9 mV is 90 MHz: the
detector's lock-in (14.5-15.5 MHz edge by edge in the model, failure note 292) cannot hold the phase
while the ring runs that far off, so it slips until vreg is within a few mV.

**Fix.** Not made in this bench (the cause is in blocks/ldo.sp). The relock, 120 ns with boost on
throughout, is inside the 1 us of the standby_relock row (which the model judges, after 100 us and 5
C). Ways, in the ldo or in the logic: a shorter tail (smaller Cx, or the doublet above the wake's
time scale), a load on vreg in standby near the ring's so that the wake is no load step, or seq
raising pulser_en and pump_en after ring_en once vreg has come back (the relock then starts from the
ring's phase at that time). To be rerun on the final ldo with the bench's own lengths (`make
standby`, 1 us of standby).

**Run that shows it.** build/stbyt/tt_short (tt, working tree of 2026-12-21 at 12:15; the ldo and
gm_pump netlists it read are copied there as ldo_used.sp.txt and gm_pump_used.sp.txt): slips 4,
relock_ns 120.0, q400_toggles_wake 10, vreg_rise_mv 13.6, bench_cpu_s 1618. The per-cycle
frequencies and vreg after wake are from the run's standby.dat by hand; docs/failures/296 is the
same bench on the ldo before Nbl and Cx.
