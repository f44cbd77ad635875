# 085 detector: with lat400 at 25 ps, q400 came 29.6 ps after the latch tap's edge at ss_hot

**What failed.** With lat400 25 ps after the sampling instant (ss_pulser's lat resistor 18k, the
flaxlock architecture's figure), the loop bench measured q400's distance to the nearest latch-tap
edge at 38.0 ps at tt but 29.6 ps at ss_hot in lock, against the architecture's 30 ps
(`python3 benches/loop.py --corner ss_hot`, run folder build/detect/loop18k-ss_hot: lat400_ps
27.4, latch_sample_ps 17.75, static_offset_ps -10.0, q400_after_crossing_ps 51.4,
q400_margin_ps 29.56; after the +10 ps reference step 30.7 ps, q400 constant).

**Cause.** The architecture puts q400 a quarter period after the locked crossing, taking the latch
tap's rising edge to be aligned with the sampler tap's crossing. It is not: from the margins and
the crossing times of the same runs, that edge comes about 6 ps after the crossing at tt and about
22 ps after it at ss_hot (out_buffer takes the latch tap from the clock chain: failure note 024).
q400 itself moves later at ss (the switch opens 10 ps early there and the latch samples 18 ps after
its clock), but by 7.5 ps where the tap's edge moves by 16 ps.

**Fix.** lat400's resistor 22k: about 4 ps later at every corner (29 ps after the sampling instant
at tt), which centres q400 better in the tap's high phase at tt and leaves more than 30 ps at
ss_hot; the figures over the five corners are in the report of this change. The lasting fix is a
latch tap whose edge follows the sampler tap's crossing over the corners (out_buffer), which is
not this change's.

**Run that shows it.** The run above, against the loop bench at five corners with 22k.
