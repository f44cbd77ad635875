# 133 logic bench: the decoder vectors read the centring's offset

**What failed.** After the logic bench's plant took gm_pump's currents (5.6 uA at tt instead of
3 uA), decode_sweep and decode_folds each missed one vector (1815.0 MHz read 1823.4, 5634.0 read
5642.2: 8.2-8.4 MHz against the 8 MHz asked), pair_2650_4150 was refused, and
pairs_all_error_patterns read 6575 MHz as 6592.2 MHz once: a wrong read.

**Cause.** In these cases the ring is a fixed source at f_fix plus 0.8 GHz/V x (vctrl - v_fix), with
v_fix taken when the measure command was written; every measure runs the centring first, which
moves vctrl to the window's middle within its error (+-5 mV and more with the larger current), so
the source sat up to 10 MHz from f_fix when the windows were counted, and with +-5 MHz alias errors
on top the decoder was asked to read errors beyond its tolerance. A bench fault, not the decoder's.

**Fix.** The fixed source is at f_fix when the decode begins: v_fix is taken at the step from MULT
to DEC (tests/rtl/tb_main.cpp). After it the vectors read 201 of 201 and 138 of 138, the pairs
507 right, 5 refused, 0 wrong of 512.

**Run that shows it.** `python3 benches/rtl.py` (bench rtl, build/assist/rtl) before and after the
change to the harness.
