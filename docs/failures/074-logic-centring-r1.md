# 074 logic: from below vth_lo the centring landed I x R1 low

**What failed.** The centring deck of the transistor blocks (failure note 081: gm_pump's assist,
loop_filter, vc_monitor, cgm_bias; the sequence of seq.sv with the fix of failure note 070) came to
rest 23.1 mV below the window's middle at ss_cold from vctrl = 0 V. The logic bench's plant had no
R1 and did not show it. With R1 = 5 kohm added to the plant (vc_monitor and the ring see C1's
voltage plus I x R1 while an assist flows), the logic bench reproduced it: -28.4 mV from 0 V with
7.5 uA (I x R1 = 37.5 mV, case centre_from_0v_8ua) and -13.1 mV from 0.15 V with 3 uA
(centre_from_low_rail), against the bench's 12 mV.

**Cause.** T_up lands the middle only when it starts at a crossing of vth_lo made with the down
current and ends at one of vth_hi made with the up current: C1 then spans vth_hi - vth_lo - 2 I R1,
and half of it back from vth_hi - I R1 is the middle. Started below vth_lo, the first sequence
counted from the up ramp's crossing (C1 = vth_lo - I R1), one I R1 short, and landed I R1 low.

**Fix.** seq's centring starts with the down ramp everywhere; a vc_lo that comes within D_MIN cycles
(60 ns: one monitor period, two flops, R1 C2) was not made by it, so the assist goes up until vc_lo
clears and PRE_EXTRA cycles more (600 ns, more than 2 R1 (C1 + C2) = 316 ns at the slowest corner),
then down again. The count then always starts on a down crossing. After the fix: +5.7 mV from 0 V
at 7.5 uA, +0.6 mV from 0.15 V, +7.7 mV from 0 V with the down current 5 % weaker (the mismatch's
own +7 mV), +4.2 and +7.9 mV from 0.50 and 0.70 V (logic bench, cases centre_from_*). The cost is
about 0.6 us more from below vth_lo; none from inside the window.

**Run that shows it.** `python3 benches/rtl.py --only centre_from_0v_8ua centre_from_low_rail`
(bench rtl) with the plant's R1, before and after the change to seq.sv. The transistor deck's
figure is the other part's (benches/blocks/centring.sp).
