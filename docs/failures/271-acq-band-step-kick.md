# 271 acquisition band table: the first periods after a band or trk-line step read several MHz off

**What failed.** The first band table read each point from the full periods of outp - outn starting
0.13 ns after a step of b0-b2 (failure note 200 found the low bits settled within 0.1 ns, as the mean
over a 0.5 ns window). At tt, single periods that began at the step read 13 to 38 MHz off the
settled ones (band 18 at 0.50 V: 5.750 against 5.712 GHz), and periods beginning 0.1 / 0.2 ns after it
up to 8 / 5 MHz off in the top bands (b4 b3 = 11); with the mean of two to four periods a point
carried part of it.

**Cause.** Each bit line drives its bank capacitors' source and drain directly: a 20 ps step of the
line kicks the ring's phase and amplitude, and the next period or two are off by much more than the
frequency step's own settling. The forced trk lines of the trk-step run act alike (about 0.5 MHz off
0.15 ns after a line step).

**Fix.** 0.2 ns after each band or line step before the window, and each point's frequency from the
median of the full periods (rising to rising and falling to falling) in its 0.44 ns window.

**Run that shows it.** The per-period reads of build/acqb/tt/ma_bands_g0..g3.dat before the fix
(scratch analysis, not committed); with the fix `python3 benches/model_acq_blocks.py --corner tt
--base build/base/tt/params.json --out build/acqb/tt`. The table then agrees with model_blocks's
channel curves within 2.6 MHz at vc_lo, the window's middle and vc_hi (acq_match_mhz; the largest at
band 19, a neighbour curve that model_blocks reads 1.5 ns after its operating point, and band 18's
middle, +1.9 MHz): two differently timed short runs, not settled to better than about 0.04 %.

**The same scatter in the trk fraction.** At ss_hot (working tree of 12:20 UTC) the fast-mode
settling read failed ("the step is not within 1 % at the run's end"): in fast mode the line rises
to 0.52 V, above the locked level vhi (0.432 V), where f(line) was read through its last point
(0.50 V), 0.4 MHz (1.3 % of the 29.8 MHz step) above f(vhi) with the reads' scatter on the flat part.
Fix: f(line) is read through its running maximum (it rises with the line) and a line above vhi as
vhi; the same run's waveforms then give 67 ns (up) and 60 ns (down) to within 1 %
(build/acqb/ss_hot, offline from ma_trk_fast.dat and ma_trk_n14.dat).
