# 001: the transistor loop locked slowly, from a preset several MHz off

**What failed.** The first run of the whole loop on transistors (swap 7, `python3 benches/loop.py
--corner tt`, 3 ps steps, 360 ns) locked, but its phase error ran from −39 ps to −47 ps before
turning, crossed −10 ps only 203 ns after the pump was enabled, and was still moving at the end
(−7.0 ps at 355 ns, −7.4 ps mean over the last 100 ns). The behavioural loop had locked in 41 ns.

**Cause.** The preset, not the loop. The band search took vctrl for 5.6 GHz from a straight line
through three points 125 mV apart, 2 ns after the operating point: Kv's curvature (0.12–0.17 /V over
the range) and the ldo's and out_buffer's settling put the preset at 0.3467 V where the loop settled
at 0.3377 V, about 7.6 MHz off at 0.84 GHz/V. A type-II loop answers a frequency offset r with
e(t) = r·t·exp(−ω_c t/2) (the zero at f_c/4 makes a double pole at ω_c/2), which peaks near 26 ps at
52 ns and fades slowly: the tail seen.

**Fix.** benches/loop.py refines the preset on the chosen band with two settled points 15 mV either
side of the estimate (8 ns of settling, 3 ns dwell). Rerun (`python3 benches/loop.py --corner tt`,
3.5 ps steps, 280 ns): preset 0.3402 V against 0.3401 V locked; within ±10 ps 38 ns after enabling;
mean −5.8 ps, 0.36 ps peak-to-peak over the last 100 ns; the loop's simulated time fell from 360 to
280 ns.
