# 113 ftlread: the multiplier runs ended before the window pair: the lock port rose 0.6 us late

**What failed.** The first run of the bench's stages 1-3 at tt (build/ftlread/tt_mult, by hand
through signoff sim with a scratch configuration, `--stop-after mult`) ran each cp_mult until 32
ref25 cycles after the aligned edge plus 150 ns (LOCK_ALLOW) plus the window pair (0.96 us): to
2798 ns. The 375 MHz multiplier's lock port rose at 2289 ns, 1.967 us after its en and 1.921 us
after the aligned ref25 edge (368.3 ns), i.e. after 48 reference cycles, not 33; it stayed high to
the end, and clk ran at 374.997 MHz over its last 1.1 us (vctrl 0.1704 V against the 0.1710 V
preset). A window pair started at that lock would end near 3.22 us, after the recorded clocks.

**Cause.** The preset's phase alignment is not exact (the divider's start measured in stage 1 on
cp_vco + cp_div alone, not in the multiplier), and the filter moved 1.3 mV in the first 0.4 us after
release (vctrl 0.1710, 0.1697, 0.1703 V at 0.38, 0.8, 1.2 us) while the loop took up the remaining
phase error. Since the port rose 48 events after alignment and needs 32 narrow ones, the last PFD
event wider than the reset delay + 50 ps (each clears cp_lock's count) came about 16 events in (read
from the lock time; the PFD pulses were not saved). 150 ns of allowance assumed a lock in 33 events.

**Fix.** LOCK_ALLOW is 0.8 us, so that a lock 0.6 us late still leaves the window pair inside the
runs (each multiplier run grows from 2.8 to 3.45 us, about 25 more CPU minutes each at tt). The
bench still fails, as it should, when a lock port has not risen, or the windows do not fit, within
the run. Not rerun yet.

**Runs that show it.** build/ftlread/tt_mult/spec/ftlread_dev/tt/mult375.dat and .log (572 740 time
points).
