# 121 ring: a trk cell's frequency follows its line only near 0 V, so a plain RC ramps unevenly

**What failed.** The capacitor trk cell's frequency is nearly linear in its line from 0 to about
0.35 V and flat above 0.40 V (one-cell curves with the line forced, 141 fins a node on stage 2,
bands near 5.6 GHz at tt, ss_hot, ss_cold, ff_hot, ideal vreg; scratch, not committed). Two
first line drives:
- a bare RC from the trk pin (0 to vdd): the step up passes the active part in the first half of
  the swing, 10-90 % of its frequency in about 0.55 tau, the step down only at the end of an
  exponential, about 2.6 tau. For 5 us up at ff (rfac*cfac = 0.64) tau must be 14 us, and a step
  down then takes about 70 us to settle at tt (arithmetic on the measured curves);
- a divider to 0.60 vdd (6.67 and 10 Mohm, 2 pF): the line of an on cell sat at 0.42 V (tt) and
  0.399 V (ss_hot, ss_cold), and in fast mode the line overshot to 0.49-0.64 V by 2.5 us (Nf,
  subthreshold) and relaxed to that level after trk_fast fell (ring-stopped transients of the
  12-cell ring, scratch, not committed). At ss the curve is still 0.2 MHz a cell short of its
  flat part at 0.40 V: 1.2 MHz of slow drift after the handover with six cells on.

**Cause.** The capacitor switches where the ring node crosses the line plus its threshold, so
its whole change lies in the lowest 0.35-0.40 V of the line; an RC spends a different share of its
time there going up and coming down, and a high level at the knee leaves a residue that depends on
the corner.

**Fix.** A divider to 0.65 vdd (now ring_rka 8.92 Mohm, ring_rkb 16.56 Mohm: the failure note on
the trk ramp at ff_cold): the on level is 0.43-0.48 V, past the knee at every corner, and the active
part is a larger share of the swing; tau = 12.8 us with ring_ck 2.2 pF. blk_ring at tt: up 9.8 us,
down 31.7 us (10-90 %), within 1 MHz after 13.6 and 51.9 us; in fast mode the frequency is within
0.12 MHz of its end at 0.2, 2.5 and 12 us (within 0.42 MHz at ss_hot, where the curve still rises
by a few hundred kHz above 0.43 V). The down step stays about three times slower than the up step:
drift_trk's hold after a step (20 us) is shorter than a down step's settling (see the ring's entry
in the block table).

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_ring --corner tt,ss_hot,ss_cold,
ff_hot,ff_cold -j 2`: trk_line_f000_ghz .. trk_line_f500_ghz, trk_vhi_v, trk_ramp_up_us,
trk_ramp_dn_us, trk_settle_up_us, trk_settle_dn_us, trk_fast_df02_mhz, trk_fast_df25_mhz,
trk_fast_df12_mhz.
