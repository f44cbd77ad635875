# 181 logic: the slip's frequency offset read after lol was the re-acquisition's

**What failed.** drift_up now goes on after trk has run out until lol (design review L2, L3). Its
first figure of the ring's offset at lol, read on the cycle that showed lol high, was -16.4 MHz,
beyond the detector's 12 MHz release, as if the loop had held far past its proportional range
(build/logic/w1, working tree of 2026-12-21).

**Cause.** lol re-acquires at once: seq loads trk to mid-travel in fast mode on the same edge, and
the plant's cells move about 6 % of their step a cycle (tau 40 ns), so the offset read there holds
part of the trk reload, not the slip.

**Fix.** The case reads the offset and vctrl on the cycle before lol: -6.5 MHz, just past the
proportional path's 6.4 MHz, with vctrl at 0.500 V (build/logic/w3: drift_df_at_lol_mhz -6.544,
drift_vctrl_at_lol_mv 500).
