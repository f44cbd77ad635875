# 220: the linear loop's half-cycle delay read the bandwidth 4.5 % high

**What failed.** The loop was centred with `model/loop_gain.py`'s continuous L(s), which carries a
half reference cycle of sampling delay, exp(−s T_ref/2) (docs/loop.md, Equations): Gm was set for
a −3 dB point of 10.0 MHz on it. The edge-by-edge model (`model/main_loop.py`) and its exact sampled
linear loop, which agree within 0.04 % of a 20 ps step, read the same parameters lower: on docs/loop.md's
tt values (S 4.78 V/ns, τp 193.9 ps, Gm 139.1 µS, Kv/f0 0.150 /V, R1 5 kΩ, C1 20.87 pF,
C2 1.305 pF) −3 dB 8.91 MHz and PM 62.3° against loop_gain's 9.33 MHz and 60.0°
(`python3 tests/model/test_model.py`, check 1, working tree of 2026-12-21).

**Cause.** A half cycle of delay is the sample-and-hold's, whose output current flows for the whole
cycle. The pulsed pump delivers its charge within τp (194 ps) after the sampling instant, so the
loop's delay is about τp/2: the continuous L(s) with exp(−s τp/2) in place of exp(−s T_ref/2)
matches the sampled loop within 0.5 % in −3 dB and 0.2° in margin (same check). 2.3° less phase lag
at the crossover means less peaking and a lower −3 dB point.

**Fix.** The rows bandwidth and phase_margin read the exact sampled loop (`open_loop_z`, built from
the loop filter's difference equations over one cycle), not the half-cycle form; loop_gain.py keeps
its form for the design arithmetic and says so. The loop's centre moves from 10.0 to about 8.9 MHz
at tt, still inside 7–13 MHz; whether to re-centre Gm for the sampled loop (about +12 % of gain
for 10 MHz) is a design decision for the gm_pump/loop_filter owner, not made here.

**Run that shows it.** `python3 tests/model/test_model.py` (check 1 prints the four forms side by side).
