# 306 logic: from the start band, one nominal band step takes a third decode at ss and ff

**What failed.** With each acquisition's first decode on the channel's start band BAND0 (10/15/19
for N = 12/13/14, failure note 282) and the FLL done at |e| <= 2 (failure note 281), the cold-start
model at ss_cold (model/acquire.py's cold starts on the acquisition parameters build/acq/ss_cold/
p.json with build/acq/multfix.py, BAND0 patched into the model's start in memory:
`python3 build/logic/exp_snom.py ss_cold OUT --s72`, build/logic/exp_ss_cold_band0.out) gave
coldstart_us = 12.68 against the cold_start row's 12 us, 32 of 384 past 12 us, all N = 14 from
vctrl at the rail: BIAS 0.5 us, MULT with the centring 4.50 us, three decodes 5.04 us, FLL 1.6 us,
DET 1.04 us. Every N = 14 start took three decodes (128 of 128). On the acquisition blocks' band
tables with exact reads (build/logic/band0_decodes.py), band_set went 19, 28, 26 at ss_hot and
ss_cold for N = 14, and 15, 5, 7 to 8 and 19, 7, 11 to 12 at ff_hot for N = 13 and 14.

**Cause.** From BAND0 the first step crosses up to 7 bands: up on a slow ring (ss), where those bands
lie 62-95 MHz apart, down on a fast one (ff, and tt by one band), 81-121 MHz apart. band_set.sv's one
nominal step of 72 MHz (the middle of the ring's 45-100 MHz band steps, sized when the first decode
could be anywhere) is then 20-40 % off, the first step lands 2 bands from the channel's band, the
secant's next estimate is 2 bands on, and a third decode (1.6-1.7 us) follows.

**Fix (weighed, not made).** A first step by channel and direction: the read below the target, up
by ss_cold's mean band step between BAND0 and the channel's band (62/74/87 MHz for N = 12/13/14);
above it, down by the middle of the steps that take every start to the channel's band in two
decodes (93/108/124 MHz). On the band tables at tt, ss_hot, ss_cold, ff_hot (ff_hot's scaled for
ff_cold) every start then takes two decodes with each read 15 MHz off either way
(build/logic/snom_range.py: two decodes for 62-69, 66-77, 86-94 MHz up and 77-109, 89-127,
102-147 MHz down), and with exact reads the second decode reads the channel's band
(build/logic/snom_landing.py). In the model (same runs, the table patched in memory; `python3
build/logic/exp_snom.py CORNER OUT`):

| corner | 72 MHz: coldstart_us, past 12 us, decodes, refused, wrong | the table: the same |
|---|---|---|
| ss_cold | 12.68, 32, 896, 0, 0 | 11.24, 0, 768, 0, 0 |
| ss_hot | 15.92, 3, 909, 9, 1 | 15.92, 7, 789, 17, 2 |
| tt | 11.92, 0, 773, 5, 1 | 11.92, 0, 773, 5, 1 |
| ff_hot | 12.88, 3, 1159, 7, 1 | 11.04, 0, 771, 3, 0 |

(build/logic/exp_CORNER_s72.out, except ss_cold's exp_ss_cold_band0.out, and exp_CORNER_rtl.out;
at tt BAND0 lies one band from the channel's band, and both take the same path.) Another table, up 66/72/90 MHz (the middle of
the two-decode ranges), gave 11.76 us at ss_cold: N = 12 then reached the channel's band by the
one-band prediction from the measured step, not by a decode, and the FLL, started from the
predicted middle, took 1.42 us at the median against 1.00 (build/logic/exp_ss_cold_t66.out).

It is not made because it is not shown safe: a decode on the channel's own band, which the table
makes the rule, meets failure note 283's refusals (the 400 MHz alias within a few hundred kHz of 0):
at ss_hot 17 decodes refused against 9, and 7 starts past 12 us against 3, all N = 12 with two
refusals at the second decode. On the logic bench's plant, whose band steps (45-100 MHz, linear in
the code) are not the ring's, the table gave 0 failures and the mirror 0 differences, but four cases
slower: assist_kv_high 9.8 us against 7.5 (a third decode), assist_ff_cold 8.1 against 7.5,
assist_kv_low 9.2 against 8.7, cold_n12_late375 12.6 against 12.2 (a patched copy,
build/logic/tablecopy; the tree as built, build/logic/w4). It is worth making once failure note 283's
refusals are fixed in the decoder; the worst at ss_hot is not the first step's (failure note 307).
