# 320 cgm_bias: vref's mismatch moves the whole tuning range past 4.8 or 5.6 GHz on some parts

**What failed.** With the specification's mismatch (a threshold offset of 20 mV sigma for one fin,
scaled by the root of the fin count) on every transistor of cgm_bias and the ldo, vref, and with it
vreg, the ring's supply, spreads far more than the hand figure of about 11.4 mV sigma. The bench
that shows it, benches/mismatch.py (rows mismatch_reach, mismatch_low_3s, mismatch_high_3s), 40
fixed-seed parts a corner, in the CI run (.ci/run) of commit 47f71e0 on this commit's blocks:

| corner | vref sigma (mV) | lowest vref (V) | parts missing 4.8 or 5.6 GHz | band 0 at mean + 3 sigma (GHz) | band 31 at mean - 3 sigma (GHz) |
|---|---|---|---|---|---|
| tt | 40.6 | 0.361 | 3 | 4.70 | 4.54 |
| ss_hot | 30.1 | 0.413 | 3 | 4.02 | 4.96 |
| ss_cold | 39.8 | 0.362 | 8 | 4.33 | 3.69 |
| ff_hot | 39.8 | 0.388 | 1 | 4.91 | 6.38 |
| ff_cold | 45.1 | 0.341 | 1 | 5.16 | 4.55 |

**Cause.** One device at a time at +-1 sigma (`--sensitivity`, tt and ss_cold): the core mirror's
Npb moves vref by +11 / -33 mV, the PTAT copy No7 by -18 / +9, Npa by -11 / +7, Nn1 by -8 / +6, the
reference amplifier's mirror Nvm1, Nvm2 and pair Nva, Nvb by about 6 mV each, the slope term's
Nq1/Nq2, Npp1/Npp2 and Npd/Nptl by 2-5 mV each. A mirror error moves the core current, its copy
into the PTAT string moves va and xs, and the slope term turns a va error into vref at about
0.6 mV/mV and an xs error into an exponential change of its tail. The hand estimate counted the
reference pair, Nn1/Nn2 and the slope term's pair only.

**The bench's own failure.** The first bench set BSIM-CMG's delvtrand on the device lines, and
ngspice's operating point of a part failed or not by chance (at ss_cold, an offset of +1 uV on the
pass device failed and -1 uV converged; by hand, /tmp/mm/base_ss_cold); a DC sweep of the offsets
from 0 failed the same way, and at ff_cold one option set converged to a solution with vref 25 mV
below vraw, which DC does not allow. Fix: the offsets are sources in series with the gates (the
same drain current), each operating point tries the option sets of OP_OPTIONS in turn (then with
the nominal solution as nodesets) and keeps only a solution with vref = vraw within 1 mV; op_retries
counts the extra tries (4-45 a corner of 41 operating points in the CI run of 47f71e0).

**Attempt 1 (not landed).** Every PMOS on pg of the core and its copies (Npa, Npb, No1-No7) a stack
of four devices with about four times the fins (the W/L of one device a quarter as wide, 16 times
the area), each copy's fins chosen so that its pin current stays within 1 % of the present one at
every corner (ib_pump within +-0.6 %); Nn1, Nn2 stacks of four (Rb 5.755 kohm for their slope
factor); the reference pair and mirror (Nva, Nvb, Nvm1, Nvm2) stacks of four of 320 fins. The
stacked No7 copies the core current PTAT, where the single device's copy fell with temperature, so
the slope term was refitted (Rsa 20.94 k, Rsb 14.39 k, Rt2a 14.28 k, Rt2b 69.67 k, Rdeg 30.2 k, Rd2
61.84 k, Nms 64 fins; a Nelder-Mead fit to the present vref and slope at the five corners). By hand:
vref 0.5308 / 0.5582 / 0.5266 / 0.5598 / 0.5172 V at tt / ss_hot / ss_cold / ff_hot / ff_cold
(was 0.5311 / 0.5554 / 0.5259 / 0.5613 / 0.5182), slope +0.383 / +0.250 / +0.326 / +0.401 / +0.384
mV/C (was +0.380 / +0.235 / +0.318 / +0.418 / +0.381); one operating point from nodesets of vraw at
0.05 and 0.7 V at the four extreme corners. The mismatch bench: vref sigma 10.2 / 7.1 / 9.9 / 14.4 /
13.0 mV, 0 parts missing at every corner, band 0 at mean + 3 sigma at most 4.76 GHz (ff_cold), band
31 at mean - 3 sigma at least 5.77 GHz (ss_cold) (/tmp/mm/f_*). The tuning bench on it: range
4.471 GHz (ff_hot) to 6.259 GHz (ss_cold), overlap at least 43.6 %, but the drift worse: -128.8
ppm/C at ss_cold at 4.8 GHz (was -112), -110 at ff_hot (was -85), +92 at tt at 5.6 GHz (was +78),
inside W2's 150 (/tmp/tun/f_*). It was not landed: blk_cgm_bias's operating point fails at
ss_cold and ff_cold on it ("Transient op failed"), the model and loop benches were not run on it,
and a CI run could not be finished in the session. The block with these changes is left as an
uncommitted change of blocks/cgm_bias.sp.

**What remains.** Make the stacked block's operating point robust in every deck that holds it
(blk_cgm_bias, the model and loop benches), then run the model and loop benches at the five
corners and CI on it.
