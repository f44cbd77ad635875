# 083 detector: lat400 came 8 ps later in the loop than in its block deck

**What failed.** With lat400's resistor cut from 39k to 18k (design review W8: lat400 about 25 ps
after the sampling instant), blk_ss_pulser gave 24.9 ps at tt (22.1-28.7 ps over the five corners),
but the loop bench at tt measured lat400 33.3 ps after the sampling instant (lat400_ps), and put
q400 55.3 ps after the locked crossing: 39.2 ps from the nearest latch-tap edge in lock, 29.1 ps
after a +10 ps reference step (`python3 benches/loop.py --corner tt`, run folder
build/detect/loop1-tt).

**Cause.** The loads differed: the block deck put 1 fF on lat400 (one sa_latch clk pin), the loop
bench 3 fF (the pin, 0.77 fF by blk_sa_latch, and its wire). The output inverter had 3 lvt fins and
its driver one rvt fin: 4.5 ps a fF (scratch: 24.9 ps at 1 fF, 33.9 ps at 3 fF, tt).

**Fix.** The output inverter has 6 fins and its driver 2: 2.4 ps a fF, and 24.5 ps at 3 fF with the
same 18k (21.8-27.9 ps over the corners, scratch); the block deck now loads lat400 with the loop's
3 fF, so that both benches measure the same edge. The pump window starts from the same driver and
comes 2-3 ps earlier (18-22 ps after the sampling instant); tau_p is unchanged.

**Run that shows it.** Scratch pulser decks (build/detect/scratch/mklat2.py, three resistor
values a run, loads 1 and 3 fF); blk_ss_pulser at five corners after the change.
