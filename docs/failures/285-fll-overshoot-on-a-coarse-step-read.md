# 285 model: at ss_hot the FLL overshoots by nearly twice and fails its twelve evaluations

**What failed.** The cold-start model at ss_hot on the tree with the read window (failure note 315),
band_set's first step by channel and direction (306, 317) and gm_pump's 3 ib/4 assist (310), by hand
(build/lead/acqcheck/run.py: model/acquire.py rows on build/acq/ss_hot/p.json with the assist and
vc_monitor keys of build/acqb/ss_hot/acq_params.json, measured on the 3 ib/4 assist): coldstart_us
19.68 us, 2 of 384 cold starts past 12 us (14.44 us on the ib/2 assist, note 317). The worst, N = 12
from band code 12 and vctrl 0.665 V (case 300, build/lead/acqcheck/dbg_fll.py): decodes on bands 10
and 18, the secant settles on band 17 (4800.9 MHz at the window's middle), and the FLL's corrections
alternate in sign and shrink by only 0.8-1.0 a step: e = -15, +12, -12, +10, -8, +6, -4 at M = 4, then
+5, -5, +4 at M = 8 and -6, +5 at M = 16, so the twelfth evaluation fails (fll_err) and the
acquisition starts again; the second acquisition's FLL is done in three evaluations.

**Cause.** fll.sv scales each correction by the assist step that the last decode measured (DSTEP,
window 2 - window 1, read to about a count, 3.125 MHz, in each window at m = 1) over its length. A
step of about 20 MHz read one or two counts short makes every pulse 1.3-1.9 times too long, and a
loop whose correction is the whole measured error then rings at -0.3 to -0.9 a step; near -1 it
cannot finish in twelve evaluations. The larger assist changed where each decode's windows fall,
so which cold start meets a short step read moved from corner to corner.

**Fix (not made; the cold_start row's three attempts are notes 281/282, 315/306/317 and 284/310).**
In fll.sv (and ftl.fll_eval with it): halve the correction whenever e changes sign from the last
evaluation (a damped secant), or take the FLL's own first measured move (the frequency change per
pulse cycle after its first pulse) in place of the decode's step, which is read at m = 1 only; then
the logic bench and the cold-start model at five corners.
