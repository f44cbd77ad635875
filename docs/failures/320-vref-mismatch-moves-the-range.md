# 320 cgm_bias: vref's mismatch moves the whole tuning range past 4.8 or 5.6 GHz on some parts

**What failed.** With the specification's mismatch (a threshold offset of 20 mV sigma for one fin,
scaled by the root of the fin count) on every transistor of cgm_bias and the ldo, vref, and with it
vreg, the ring's supply, spreads far more than the hand figure of about 11.4 mV sigma. The bench
that shows it, benches/mismatch.py (rows mismatch_reach, mismatch_low_3s, mismatch_high_3s), 40
fixed-seed parts a corner, in the CI run (.ci/run) of commit 47f71e0 on the blocks of that commit:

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

**Fix (attempt 1).** Every PMOS on pg of the core and its copies (Npa, Npb, No1-No7) a stack
of four devices with about four times the fins (the W/L of one device a quarter as wide, 16 times
the area), each copy's fins chosen for its former pin current (in blk_cgm_bias, against the
single-device block: ib_pump +0.9 to +1.4 %, ib_sspd -1.0 to -2.5 %, the other four -0.8 to +0.7 %
over the five corners; build/i22/blk_cgm_bias_* against build/i22/head_blk_cgm_bias_*, the block of
006061d); Nn1, Nn2 stacks of four (Rb 5.755 kohm for their
slope factor); the reference pair and mirror (Nva, Nvb, Nvm1, Nvm2) stacks of four of 320 fins. The
stacked No7 copies the core current PTAT, where the single device's copy fell with temperature, so
the slope term was refitted (Rsa 20.94 k, Rsb 14.39 k, Rt2a 14.28 k, Rt2b 69.67 k, Rdeg 30.2 k, Rd2
61.84 k, Nms 64 fins; a Nelder-Mead fit to the single-device block's vref and slope at the five
corners). It met the three rows by hand in the session before it landed, but three things had to
follow before the benches ran on it:

1. The reference amplifier oscillated at tt, ss_cold and ff_cold: the stacked pair puts 4 x 320 fins
   of gate on fb, behind Rd1 || Rd2 (44 kohm), a pole near the loop's crossover. Operating points
   do not show it; the block deck's vref_pp_uv did (65 / 332 / 89 uV over the start-up run's last
   0.5 us at tt / ss_cold / ff_cold against under 1 uV; runs before Cff, not kept), and a 4 us
   start-up (scratch) showed vraw swinging 30-61 mV peak to peak with vref 3-6 mV below its
   operating point. Fix: Cff, 120 fF across Rd1.
   A 20 nA step drawn from fb (scratch decks, build/i22/scratch) then makes vraw overshoot by 2.5 /
   0 / 4.3 / 0 / 6.3 % at tt / ss_hot / ss_cold / ff_hot / ff_cold (30 fF: up to 21 %; the
   single-device block before the stacks: 11.5 / 0 / 19.6 / 0 / 38.1 %).
2. With en low every stack is off and its inner nodes have nothing but leakage. The block deck's
   operating point with en low failed at ss_cold and ff_cold (gmin up to 1e-10 and the option sets
   of benches/mismatch.py did not help; rshunt 1e10 did, 1e11 did not). blk_cgm_bias now reads the
   off state from a transient in which en falls over 1 us (a 10 ns fall stalled trap at tt and gear
   at ss_cold); blk_cp_vco_bias, whose start-up runs begin with the bias off, carries rshunt=1e10
   (at tt it moves f_high_mhz from 704.3 to 705.0 and precharge_ns from 199 to 204).
3. With the bias on, Newton from zero failed at ss_cold and ff_cold in the model bench's pulser run
   and leak run (the transient operating point stalled with the core still off: a constant-gm core
   also balances at zero current). Fix: `.nodeset v(pg)=0.35` in the block (pg runs at 0.33-0.44 V).
   And the model bench's mm_vco run stopped at 15 ns at ss_cold under KLU with the core sitting
   still; it runs through with Sparse, which it now uses (so did the same deck with Nn2 a single
   320-fin device under KLU, while three other variants of the stacks stopped at 4.6 ns: KLU's
   failures on this block look like chance, not one device). Its mm_pump run's operating point
   failed at ff_cold under KLU and converged under Sparse, which it now uses too; its mm_start run,
   which starts with the bias off, failed its operating point at ss_cold as blk_cp_vco_bias did and
   now carries rshunt=1e10 (and Sparse, as the other two).

**Runs on the fix** (`signoff sim signoff/flaxlock.toml BENCH --corner C -j 1`, run folders
build/i22/BENCH_C, working tree of this commit; all but blk_cgm_bias and the model bench ran before
the .nodeset on pg was added, which leaves blk_cgm_bias's figures as they were to the last digit.
The CI run (.ci/run) of commit a1002e2 gave the same figures for the mismatch and model benches'
rows, and within 0.34 dB (ref_spur), 0.03 points (model_match) and 0.1 % (tuning, ff_cold) for
the tuning and loop benches, which ran here before the .nodeset; the README's table is that run's):

| corner | vref sigma (mV) | lowest vref (V) | parts missing 4.8 or 5.6 GHz | band 0 at mean + 3 sigma (GHz) | band 31 at mean - 3 sigma (GHz) |
|---|---|---|---|---|---|
| tt | 10.2 | 0.504 | 0 | 4.34 | 6.79 |
| ss_hot | 7.1 | 0.549 | 0 | 3.81 | 6.10 |
| ss_cold | 9.9 | 0.498 | 0 | 3.95 | 5.77 |
| ff_hot | 14.4 | 0.545 | 0 | 4.70 | 8.14 |
| ff_cold | 13.0 | 0.481 | 0 | 4.76 | 7.59 |

The other benches on it: tuning range 4.471 GHz (ff_hot) to 6.259 (ss_cold), overlap at least
43.6 %; drift -129 to +92 ppm/C on the channel bands (-128.8 at 4.8 GHz at ss_cold; the committed
single-device block gives -140.1 there in the same bench, build/i22/head_tuning_ss_cold, and -95.9
at ff_hot against -110.3 now). vref 0.517-0.560 V at the corners, slope +0.26 to +0.41 mV/C
(+0.24 to +0.43 before); gm*Rb 1.941-1.951 (1.890-1.905 before: the bench's 40-fin single diode
against the stacked core); the output currents' change from 0.2 to 0.5 V 5.4-6.3 % (18-23 %
before); vref within 1 % 0.22-0.45 us after the ramp starts (0.21-0.43 before; 0.32 at tt against
0.30). The model bench (build/i22/model_*) meets every row at every
corner: jitter 0.62-0.93 ps, bandwidth 7.28-12.81 MHz, phase margin 56.6-58.6 deg, cold start 11.92
/ 10.88 / 10.56 / 8.88 / 10.76 us at tt / ss_hot / ss_cold / ff_hot / ff_cold (13.0 at ss_hot in
the CI run of 47f71e0, 11.2 at tt: the row is met now, with 0.08 us of margin at tt), standby relock
0.125-0.16 us. The loop bench (build/i22/loop_*) locks at every corner, power 2.96-6.01 mW, reference
spur -75.9 dBc at worst (tt), model match 5.5-12.8 %. The start-up is slower: the pins' current is
within 1 % 75-107 ns after en at tt and ss (24-38 before; ng now carries 16 times the gate area), so
cp_vco's bias filter is 2.01 mV off at the multipliers' en at ss_hot against its 2 mV (blk_cp_vco_bias,
signoff/pending budget-bias-start).
