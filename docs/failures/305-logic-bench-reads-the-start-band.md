# 305 logic: two logic bench cases read the band that the start band BAND0 replaced

**What failed.** With each acquisition's first decode on the channel's start band (rtl/seq.sv's
BAND0 = 10/15/19 for N = 12/13/14, failure note 282), the logic bench (`python3 benches/rtl.py`,
K = 12, build/logic/w1) passed all 51 cases with the mirror at 0 differences, but two of its
figures no longer meant what they say:
- drift_up's drift_relock_band_step, the re-acquisition's band change after trk ran out, read 5
  (3 before the change, build/logic/before): the harness read b on the edge that raised lol, where
  the re-acquisition had already loaded BAND0 = 15, not the band that was lost.
- assist_kv_high puts ff_cold's largest Kv/f0 (0.1764 /V) where the decodes run, on band 16 set at
  5.88 GHz (tuning's ff_cold band 16), the first decode's band before the change; from BAND0 the
  first decode for N = 14 is on band 19, which on the ring at ff lies higher, so the case no longer
  held the largest step that a decode meets (30.9 MHz on the plant's band 19 at 6.09 GHz).

**Cause.** Both were written when every first decode ran on band 16 and b changed only in BAND.

**Fix.** tests/rtl/tb_main.cpp: drift_up takes b on the cycle before lol, with the ring's offset and
vctrl; assist_kv_high sets band 0 at 5.12 GHz, so that band 19 sits at 6.28 GHz (tuning's ff_cold
band 16, 5.88 GHz, times band 19 over band 16 of the acquisition blocks' band table at ff_hot,
6448/6041 MHz, build/acq/ff_hot/p.json; ff_cold's has not been run). By hand, `SIGNOFF_DIR=
build/logic/w4 python3 benches/rtl.py` (0 failures of 51 cases, 0 differences in 11426 decisions): drift_relock_band_step = 3 (lost band 17, locked on 20), the
step in assist_kv_high 31.9 MHz (inside the bench's 12.5-37.5 MHz and the decoder's 9.4-40.6 MHz);
assist_kv_low keeps ss_hot's least Kv/f0 on the plant's band 10 at 4.18 GHz, below the ring's band
10 at ss_hot (4.34 GHz), so it stays the low extreme: 13.8 MHz.
