# 145 ftlread: with the trimmed, aligned preset the lock port still did not rise 8 events after the count's release (open)

**What failed.** The whole ftlread run at tt with all of 141-144 in (build/ftl2/tt_w1, started
01:36 UTC): the trim put the presets at 0.17052 V (ratio 15) and 0.19134 V (ratio 17) from the
free-running clock 15-75 ns after its filter's release (376.127 and 426.923 MHz at 0.17101 and
0.19218 V, against 374.896 and 424.941 MHz held), the PFD saw its divider until 2 ns before the
aligned edge, the filter was let go 1 ns after it and cp_lock's count (held at 24) 20 ns after it.
With 8 narrow PFD events the lock ports would have risen near 0.71 us; neither had risen by an
estimated 1.08 us of simulated time (38.7 CPU minutes a run at the 13 ms a point and 228 points a
nanosecond of these runs), so at least one event after the release was wider than cp_lock's window
and cleared the count. The run was stopped at 02:33 UTC, before either lock port had risen, to free
the cores for CI; the clears' number and the last one's time (cp_lock's rst, saved only at the end
of a run) were not read.

**Cause, as far as measured.** Not isolated. The run of commit 1f00d7a at tt
(build/ftlread/tt_mult2, the filter held at 0.17099 V until 5 ns after the aligned edge, no count
preset) locked with vctrl's time mean at 170.42, 170.41, 170.36, 170.33 and 170.32 mV over 1.0-1.5,
1.5-2.0, 2.0-2.5, 2.5-3.0 and 3.0-3.4 us (ratio 15; 191.50 to 191.33 mV for ratio 17): the free VCO's
voltage for 375 MHz is about 0.17 mV below the trim's 0.17052 V and still falling by 0.1 mV over 2
us, so the VCO at a fixed vctrl speeds up for microseconds after en, and a preset read 90-150 ns
after en is about 1000 ppm (40 ps a reference cycle) fast for the first events. In the scratch run
of 144 (c.sp) the free clock also rose 1 MHz over the first 30 ns after the release.

**Fix.** Not found within this change. Ways to try: release cp_lock's count later (after the last
clear that build/ftl2/tt_w1 shows, so that only the settled loop counts), read the trim's free
frequency later after en or over the same time after en as the main run's first events, or preset
the VCO's bias filter node (vbf) to its settled value.

**Runs that show it.** build/ftl2/tt_w1 (stopped, its command.log up to the multiplier runs' start), build/ftlread/tt_mult2
(mult375.dat, mult425.dat: vctrl and the clock).
