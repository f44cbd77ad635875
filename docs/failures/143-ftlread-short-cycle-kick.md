# 143 ftlread: the divider's short cycles still set a 16 ns DN pulse that kicked the VCO 190 ps ahead

**What failed.** With the trimmed preset (docs/failures/142) the main cp_mult run at tt (ratio 15,
cp_lock's count held at 24 until 20 ns after the aligned edge) still had no lock port up after an
estimated 0.45 us past the count's release, and was stopped (build/ftl2/tt_m2_killed). A scratch copy
of that deck to 560 ns with the PFD, cp_lock and the divider saved (build/ftl2/scr/diag, a.sp,
an.py): the cleared divider's short cycles (rising at 352.25, 357.56 and 362.87 ns) set DN at 352.31
ns and held it 16.1 ns, until ref25's aligned edge; the divider's first full-length cycle rose at
368.19 ns (68 ps before ref25 there) and the next ones at 408.07, 448.07, 488.11 and 528.15 ns,
190, 188, 148 and 101 ps before ref25. UP (the PFD's reset delay) was 124 ps wide, DN 319, 317, 277
and 230 ps: every event past cp_lock's 50 ps window, and cp_lock's rst rose at each (408.23, 448.24,
488.27, 528.32 ns), clearing the preset count at the first event after its release (q3 and q4 fell
at 408.28 ns).

**Cause.** The 16 ns DN pulse is 20 uA out of the held filter node, harmless there (the switch holds
it), but the pump's current pulse reaches the VCO's bias through the shared ib diode, as in the
first trim run (docs/failures/142): the VCO ran about 3000 ppm fast for the next cycle (121 ps gained
in 40 ns). The trim run, whose PFD saw the divider on both inputs, had no such pulse, so it could not
predict the kick. The released loop then pulls the 190 ps in at its own pace (2.9 MHz crossover, 0.76
MHz zero), several events, every one wide.

**Fix.** The main run's PFD reference input is the divider itself, as in the trim run, until 2 ns
before the aligned edge, then ref25 (bench-only ideal switches inside ref25's low half; a behavioural-source crossfade,
b.sp, had not finished its 560 ns after 40 CPU minutes and was stopped): the short cycles make only narrow
pulses (c.sp: UP and DN 121-131 ps at 352.31, 357.64, 362.97 and 368.31 ns), the run matches the
trim run up to the aligned edge, and the first full-length cycle met ref25 at 368.250 ns against
368.25 ns. What c.sp showed next is docs/failures/144.

**Runs that show it.** build/ftl2/scr/diag/a.sp, a.dat (analysed by an.py).
