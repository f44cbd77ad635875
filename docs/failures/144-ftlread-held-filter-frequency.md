# 144 ftlread: the multiplier's VCO runs 4000 ppm faster once its filter is let go

**What failed.** With the PFD fed its own divider until 2 ns before the aligned edge (docs/failures
143), a scratch copy of the main cp_mult run at tt, ratio 15 (build/ftl2/scr/diag, c.sp, to 560
ns; analysed by an.py) met ref25 exactly at the aligned edge (divider 368.250 ns, ref25 368.25 ns),
but the next full-length cycles came 156, 174, 170 and 122 ps early (408.10, 448.08, 488.09, 528.13
ns), DN 286-304 ps wide against UP's 124 ps, cp_lock's rst at every event and its preset count
cleared at the first (408.3 ns). In 10 ns means of the clock's periods the VCO ran 374.90 MHz while
the filter was held at 0.171037 V (360-370 ns), and 375.85, 376.48, 376.59 and 376.83 MHz over the 40
ns after the switch opened at 373.26 ns, while vctrl's 10 ns mean stayed at 171.03-171.04 mV. The
trim run had measured the held VCO (374.893 MHz at 0.17099 V, build/ftl2/tt_m2_killed, trim375), and
its preset was right for a held filter, 4000-5000 ppm slow for a free one. The earlier scratch run
without that change (a.sp) shows the same jump after the release (375.04 MHz over 370-375 ns, 376.59
over 375-390 ns at the same mean vctrl).

**Cause.** Read from the circuit, not isolated by a run: held, vctrl is an ideal source behind 1
ohm; free, it is C2 (1.2 pF) and, through 7 kOhm, C1, while the VCO's source follower (256 fins,
gate at vctrl) couples vring's ripple at three times the clock onto it, so the follower's mean
Vsg, hence vring and the frequency, differ from the held case at the same mean vctrl. The
earlier run (build/ftlread/tt_mult) locked with vctrl's mean 0.6 mV below its held preset, which
fits.

**Fix.** The trim run lets the filter go once the divider's first full-length cycle has begun (at 1.5
times stage 1's divider start after en), with its PFD still fed its own divider, so the pump makes
only balanced narrow pulses and vctrl's mean stays put; it measures the clock over 60 ns from 15 ns
after the release, as the VCO runs in lock, and corrects the preset from that. The main run holds the
filter only 1 ns past the aligned edge (HOLD_AFTER, was 5 ns), so the held, slow part of the first
full cycle costs about 4 ps of phase. The whole run with this (build/ftl2/tt_w1) still had no early
lock: docs/failures/145.

**Runs that show it.** build/ftl2/scr/diag/c.sp, c.dat, a.dat; build/ftl2/tt_m2_killed (trim375.dat).
