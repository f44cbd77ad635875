# 081 centring: the sequence lands I x R1 below the window's middle

**What failed.** The centring deck (benches/blocks/centring.sp: real cgm_bias, gm_pump with the
ib/2 assist, loop_filter, vc_monitor; the controller ideal, switching at the instants its first
run measured) ran the sequence of the flaxlock logic notes (C1) and of rtl/seq.sv from vctrl = 0 V at
ss_cold: up until vc_hi, T_up counted only while vc_lo is clear, then down for T_up/2. vc_hi came
2.90 us after the start (within the review's 3.7 us, W9), but vctrl came to rest at 0.3000 V against
a middle of 0.3231 V: -23.1 mV, with up and down matched to 2.2 % at 0.325 V (blk_gm_pump ss_cold).

**Cause.** vc_monitor compares vctrl, and while an assist current I flows vctrl stands I x R1 away
from C1's voltage (R1 = 6 kohm at ss: 24 mV at 4.1 uA). Both thresholds are crossed with the up
current flowing, so T_up spans exactly vth_hi - vth_lo on C1, but it starts and ends I x R1 below
them; going down for T_up/2 from C1 = vth_hi - I R1 ends at the middle less I R1. The logic notes'
"lands at (vth_lo + vth_hi)/2 whatever C1, C2 and the current's spread" holds only when the
count starts on a downward crossing of vth_lo (the down current's offset then cancels the up's).
A larger assist (W9) makes the offset larger: I x R1 is about 24-37 mV over the corners with
ib/2 (ib x rfac moves with temperature only).

**Fix.** Not in gm_pump; it is the sequence's. Either the count of T_up starts when vc_lo sets on
a downward pass (up past vth_lo, down until vc_lo sets, then up counting until vc_hi), or the
assist pauses for a clock before each vc_monitor sample (vctrl = C1 then), or the step back is
shortened by R1 x (C1 + C2), which the logic cannot know to better than the corner's spread.
Left to the logic; the deck prints up_r1_mv beside centre_err_mv so that the
offset is seen as this and not as mismatch.

**Run that shows it.** The deck by hand at ss_cold (build/detect/scratch/mkcent.sh ss_cold: the
deck with the corner's header and the four cells): t_hi_us = 2.900, t_up_us = 1.840, up_avg_ua =
4.071, v_mid_v = 0.3231, v_end_v = 0.3000, centre_err_mv = -23.1.
