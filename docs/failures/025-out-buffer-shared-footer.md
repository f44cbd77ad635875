# 025 out_buffer: a shared enable footer lifted the tap's reference

**What failed.** With one enable footer under the first stages, the reference divider and the OTA,
the node va rose with the first stages' crossbar current; ns missed its reference by 25-46 mV and
the OTA sat at the low end of its output at ss_hot (vbp 0.26 V, scratch deck). S fell to
3.7 V/ns at ss_hot (4.36 at tt).

**Cause.** The divider's bottom and the OTA's tail resistor sat on va, so the reference and the
OTA's input pair moved with a current that has nothing to do with them, and the OTA's output range
shrank with them.

**Fix.** A second, separate footer (vq) for the divider and the OTA, which carry about 5 uA, and
a wider tail and master (note 023) so that vbp sits mid-range. ns now sits within 1-9 mV of
ob_kns*vdd at every corner.

**Run that shows it.** Scratch decks (not kept) before and after the split, at ss_hot; the block deck at every corner
(s_5g6_v_per_ns).
