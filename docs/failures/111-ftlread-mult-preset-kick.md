# 111 ftlread: a preset multiplier was kicked 100 mV off by the divider's first short cycles

**What failed.** The first preset of cp_mult for ftlread held the loop filter (vctrl and C1's node)
at the lock voltage through an ideal switch while en was low and released it when en rose, at an
arbitrary phase of ref25 (scratch, build/ftlread/scr/m1.sp, tt, ratio 17, preset 0.19 V, en at 310
ns). vctrl fell from 0.185 V to 0.078 V within 50 ns of en (0.164 V at 311 ns, 0.113 V at 340 ns,
0.078 V at 360 ns) and was back at 0.177 V only at 419 ns; the divider's edges came 3.7, 4.5 and 7.1
ns apart, then 59 ns. A preset meant to save the pull-in produced one of about a microsecond.

**Cause.** After en the cleared divider gives three short cycles of two clocks each (failure note 100)
and the PFD, released by the same en, sees them as edges far ahead of ref25: each sets DN until the
next ref25 edge, 20 uA for up to 40 ns, about 0.1 V through R1 and 25 mV on C1. The phase of the first
full-length divider cycle against ref25 was left to chance as well.

**Fix.** The bench measures, in the same run's stage 1 (cp_vco + cp_div at the lock voltage, enabled
from rest), the time from en to the divider's first full-length cycle, and raises each multiplier's
en that long before a ref25 rising edge; the filter stays held until 5 ns after that edge, so the
short cycles cannot move it, and the first full-length PFD event is aligned. The lock port then needs
its 32 narrow PFD events (1.28 us); cp_lock's counter is not preset.

**Runs that show it.** build/ftlread/scr/m1.log and m1.dat (the kick); the bench's stage 3 at tt
(build/ftlread/tt_mult, the report of this change) for the aligned start.
