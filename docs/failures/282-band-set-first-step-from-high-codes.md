# 282 model: four decodes from the high band codes

**What failed.** In the cold-start model at tt on the measured parameters (model/acquire.py rows,
build/acq/tt/before: build/base/tt, build/acqb/tt, build/mult/tt, build/latchm/tt), the time
from DEC's first entry to FLL is 1.5, 3.2, 4.8 and 6.4 us for cold starts with one, two, three and four
decodes (1.6 us a decode: two 320 ns windows, the step, the scan, the band's settling). 49 of the
384 cold starts take four decodes, 48 of them from band codes 26-31, and 112 take three, most from
codes 18-28; every cold start past 12 us that is not held up in FLL (failure note 281) has four.
From band code 30 (6.98 GHz at tt) to N = 14: the first decode reads 6978 MHz, band_set's first
step by the nominal 72 MHz band step goes 19 codes down to band 11 (4977 MHz), the secant then to
17 (5450 MHz) and 19 (5655 MHz), and band 18 is taken from the measured slope
(`python3 build/acq/dbg_case.py tt 14 30 0.5`).

**Cause.** band_set.sv's first step divides the error by S_NOM_Q = 72 MHz, the middle of the ring's
45-100 MHz band steps, but the steps grow with the band: at tt the bank spans 4.25-7.13 GHz over 31
steps at the window's middle (acq_params.json, bands_acq), 93 MHz a step on average and more at the
top, so a first step from the top overshoots by several bands and the secant needs two more reads.
From the low codes the same step falls short by little and two decodes suffice.

**Fix (for the logic; not made here).** Start each acquisition's first decode from a band per
channel instead of whatever code b holds: a register BAND0 of three codes (as the nsel table), reset
to the middle of the five corners' channel bands (docs/blocks.md: 9/14/18 at tt, 17/22/26 at ss,
3/8/12-13 at ff, so 10/15/19), which the cold start sets into b in BIAS. The cold-start row is then
the same from any code. The first step could instead be taken as a ratio of frequencies
(log-spaced bands), at more logic. With BAND0 = 10/15/19 patched into the model's start in memory
(build/acq/fixexp2.py: every case's first decode at BAND0; the product unchanged), the same 384
cold starts at tt: with failure note 281's FLL change too, coldstart_us 11.92 us, none past 12 us,
median 8.42 us, 772 decodes (970 before), decode_band_us_max 6.59 us where a decode on the channel
was refused (failure note 283), handover_mhz_max 2.92 MHz, no wrong harmonic, no phase violation
(build/acq/tt/fix2.out); BAND0 alone, coldstart_us 20.04 us (an FLL that failed its twelve
evaluations and re-acquired, failure note 281), 3 past 12 us (build/acq/tt/fix_band0.out). The
margin left at tt, 0.08 us, is not enough for the slower corners: see failure note 284.

**After the change.** seq.sv's BAND0 (10/15/19, loaded at each acquisition) with failure note
281's change, band_set's first step the single 72 MHz again (the working tree at 12:16; a table of
steps by channel and direction was in the tree from 11:51 to 12:05): 768-777 decodes a corner over
the 384 cold starts (970 at tt before); coldstart_us 11.92 / 14.44 / 12.68 / 12.88 / 11.84 us at tt
/ ss_hot / ss_cold / ff_hot / ff_cold, 0 / 2 / 32 / 3 / 0 past 12 us, the rest set by failure notes
283 (ss_hot, ff_hot) and 284 (ss_cold) (build/acq/CORNER/rows.out). With the table of steps
(11:51-12:05) ss_cold came to 11.24 us (build/acq/ss_cold/pass1158).
