# 122 ring: the trk cells' own fixed capacitance pushed the channels into steeper-drifting bands

**What failed.** Twelve capacitor trk cells (150 fins a node, stage 2) added to the first cut's bank
as it was. An off cell keeps about half of an on cell's capacitance (overlap and fringe, as the
bank's bits: 0.023 against 0.045 fF/fin), so the travel of 12 quarter band steps carries about the
same again of fixed capacitance. On the tuning bench at ss_cold (trk at mid-travel):
f_high_ghz fell from 6.324 to 5.672 (the range_high row's margin from 13 % to 1.3 %), the 5.6 GHz
channel moved from band 26 to band 31, and its drift from +195 to +301 ppm/C (tc_5g6_ppm_per_c;
tc_5g2 +237, tc_4g8 +149). From 0 to 100 C at a fixed band, trk and vctrl (scratch runs of the
tuning bench's transients, not committed) the ss drift at 5.6 GHz grew to +164.5 MHz (band picked at
0 C) and +148.8 MHz (picked at 100 C) against +109.4 and +101.4 without the cells: more than the
five cells a side that K = 12 gives (about 26.6-28.6 MHz a cell there), and K = 16 would have
pushed the top band below 5.6 GHz at ss_cold. At tt, blk_ring's band 31 fell from 7.50 to 6.73 GHz
and Kvdd at band_5g6 rose from 10.4 to 11.3 GHz/V.

**Cause.** At a given frequency the ring's total capacitance is fixed by its current; fixed
capacitance added by the trk cells displaces bank capacitance that is in, so the channels move to
higher bands. There fewer of the capacitors are the swing-dependent kind that lowers Kvdd, so
Kvdd/f0 rises, and vref's PTAT slope, sized for the old bands, over-compensates more at ss (failure
note 090: the drift follows Kvdd/f0).

**Fix (partial).** Every bank bit scaled to 0.88 of its fins (a unit 993 fins instead of 1128), so
the channels sit near their old bands. The tuning bench on the committed ring (run below):
f_high_ghz 6.178 at ss_cold (range_high's margin 10.3 %), f_low_ghz 4.491 at ff_cold (range_low's
margin 6.4 %, from 10 %), band_5g6 27 at ss_cold, tc_5g6 +227 ppm/C there (drift_5c_mhz 6.43).
From 0 to 100 C at ss (scratch runs of the tuning bench's transients, not committed): +125.4 MHz
(band picked at 0 C; first-cell step 25.1 MHz, the five cells below mid-travel about 130.9 MHz
together) and +115.0 MHz (picked at 100 C; steps above mid-travel from 28.0 MHz): five cells each
way hold it, the sixth is the spare, K = 12. The drift at ss_cold (+227 ppm/C) is still worse than
the +195 before the cells; W2 stays open (budget-ring-tempco).

**Runs that show it.** `signoff sim signoff/flaxlock.toml tuning --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`: f_low_ghz, f_high_ghz, band_5g6, tc_*_ppm_per_c, drift_5c_mhz;
`signoff sim signoff/flaxlock.toml blk_ring --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`: f_high_ghz,
kvdd_ghz_per_v, trk_step*_mhz. The runs with the unscaled bank are build-folder runs of this
change, not committed.
