# 161 cgm_bias: slvt leakage in the slope term's transconductor set the slope at 100 C

**What failed.** With slvt devices in the slope term's pair (pmos_slvt, 16 fins) and its mirror
(nmos_slvt, 8 fins), vref's slope at 100 C was +0.71 to +0.86 mV/C at ss, tt and ff against +0.09
to +0.12 with the term left out, and it stayed there with the tail current switched off (its mirror
gate tied to vdd): +0.69 (ss), +0.77 (tt), +0.79 (ff). With the mirror alone made rvt it was still
+0.42 to +0.45. Scratch operating points of trial copies of the block at 95 and 105 C, each corner's
vdd and rfac; not committed.

**Cause.** The pair and its mirror carry tens of nA at 25 C, and their drains sit on fb, the
reference amplifier's feedback node, where a current I moves vref by I * Rd1 (about 145 kohm). slvt
devices leak several nA a fin at 100 C at zero gate-source voltage, growing exponentially with
temperature, so the off current of the idle side and the mirror swamped the term.

**Fix.** Pair (pmos_rvt, 16 fins) and mirror (nmos_rvt, 8 fins) are rvt: with the tail off, the
slope at 100 C is +0.12 to +0.14 mV/C against +0.09 to +0.12 without the term. The sensor itself stays
slvt (its gate-source voltage is a few tens of mV in weak inversion, and its leakage only adds to the
tail it sets).

**Run that shows it.** Scratch only (trial copies); the committed block runs under
`signoff sim signoff/flaxlock.toml blk_cgm_bias --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`
(vref_slope_mv_per_c) and the tuning bench.
