# 071 logic: a margin of 5 MHz over the rival is not always there with +-5 MHz alias errors

**What failed.** The decoder takes the best candidate when its margin over the best rival exceeds
the +-5 MHz alias tolerance, else it repeats with longer windows (flaxlock architecture, Frequency
plan). With the margin taken as the difference of the fit's worst-case residuals (r = R/2) and
asked to exceed the tolerance (6.25 MHz, two counts of R at 320 ns), a scratch run of the decoder's
algorithm over the 1.5-12 GHz range's C3 pair frequencies and the channels, with every sign pattern
of +-5 MHz alias errors on both windows (64 patterns, assist steps 10, 20 and 40 MHz), refused 3-16 %
of the reads of each frequency even after the repeats at 640 and 1280 ns: there the rival's residual
exceeded the winner's by only 2.3-4.7 MHz. Longer windows do not help, since the error is a
frequency, not a count. No read was wrong.

**Cause.** The plan's separation is 13 MHz in some residue; an alias read 5 MHz towards the rival
leaves the rival 8 MHz away against the winner's 5, a residual margin of 3 MHz. Worst at a 10 MHz
step, where window 2 adds little.

**Fix.** The margin is taken on the score R itself (twice the residual: the spread of the
estimates), accepted at 5.5 MHz or more, and the winner must also fit within the tolerance
(R x 4/m <= 21, 17, 15 quarter-units of 0.78 MHz at m = 1, 2, 4: 2 x (5 MHz + one count)). A
candidate whose residual exceeds 5 MHz plus a count cannot be the true one, so a wrong read needs a
rival that fits as well as the truth. With the RTL on the logic bench's plant (assist step about
19-20 MHz): 504 of the 512 patterns read right, 8 refused (fail DECODE), none wrong (case
pairs_all_error_patterns); the four fixed patterns of each pair case read right.

**Still open (a listed miss).** 2650 MHz and 9037.5 MHz alias 12.5 MHz apart at all three clocks
(25/37.5, 150/162.5, 100/112.5 MHz) with the same slopes, so window 2 cannot part them: the nearest
rival is 12.5 MHz away, not the 13 MHz that the architecture's Frequency plan states. With all six
aliases read 5 MHz high, 9037.5 MHz fits within 2.5 MHz of the truth's residual (scores 14 and 20 in
units of 0.78 MHz at 1280 ns: a margin of 4.7 MHz against the 5.5 MHz asked), and whether a read
passes depends on where the samples fall: the fixed-pattern case pair_2650_4150 was refused in one
build and read right in the next, when only the windows' timing had moved. The case
pair_2650_phases takes that read at 8 sample phases: 7 right, 1 refused, none wrong. With random
phases the decoder's algorithm refuses about a third of such reads even with 2560 ns windows
(scratch run), so longer windows are not the fix. Ways out, none taken here: a decoder range cut to
the ring's (3.46-8.92 GHz over the corners, which drops 9037.5 MHz; the architecture asks for
1.5-12 GHz), or smaller alias errors in the front end (ftlread will measure them).

**Run that shows it.** `python3 benches/rtl.py` (bench rtl): case pairs_all_error_patterns, figures
pairs_all_right, pairs_all_refused, pairs_all_wrong. The scratch run used the functions now in
model/ftl.py (sns_decode on counts with added errors).
