# 160 cgm_bias: the slope term's process sensor held vref at a second operating point

**What failed.** The first cut of the slope that follows the process (design review W2; cgm_bias's
header, Slope that follows the process) took the sensor's gate from vth_hi (0.877 vraw) and its
source from a PTAT node at 0.24 V, with an rvt sensor of 4 fins and no degeneration. At ff the
operating point of the block sat at vref = 0.72 V with fb at 0.078 V instead of 0.167 V: the
transconductor drew 4.8 uA out of fb, more than Rd1 can supply with vraw near vdd, and the
reference amplifier was saturated. At tt the 100 C operating point was on the same high state
(vref 0.686 V against 0.535 V at 25 C). Scratch operating points of a trial copy of the block at ss, tt and ff with
each corner's vdd and rfac, 0-100 C; not a signoff run.

**Cause.** A positive feedback: vraw up raises the sensor's gate, its tail current rises
exponentially, and when va > fb (above the term's zero crossing) the transconductor draws more out of
fb, which raises vraw again. At 0.877 vraw the sensor sat in moderate inversion at 0.22 V of
gate-source voltage, and at the high state its current had no bound, so a second operating point
existed where the tail outgrew the divider's current.

**Fix.** The sensor is an slvt device in weak inversion (3-12 nA a fin) whose gate sits on a lower
tap (0.806 vraw, split from the threshold divider) and whose source sits on a PTAT node through Rdeg
(66 kohm), which bounds its current and compresses it where it is largest (ff_hot). The loop gain of
the feedback is -0.20 (ff_cold) to +0.21 (ff_hot), and operating points started from nodesets of
vraw at 0.05 V and 0.7 V land on the same vref at ss_hot, ss_cold, ff_hot, ff_cold and tt (scratch
runs of the committed netlist). blk_cgm_bias's start-up transient settles at every corner
(t_vref_us 0.21-0.43, vref_pp_uv below 1).

**Run that shows it.** The failing state is a scratch copy (not committed). The fixed block:
`signoff sim signoff/flaxlock.toml blk_cgm_bias --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`:
vref_v, vref_25c_v, t_vref_us, vref_pp_uv.
