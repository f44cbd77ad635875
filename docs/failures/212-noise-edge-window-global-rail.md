# 212 model noise: an edge's noise window read from the run's extremes ran back 1.2 ns

**What failed.** The buffer and reference-path noise integrates each stage's injected noise current
from the point where its output has left its rail by EDGE_START of its swing up to its mid-swing
crossing. With EDGE_START = 5 % the reference path's timing noise at tt came out 1109 fs per edge
against 141 fs at 10 %; the stage r1 (the pulser's NAND) had a window of 1220 ps against 6.9 ps.

**Cause.** The rail and the swing were taken from the whole transient's minimum and maximum. r1
rests a little below its highest value of the run, so the level 5 % below that maximum was last
crossed more than a nanosecond before the edge: the window took in a whole reference half-cycle of
the node resting at its rail, where a charge kick does not move the edge at all.

**Fix.** The rail is the level the stage left, and the swing the level it reaches, both read within
LOOKBACK (50 ps) of its crossing. At tt the reference path reads 139 / 149 / 158 fs for EDGE_START
10 / 5 / 2 % and the buffer 192 / 209 / 225 fs: a spread of about +-8 % about the 5 % that the bench
uses (this window is the method's approximation of an edge's ISF).

**Run that shows it.** `build/mnoise/chk/check.py e05` beside the working tree of 2026-12-21 (scratch
driver of `ref_noise` and `buffer_noise` with EDGE_START set; not committed).
