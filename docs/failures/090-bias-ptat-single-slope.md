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
| K 0.61, A 2.76 (vref 0.530 V at tt; the tuning bench of that time, three-cell ring) | -37/+22/+89 | +50/+85/+114 | +72/+148/+195 | -195/-128/-127 | -115/-85/-41 |
| K 0.61, A 2.76 on the twelve-cell ring (failure note 122; build/trk/tuning5h) | -25/+14/+109 | +21/+65/+140 | +97/+145/+227 | -201/-167/-142 | -135/-69/-42 |
| trial 1, slope that follows the process: sensor at 0.8 vraw, 36 fins, Rdeg 112 kohm, PTAT string set for 0.358 V; K 0.115, A 3.24 (vref 0.530 V at tt) | -4/+40/+134 | -37/+4/+70 | -48/+16/+91 | -113/-73/-50 | -65/-25/+33 |
| trial 2, the same structure: sensor at 0.806 vraw, 51 fins, Rdeg 66 kohm, PTAT string set for 0.375 V; K 0.041, A 3.37 (vref 0.531 V at tt) | -30/+10/+81 | -83/-45/+23 | -113/-74/-7 | -85/-40/-22 | -104/-65/-9 |
| trial 2 as committed (resistors rounded, wire loads added) | -34/+6/+78 | -83/-45/+23 | -112/-74/-7 | -85/-39/-22 | -104/-65/-9 |

The K 0.565, K 0.578 and K 0.487 rows were trial runs of benches/tuning.py by hand with a scratch
copy of cgm_bias (the netlist of that time but for Rb's tap, the sram gate on it and Rd1/Rd2),
with the drift transients of that time (2.0/1.6/1.2 ns start/dwell/window, 3 ps steps); the first
row ran those drift transients alone on the previous cgm_bias (vctrl from a trial's gain transient;
2.5/2.0/1.4 ns at tt). None of these scratch copies is committed. The K 0.61 rows are that
cgm_bias under the tuning bench as committed then; the same netlist under the earlier drift timing
gave the same figures within 5 ppm/C. Trials 1 and 2 ran the committed tuning bench through a copy
of signoff/flaxlock.toml whose cgm_bias pointed at a scratch netlist (build/w2/cgm_t1_run.sp,
build/w2/cgm_t2_run.sp; runs build/w2/t1a, t1b, t2; not committed); the last row is the committed
block (run below).

**Cause.** Three effects that one process-independent slope cannot follow:
- Process. At the same vreg(T) the ss and ff rings need different slopes: ss_hot and ff_hot see
  nearly the same vreg (0.556-0.559 V, +0.32-0.35 mV/C) and lie about 240 ppm/C apart. The slvt
  ring's Kvdd/f0 is about 2.0-2.2 /V at ss and 1.4-1.6 /V at ff (blk_ring's Kvdd at 5.6 GHz), and
  its own drift differs too;
  centring each corner alone needs about +0.27 to +0.35 mV/C at ss, +0.38 at tt, +0.45 to +0.5 at
  ff (linear estimates from the rows above). The constant-gm core's n*UT*ln 8 and the threshold
  difference move alike at ss and ff (operating points of the block at five corners, scratch), so
  the reference has nothing that tells ss from ff at 25 C without moving vref's level there (the
  fix below found one: a weak-inversion current at a process-free gate voltage, failure note 162).
- Bands. Within a corner the 5.6 GHz channel's band (fewer bank capacitors in) drifts 65-125 ppm/C
  above the 4.8 GHz channel's: its Kvdd/f0 is higher, so the same slope over-compensates it.
- Level and shape. vref's level moves the band the bench picks (a lower vreg picks higher bands,
  which widened ss_cold's spread to 295), and the threshold difference adds about +0.07 mV/C at
  0-25 C and nothing at 100 C, so the slope is highest at cold, where ss_cold is already over.
A linear fit of the runs above, over K and A with vref within 3 % at 25 C, gives about 175 ppm/C
at best (ss_cold against ff_hot); with the curvature removed as well, about 157.

**Fix.** A slope that follows the process (trial 2, committed; cgm_bias's header, Slope that
follows the process). The PTAT tap is cut to K = 0.041 (A = 3.37 keeps vref at 0.531 V at tt), and a
weak-inversion transconductor draws Io = It * tanh((va - fb)/(2 n UT)) out of fb, with va a PTAT
node that crosses fb near 40 C and It the current of an slvt sensor whose gate-source voltage is
process-free (a tap of vraw against a PTAT node): It goes as exp(-Vth/(n UT)), 167 / 276 / 419 nA at
ss / tt / ff at 25 C, so the term adds about +0.2 mV/C at ss and +0.27 to +0.41 at ff while vref
keeps 0.528-0.534 V at 25 C at every process. vref's slope (blk_cgm_bias): +0.33 mV/C at ss_cold,
+0.24 at ss_hot, +0.39 at tt, +0.43 at ff_hot, +0.39 at ff_cold. The drift is -112 to +78 ppm/C
over the five corners, 2.78 MHz for 5 C at worst (ss_cold): W2's 150 ppm/C is met at every corner,
its aim of 100 at tt, ss_hot and ff_hot, not at ss_cold (-112 at 4.8 GHz) and ff_cold (-104).
Trial 1 (the same structure, more degeneration and a larger PTAT tap) met 150 as well, -113 to
+134; trial 2 was kept for its lower worst case. Limits of the fix: (1) the term's size is Rd1 * It,
and Rd1 follows rfac, which the corners pair with the transistors; with resistors that did not
follow them (ss with rfac 0.8, ff with 1.2; not corners of the specification) vref's slope would be
+0.18 mV/C at ss at 100 C and +0.58 at ff at 100 C (scratch operating points), out of the 150 at
ss_hot; a tail set as a ratio to the core's current would remove it. (2) The slope now carries
mismatch: the pair's offset (5 mV sigma at 16 fins) and the sensor's threshold (2.8 mV at 51 fins)
move it by about 0.02-0.04 mV/C sigma together, by hand from scratch operating points with the
offsets as sources, several tens of ppm/C at ss_cold; larger devices would cut it (a 64-fin pair
halves its offset; its slopes were within 0.02 mV/C of these in scratch operating points; not run
on the tuning bench).
Other failures met on the way: failure notes 160 (a second operating point), 161 (slvt leakage into
fb), 162 (why a triode MOS against the resistors carries no process signal at these corners).

**Before the fix (partial).** K = 0.61, A = 2.76: vref 0.529-0.531 V at 25 C at every process, +0.29 to +0.39
mV/C at vref, worst drift about +-200 ppm/C (ss_cold's 5.6 GHz band and ff_hot's 4.8 GHz band),
tt within +-90, from -580 before. What this note then listed as ways to close it: a slope that
follows the process (for example a slope code set at test, which needs a port or a register), a
ring whose bands drift alike (the bank's Kvdd/f0), a temperature-tracking varactor bias (failure
note 010), or a relock budget in which the tracking loop takes the 5 C drift.

**Run that shows it.** The committed block (build/w2/final_tuning, build/w2/final_cgm, build/w2/final_ldo):
`signoff sim signoff/flaxlock.toml tuning --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`: tc_4g8_ppm_per_c, tc_5g2_ppm_per_c, tc_5g6_ppm_per_c,
drift_5c_mhz; `signoff sim signoff/flaxlock.toml blk_cgm_bias --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`:
vref_slope_mv_per_c, vref_25c_v.
