# 307 logic: at ss_hot the start band's first decode for N = 13 read a ring at 4653 MHz as 10650 MHz

**What failed.** The cold-start model at ss_hot with each acquisition's first decode on the start band
BAND0 (failure note 282) and the FLL done at |e| <= 2 (failure note 281), both patched into the
model's start in memory (model/acquire.py on build/acq/ss_hot/p.json with build/acq/multfix.py:
`python3 build/logic/exp_snom.py ss_hot OUT --s72`, build/logic/exp_ss_hot_s72.out) gave
coldstart_us = 15.92, 3 of 384 cold starts past 12 us. The worst, N = 13 from vctrl 0.665 V: the
first decode, on band 15 with the ring at 4653.3 MHz, was accepted as 10650 MHz; band_set stepped
to band 31 and took six decodes in all before it settled (DEC and BAND 9.6 us). Two N = 14
starts had two decodes refused (14.44 us). With a first step by channel and direction (failure note
306) the same case gave the same 15.92 us.

**Cause.** At 4653.3 MHz the three aliases are 153.3 MHz (375, rising), 146.7 MHz (400, falling) and
21.7 MHz (425, falling); at 10650 MHz 150, 150 and 25 MHz: within 3.4 MHz, about a count, at every
clock, so window 1 cannot tell them apart, and only the 425 MHz alias's slope does (falling at 4653,
rising at 10650). Window 2, 13-24 MHz up at ss_hot, takes the 425 MHz alias to its fold at 0
(4675 MHz = 11 x 425 MHz), where its sign is at best one count and a latch near the fold chatters
(failure note 283's mechanism; the latch samples were not examined here). Before the start band, the
first decode ran at whatever band b held, so such a frequency was met by some starts only; from
BAND0 every N = 13 start at ss_hot decodes first at band 15's middle, and the latch noise decides
(1 of 128 here).

**Fix (not made here).** The decoder's: a read whose window-1 aliases also fit a candidate far away
within a count, and whose parting clock lies within a count or two of a fold in either window,
should go to the third window (4 assist steps down, where 4653 and 10650 MHz part at every clock)
rather than be accepted, as failure note 154's rival-fit test does for near-equal scores; with
failure note 283's options, on ftlread and the logic bench's decoder vectors. A start band chosen
so that no corner's first decode sits near a fold would not hold across process: the band
frequencies move with it.
