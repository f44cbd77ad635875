# 070 logic: the centring counted T_up from below vth_lo

**What failed.** The first seq counted T_up over the whole up ramp of the centring (rule C1 of the
logic page): from the moment vc_lo was seen to the moment vc_hi was. A cold start with vctrl at 0 V
(or at the low rail, 0.15 V) has vc_lo set from the start, so the up ramp began well below vth_lo;
T_up/2 of down assist then left vctrl far below the window's middle at the first decode: 0.247 V
from 0 V and 0.309 V from 0.15 V, against 0.325 V (logic bench, cases centre_from_0v,
centre_from_low_rail and cold_n12_late375, which start there). From above (0.50 and 0.70 V) the
overshoot below vth_lo on the way down made the same error, smaller.

**Cause.** T_up must be the time from vth_lo to vth_hi only; the ramp below vth_lo is not part of
it. The rule's wording ("drive fll_up and count reference cycles until vc_hi is set (T_up, from
vth_lo to vth_hi)") says so; the first code did not.

**Fix.** C_UP counts a cycle only while vc_lo is clear (`seq.sv`). Both ends now carry the same
monitor latency (one ref25 period plus two synchroniser flops), which cancels. After the fix, vctrl
at the first decode minus 0.325 V: +10.7 mV from 0 V and +12.2 mV from 0.7 V with the down assist
5 % weaker than the up; +3.3 mV from 0.15 V and +4.2 mV from 0.50 V with matched currents (logic
bench, cases centre_from_*; the figures centre_err_mv_v0, _v700, _v150, _v500), on the plant as it
was then, without R1; failure note 074 has the next step and the final figures.

**Run that shows it.** `python3 benches/rtl.py` (bench rtl) before and after the change to seq.sv;
the case lines centre_from_0v and centre_from_low_rail.
