# flaxlock_ctrl and the model: rules that the parts still to be built must follow

The logic (`rtl/`, flaxlock_ctrl) and the edge-by-edge model (`model/`) are not built yet; they stand
on `signoff/pending`. The flaxlock architecture (Logic, Model) describes them. This page adds the
rules that the second review of the plan (C1–C5 in `docs/review.md`) showed the plan to lack, so that
the parts are built with them. Each rule names the check that must show it.

## C1. Centre vctrl before every coarse decode
At power-up the filter is discharged (vctrl = 0 V), and after trk is exhausted vctrl sits near a rail;
a decode taken there picks the band that reads on target at that vctrl, and the loop locks outside
the usable 0.15–0.50 V, where Kv is not controlled. Rule: before each coarse decode (cold start,
re-acquire, channel change) the sequencer, with the detector's pump off, centres vctrl through the
assist currents and vc_monitor: drive fll_dn until vc_lo is set, drive fll_up and count reference
cycles until vc_hi is set (T_up, from vth_lo to vth_hi), then drive fll_dn for T_up/2. With matched
up and down assist currents this lands at (vth_lo + vth_hi)/2 = 0.325 V whatever C1, C2 and the
current's spread; the decode and the band choice follow, and the FLL closes the rest. The assist
current sets the time this takes (C1 + C2 ≈ 22 pF over 0.28 V: 3 µs at 2 µA, 0.6 µs at 10 µA), which
comes out of the 12 µs cold start; the logic pulses the assist for the FLL's fine steps.
Checks: the model's cold start from vctrl at 0 V and at both rails, every band code; the logic
bench, a decode that waits for the centring.

## C2. Drift tracking must outlast 0–100 °C while locked
With a 50 MHz band step and 30 % overlap a band spans 71 MHz; locked half a step off centre, 11 MHz
is left before the 90 % threshold, and three quarter-step trk cells add 37 MHz only if all start on
the useful side, against 84 MHz of drift at 150 ppm/°C over 100 °C. Rules: trk's starting value is
defined at every acquisition (the middle of its travel, or the end away from the side where vctrl
sits); when trk is exhausted while locked, the controller steps b by one band and re-centres trk in
one slew-limited exchange (which needs the bank's own switching slew-limited like trk's, a change to
the ring to be made with it), never a bare status bit while vctrl runs into the rail.
Checks: the model's locked sweep 0 → 100 → 0 °C at each corner, both ways, phase error ≤ 10 ps,
lol = fail = 0; the ring bench's trk range against the worst drift.

## C3. Direction bits near fs/2 must not decide
6175 and 6575 MHz both alias to 175, 175 and 200 MHz at 375, 400 and 425 MHz; only the directions
at 375 and 425 MHz tell them apart, and those aliases lie 12.5 MHz from fs/2, where one count of
error moves them inside the 10 MHz band in which direction bits are ignored. Rule: the decoder scores
each candidate frequency against the alias values of both windows, using the measured assist step
and its spread, instead of thresholded direction bits; the separation claimed for the table is
recomputed with the ±5 MHz alias error.
Checks: ftlread's case list gains 6175/6575 MHz and 2987.5/3387.5 MHz; the decoder's vectors in the
logic bench.

## C5. Lock only after the phase has settled
q400 quiet for 32 cycles (80 ns) cannot tell a captured loop from a slow beat: a ring 5 MHz off
toggles q400 only every 40 cycles, at the 3 MHz FTL handover every 67, and q400 stays constant for
any phase error within about ±45 ps. Rule: lock rises only after q400 has stayed quiet for about 400
reference cycles (1 µs) with the detector on, on wake as on acquisition.
Checks: the model asserts that the phase error is within ±10 ps whenever lock rises; the logic
bench, q400 toggling every 40 and 67 cycles must not raise lock.
