# 090 cgm_bias: one PTAT slope in vref does not hold the ring's drift within 150 ppm/C at every corner

**What failed.** The design review's W2 asks ring + ldo + cgm_bias to drift at most 150 ppm/C (aim
100) on the channel bands at every corner, from a PTAT term in vref. The term is built (a tap K of
Rb on the sram input's gate, gain A = 1 + Rd1/Rd2; see cgm_bias's header), but no choice of K and A
meets the 150 ppm/C at all five corners. Drift per channel (4.8 / 5.2 / 5.6 GHz) in ppm/C, from
the tuning bench's drift transients at T - 5, T, T + 5 C (band, trk and vctrl fixed):

| vref | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| no PTAT term (the previous cgm_bias; vreg +0.04 to +0.12 mV/C) | -506/-480/-440 | -281/-258/-233 | -579/-552/-514 | -440/-407/-402 | not run |
| K 0.565, A 2.795 (vref 0.530 V at tt) | -64/-8/+58 | +24/+60/+98 | +30/+104/+153 | -210/-148/-141 | -145/-115/-73 |
| K 0.578, A 2.732 (the same slope, 10 mV lower) | +13/+86/+137 | +68/+147/+181 | +130/+211/+295 | -149/-124/-74 | -69/-34/+8 |
| K 0.487, A 2.81 (less slope, vref 0.520 V at tt) | -51/+14/+64 | +59/+96/+134 | +36/+114/+195 | hung (failure note 091) | not run |
| K 0.61, A 2.76 (committed; vref 0.530 V at tt; the tuning bench as committed) | -37/+22/+89 | +50/+85/+114 | +72/+148/+195 | -195/-128/-127 | -115/-85/-41 |

The rows with K and A but the last were trial runs of benches/tuning.py by hand with a scratch
copy of cgm_bias (the committed netlist but for Rb's tap, the sram gate on it and Rd1/Rd2), with
the drift transients of that time (2.0/1.6/1.2 ns start/dwell/window, 3 ps steps); the first row
ran those drift transients alone on the previous cgm_bias (vctrl from a trial's gain transient;
2.5/2.0/1.4 ns at tt). None of these scratch copies is committed. The last row is the committed
cgm_bias under the committed tuning bench (the run below); the same netlist under the earlier
drift timing gave the same figures within 5 ppm/C.

**Cause.** Three effects that one process-independent slope cannot follow:
- Process. At the same vreg(T) the ss and ff rings need different slopes: ss_hot and ff_hot see
  nearly the same vreg (0.556-0.559 V, +0.32-0.35 mV/C) and lie about 240 ppm/C apart. The slvt
  ring's Kvdd/f0 is about 2.0-2.2 /V at ss and 1.4-1.6 /V at ff (blk_ring's Kvdd at 5.6 GHz), and
  its own drift differs too;
  centring each corner alone needs about +0.27 to +0.35 mV/C at ss, +0.38 at tt, +0.45 to +0.5 at
  ff (linear estimates from the rows above). The constant-gm core's n*UT*ln 8 and the threshold
  difference move alike at ss and ff (operating points of the block at five corners, scratch), so
  the reference has nothing that tells ss from ff at 25 C without moving vref's level there.
- Bands. Within a corner the 5.6 GHz channel's band (fewer bank capacitors in) drifts 65-125 ppm/C
  above the 4.8 GHz channel's: its Kvdd/f0 is higher, so the same slope over-compensates it.
- Level and shape. vref's level moves the band the bench picks (a lower vreg picks higher bands,
  which widened ss_cold's spread to 295), and the threshold difference adds about +0.07 mV/C at
  0-25 C and nothing at 100 C, so the slope is highest at cold, where ss_cold is already over.
A linear fit of the runs above, over K and A with vref within 3 % at 25 C, gives about 175 ppm/C
at best (ss_cold against ff_hot); with the curvature removed as well, about 157.

**Fix (partial).** K = 0.61, A = 2.76: vref 0.529-0.531 V at 25 C at every process, +0.29 to +0.39
mV/C at vref, worst drift about +-200 ppm/C (ss_cold's 5.6 GHz band and ff_hot's 4.8 GHz band),
tt within +-90, from -580 before. What would close it, none of it in cgm_bias alone: a slope that
follows the process (for example a slope code set at test, which needs a port or a register), a
ring whose bands drift alike (the bank's Kvdd/f0), a temperature-tracking varactor bias (failure
note 010), or a relock budget in which the tracking loop takes the 5 C drift.

**Run that shows it.** `signoff sim signoff/flaxlock.toml tuning --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`: tc_4g8_ppm_per_c, tc_5g2_ppm_per_c, tc_5g6_ppm_per_c,
drift_5c_mhz; `signoff sim signoff/flaxlock.toml blk_cgm_bias --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`:
vref_slope_mv_per_c, vref_25c_v.
