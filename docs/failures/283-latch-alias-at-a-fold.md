# 283 model: a latch whose alias sits at a fold reads its own noise

**What failed.** With the start band per channel and the FLL change of failure notes 281 and 282
patched into the model in memory (build/acq/fixexp2.py at tt on the measured parameters of
build/acq/tt), 4 of 772 decodes were refused and 1 accepted 8.3 MHz off the ring (past the
decoder's 5 MHz and a count), all at N = 13 on band 14, whose middle at tt is 5.2 GHz. N = 13 from
band code 15 and vctrl 0 V: the second decode, the ring at 5199.78 MHz (0.22 MHz from 13 x 400 MHz),
counted n400 = 6 over 320 ns where the alias (0.22 MHz) gives 0 or 1; refused (R 6, margin 2), the
third window refused too, and the read came at m = 2 (n400 = 3 over 640 ns): lock at 11.64 us. On the hand-made fixture (build/acq/interim, the test fixture's keys on the base tt run)
the same happened at folds: a ring at 5282.46 MHz, its 425 MHz alias 212.4 MHz (fs/2) in window 2,
counted n425 = 54 where 67-68 were due, and the read 11287.5 MHz was accepted (R 4, margin 7); that
cold start still locked on N = 13, later (12.32 us). At ss_hot (build/acq/ss_hot, the same changes
in memory) N = 13 from vctrl 0.665 V: window 2 at 4674.83 MHz, its 425 MHz alias 0.17 MHz, counted
n425 = 11 where 0 was due; the read, 10650 MHz, was accepted (R 5, margin 2 at m = 1: 8 >= 7), the
band went to 0, and six decodes later the lock rose at 15.92 us, the worst of that run
(`python3 build/acq/dbg_case2.py ss_hot 344`). Without the changes, over the four corners run so
far: 0, 0, 4 and 6 decodes refused at tt, ss_cold, ss_hot and ff_hot, and one read 8.2 MHz off at
ff_hot, the ring 0.35 MHz from 14 x 400 MHz (build/acq/CORNER/rows.out).

**Cause.** Where a latch's alias is within a few hundred kHz of 0 or of fs/2 (any of the three, in
either window), its samples fall at
one phase of the latch tap (or at two, half a cycle apart) for the whole window. If that phase lies
within a few sigma of a tap crossing (sa_latch's time noise sigma 1.14 ps at tt, build/latchm/tt:
0.006 cycles at 5.2 GHz), each sample is decided by the noise, and alias_cnt counts every 0-to-1
flip: a burst of edges (at 0) or missing ones (at fs/2), many counts past the decoder's +-5 MHz,
and the candidate scoring can then find another frequency that fits within its tolerance and
margin (C3's separation assumes +-5 MHz). A decode at the channel's own frequency is not rare: band_set aims at the band whose middle is
nearest N x 400 MHz and every decode is taken with vctrl at the window's middle (C1), so the last
decode of an acquisition often sits within 1 MHz of N x 400 MHz, where the 400 MHz alias is 0. In
the run without the changes (build/acq/tt) no decode was refused; there the cases reach the last
band through other paths.

**Fix (for the logic or the plan; not made here).** Options, none tried: (a) where a window's
count at a clock is within a count or two of 0 or of fs/2 (its samples nearly constant or
alternating), the decoder leaves that clock's residual out of that window's score, or widens its
tolerance there, rather than trusting it (the other window, 13-30 MHz away, is then off the fold);
(b) no decode on N x 400 MHz: window 1 a quarter assist step off the window's middle (band_set
reads the band's middle through the measured slope either way); (c) alias_cnt counts a rising edge
only after two samples of the new level where the first window shows the alias below fs/4. What the
decoder's separation figures (C3) then allow is the logic's to show on ftlread and the logic bench;
the latch's time noise against a fold is sa_latch's (model_latch's sigma_t_s).

**After failure notes 281 and 282's changes** (working tree at 11:51; build/acq/CORNER/rows.out):
decodes refused 5 / 5 / 0 / 3 / 0 and read past 5 MHz and a count 1 / 1 / 0 / 0 / 1 at tt / ss_hot /
ss_cold / ff_hot / ff_cold. The reads at tt and ff_cold are 8.3 MHz off (rings 0.46 MHz from
13 x 400 MHz and 0.45 MHz from 13 x 375 MHz) and harmless; the one at ss_hot is the case above
(read 10650 MHz, lock at 15.92 us), the only cold start of the five corners past 12 us, so it sets
the cold_start row there. Not fixed.
