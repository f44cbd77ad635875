# 274 acquisition runs: vreg's settling from the operating point, up to 1170 ppm 1.5 ns in at ss_hot

**What failed.** The first temperature runs read each channel 1.5 to 1.94 ns after the operating
point (the tuning bench's drift start). Their frequency at the corner's own temperature, against
N x 400 MHz at model_blocks's vc_lock, was +158 ppm at tt, +521 ppm at ss_cold and +1170 ppm at
ss_hot (temp_f_err_ppm, worst channel). The residue grows with temperature at one process (ss: 521
at 0 C, 1170 at 100 C), so it tilts the 0-100 C curve by about 6.5 ppm/C at ss. The band table's
first level (0.15 V, read 1.7-6.6 ns in) and the trk runs' first states carry the same residue.

**Cause.** vreg settles slowly from the operating point, where the ring does not yet oscillate and
draws another current than running: about 2 ns time constant at ss_hot. In model_blocks's band-26 run
at ss_hot (build/acqb/ss_hot, mb_tap_b26.dat) the frequency reads +1656 / +777 / +480 / +237 / +174 ppm
of its 14 ns value 1 / 2 / 3 / 4 / 5 ns in, with vreg +0.94 / +0.57 / +0.34 / +0.20 / +0.12 mV (Kvdd
about 11 GHz/V); at ss_cold +877 / +185 / +105 ppm, at tt +406 ppm at 1 ns and within the windows'
scatter (about +-60 ppm) from 2 ns.

**Fix.** Every oscillator run of benches/model_acq_blocks.py reads its first window 6 ns after the
operating point (T0), where the residue is about 100 ppm at ss_hot and within the scatter elsewhere.
Cost: about 90 ns more a corner (15 temperature runs, 4 band-table runs, 3 trk runs).

**Run that shows it.** build/acqb/ss_hot, ss_cold, tt with the first layout (temp_f_err_ppm 1170,
521, 158); the settling from model_blocks's tap runs' waveforms in build/acqb/ss_hot, build/base/ss_cold
and build/base/tt (scratch analysis, not committed).

Found on the way, in a file this note does not change: model_blocks's neighbour sweeps (f only) read
their first point (vc_lo) 1.5-2.5 ns after the operating point; at ss_hot they read 3.6-4.6 MHz above
this table at vc_lo where the tap bands (13 ns settled) agree within 0.5 MHz.

**Since then.** blocks/ldo.sp changed in the working tree (11:43 UTC: a minimum load Nbl and Cx in
series with Rx, for failure note 272). With it, a run from the operating point has a slow vreg tail:
N = 14's band and vc_lock, 40 ns runs by hand (build/acqb/scratch/resid2_tt.txt,
resid2_ss_hot.txt; against the 39 ns window), tt: -458 / -384 / -330 / -195 ppm and -0.25 / -0.23 /
-0.16 / -0.13 mV 2 / 6 / 13 / 18 ns in; ss_hot: +1193 ppm at 1 ns, -358 / -444 / -358 / -297 ppm at
6 / 8 / 13 / 18 ns. The tail (Cx's 3.2 MHz doublet) is about 15-20 ns long, so 6 ns leaves about
-350 to -400 ppm at both; model_blocks's 13-29 ns runs carry -330 to -150 ppm of it at tt. T0 stays
6 ns: a run of 40 ns a point is out of reach (failure note 270); the residue is alike at tt, 25 C and
ss, 100 C (-384 and -358 ppm at 6 ns), so it is nearly common to the temperature runs. Open: the
residue is the ldo's, and every short run of the model bench carries it.
