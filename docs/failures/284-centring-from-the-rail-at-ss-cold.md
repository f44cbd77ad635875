# 284 model: at ss_cold the centring from the rail outlasts the multipliers

**What failed.** The cold-start model at ss_cold on the measured parameters (model/acquire.py rows,
build/acq/ss_cold/before: build/base/ss_cold, build/acqb/ss_cold, build/mult/ss_cold,
build/latchm/ss_cold, lat400 31.43 ps from build/base/ss_cold.log) gave coldstart_us = 14.0 us, 45
of 384 cold starts past 12 us, 35 of them from vctrl = vdd (0.665 V). With failure notes 281 and
282's changes patched in memory (build/acq/fixexp2.py) the worst was 12.68 us and all 32 cold
starts past 12 us started from vdd. MULT, from its first edge to DEC, lasted 4.47-4.50 us from vdd
against 3.19-3.67 us from the other starts; the multipliers' lock ports rose 3.18 us (x15) and
3.02 us (x17) after their enable (model/mult.py at ss_cold), so from the rail the centring, not the
multipliers, sets MULT's end.

**Cause.** From vdd the centring first runs down the whole way to vth_lo (0.665 V to 0.218 V at the
assist's 4.1-4.2 uA into C1 + C2 = 26.8 pF, about 0.155 V/us: 2.9 us), then up across the window
(0.208 V, 1.4 us) and down half of it; design review W9 sized the assist (>= 3 uA) for a centring
within the multipliers' 4 us budget from 0 V. The model's centring, 3.59-3.66 us from 0 V and
4.46-4.50 us from vdd at ss_cold, is shorter than blk_centring's transistor figures (4.08 and
5.40 us), which were run on the earlier, wider drift window (docs/blocks.md, centring); the
model runs the present window (0.218-0.426 V, vc_monitor's trips from build/acqb/ss_cold).

**Fix (for the circuit or the logic; not made here).** gm_pump's assist at 1.5 times its present
current (the decode's step follows T_up and the FLL's pulses the measured step, so neither needs
retuning): with that scaled into the model in memory, together with failure notes 281 and 282's
changes, the 384 cold starts at ss_cold gave coldstart_us 11.40 us, none past 12 us, median
9.36 us, centring_us_max 2.89 us (build/acq/ss_cold/fix2_a15.out). A logic alternative, not tried:
from above the window, count the crossing time down across it (vc_hi clearing to vc_lo) and step
back up half of it, which saves one crossing of the window from the rail; the I R1 cancellation of
failure notes 070 and 074 would need its own argument there.

**After failure notes 281 and 282's changes** (the working tree at 12:16, band_set's single 72 MHz
first step; build/acq/ss_cold/rows.out): coldstart_us 12.68 us at ss_cold, 32 past 12 us, all from
vdd, the centring unchanged (4.46-4.50 us from vdd). With band_set's table of first steps (in the
tree from 11:51 to 12:05) it was 11.24 us, none past 12 us (build/acq/ss_cold/pass1158): one decode
fewer from the rail's case makes up for the centring there, by 0.76 us. blk_centring's transistor
centring from the rail (5.40 us, on the earlier window) is 0.9 us longer than the model's on the
present window, so the margin wants blk_centring rerun on the present window; the larger assist
above is the way to margin either way.
