# 142 ftlread: the first trim run measured the VCO through its own PFD's kicks

**What failed.** The first trim run of ftlread's stage 3 (the multiplier itself, filter held at the
preset, ref25 as the bench's source; docs/failures/141) read 375.167 MHz at 0.17099 V for ratio 15
and 425.144 MHz at 0.19217 V for ratio 17, and moved the presets down to 0.17092 and 0.19211 V. The
main run with those presets and cp_lock's count preset at 24 had no lock port up when it was stopped
after 30 CPU minutes a run, about 1.1 us of simulated time at the 2.2 s a nanosecond of these runs,
so about 0.7 us after the count's release, where 8 narrow PFD events (0.32 us) would have raised it
(build/ftl2/tt_m1_killed; the runs write their data only at the end, so none was kept).

**Cause.** With the filter held, the loop is open, and the PFD compared the divider with a ref25 it
was 9.3 ns (ratio 15) ahead of: every reference cycle a 9 ns DN pulse. The pump's current pulses
reach the VCO's bias through the shared ib diode, and the clock ran 1-2 MHz fast for about 10 ns of
every 40 (10 ns means of the trim's clock periods: 374.89-374.95 MHz between pulses, 375.87-376.07
MHz across them). The mean over 100 ns was 375.167 MHz, the clock between pulses 374.918 MHz. In
lock the PFD pulses are only the reset delay wide, so the corrected presets put both VCOs about
0.17 and 0.14 MHz low (-660 and -430 ppm, 26 and 18 ps a reference cycle), enough, by the loop's
pull-in, for PFD pulses wider than cp_lock's window after the release, each of which clears the
count (inferred from the missing lock; the PFD was not saved).

**Fix.** The trim run drives the PFD's reference input with the multiplier's own divider output
through an ideal buffer (bench only): both PFD inputs switch together, so the pump makes lock's
narrow pulses whatever the phase, and the clock is measured as it will run in lock. TRIM_MEASURE
is 60 ns (the clock between pulses varied by under 0.05 MHz over 100 ns).

**Runs that show it.** build/ftl2/tt_m1_killed/spec/ftl2_mult/tt/trim375.dat and trim425.dat (the
clock and the divider), command.log (the presets it chose); the rerun: build/ftl2/tt_m2.
