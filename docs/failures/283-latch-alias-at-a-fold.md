# 283 model: a latch whose alias sits at a fold reads its own noise

**What failed.** Decodes that the model's latches read far off the ring, or that the decoder had
to refuse, each where one alias lay within a few hundred kHz of 0 or of fs/2 in one window:
- at tt (build/acq/tt, failure notes 281 and 282's changes patched in memory by
  build/acq/fixexp2.py), N = 13 from vctrl 0 V: the second decode, the ring at 5199.78 MHz
  (0.22 MHz from 13 x 400 MHz), counted n400 = 6 over 320 ns where 0 or 1 were due; refused (R 6,
  margin 2), the third window refused too, read at m = 2 (n400 = 3 over 640 ns); lock at 11.64 us;
- at ss_hot (build/acq/ss_hot, the same changes in memory), N = 13 from vctrl 0.665 V: window 2 at
  4674.83 MHz, its 425 MHz alias 0.17 MHz, counted n425 = 11 where 0 was due; the read, 10650 MHz,
  was accepted (R 5, margin 2 at m = 1: 8 >= 7), the band went to 0, and six decodes later the
  lock rose at 15.92 us (`python3 build/acq/dbg_case2.py ss_hot 344`);
- on the hand-made fixture (build/acq/interim: the test fixture's keys on the base tt run), a ring
  at 5282.46 MHz, its 425 MHz alias 212.4 MHz (fs/2) in window 2, counted n425 = 54 where 67-68
  were due, and the read 11287.5 MHz was accepted (R 4, margin 7); that cold start still locked on
  N = 13, at 12.32 us.

**Cause.** Where a latch's alias (any of the three, in either window) is within a few hundred kHz
of 0 or of fs/2, its samples fall at one phase of the latch tap (or at two, half a cycle apart) for
the whole window. If that phase lies within a few sigma of a tap crossing (sa_latch's time noise,
sigma 1.14 ps at tt, build/latchm/tt: 0.006 cycles at 5.2 GHz), each sample is decided by the
noise, and alias_cnt counts every 0-to-1 flip: a burst of edges (at 0) or missing ones (at fs/2),
many counts past the decoder's +-5 MHz, and the candidate scoring can then find another frequency
that fits within its tolerance and margin (C3's separation assumes +-5 MHz). A decode at the
channel's own frequency is not rare: band_set aims at the band whose middle is nearest
N x 400 MHz and every decode is taken with vctrl at the window's middle (C1), so the last decode of
an acquisition often sits within 1 MHz of N x 400 MHz, where the 400 MHz alias is 0.

**Fix (for the logic or the plan; not made here).** A plausibility window on the read (seq.sv,
since the working tree of 12:16: a read outside 3.0-9.6 GHz is refused as any refusal is) stops
the far reads. The refusals remain; options, none tried: (a) where a window's count at a clock is
within a count or two of 0 or of fs/2 (its samples nearly constant or alternating), the decoder
leaves that clock's residual out of that window's score, or widens its tolerance there (the other
window, 13-30 MHz away, is then off the fold); (b) no decode on N x 400 MHz: window 1 a quarter
assist step off the window's middle (band_set reads the band's middle through the measured slope
either way); (c) alias_cnt counts a rising edge only after two samples of the new level where the
first window shows the alias below fs/4. What the decoder's separation figures (C3) then allow is
the logic's to show on ftlread and the logic bench.

**After failure notes 281 and 282's changes and the plausibility window** (the working tree at
12:16, build/acq/CORNER/rows.out): the 10650 MHz read at ss_hot is refused (decode_implausible 1)
and that cold start locks in time; decodes refused 5 / 10 / 0 / 7 / 1 at tt / ss_hot / ss_cold /
ff_hot / ff_cold; one accepted read 8.2-8.3 MHz off at tt and at ff_hot (rings 0.46 MHz from
13 x 400 MHz and 0.36 MHz from 13 x 425 MHz), harmless. Two refusals in one decode cost a third
window and a decode with windows twice as long: DEC to FLL 7.6-8.3 us with five decodes, which
sets the row at ss_hot (14.44 us, N = 14 from vctrl 0.50 V, 2 past 12 us) and at ff_hot (12.88 us,
3 past 12 us).
