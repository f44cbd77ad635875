# 321 cgm_bias: the slope term's offsets, through the sensor's tap on vraw, hold vraw at the supply

**What failed.** Two parts of a 40-part draw at ff_hot (a draw other than the mismatch bench's
fixed seeds) read vref 0.714 V and 0.707 V against 0.560 V nominal: vraw sat at the supply, and
band 0 at vctrl 0.15 V ran above 5.0 GHz, so 4.8 GHz was not reached. The offsets of the slope
term's seven devices alone (Nms, Npd, Nptl, Npp1, Npp2, Nq1, Nq2; nothing elsewhere) reproduce both
parts; they are the mismatch bench's fixed cases a and b (row mismatch_cases). On the block of
commit af2e5ed, `python3 benches/mismatch.py --corner ff_hot` (run folder build/i28/mm_fault_ff_hot):
case a vref 0.7021 V, band 0 at 5.011 GHz; case b 0.6954 V, 5.00 GHz; case_misses 2. The 40
fixed-seed parts there: vreg sigma 15.2 mV, none missing. Operating points of the cases at the five
corners (scratch, build/i28/scratch/base_*): vref moves +33.9 / +33.6 / +17.6 / +142.3 / +28.0 mV
(case a) and +12.4 / +28.9 / +3.8 / +135.6 / +5.7 mV (case b) at tt / ss_hot / ss_cold / ff_hot /
ff_cold.

**Cause.** Two things together. (1) The slope term's devices were single and small (Nq1/Nq2 8
fins, Npp1/Npp2 16, Npd/Nptl 4) and work in weak inversion, where a mirror's current ratio moves by
exp(dVth/(n UT)): case b's 23 mV between Nq1 and Nq2 is a ratio of 1.75. (2) Nms, the process
sensor that sets the tail It, had its gate on a tap of vraw (0.744 vraw). The term adds Rd1*Io to
vraw and Io = It*tanh(x), so vraw up raised It and, with x > 0, Io: a positive feedback whose gain
approaches 0.744*Rd1/Rdeg*tanh(x) (about 3.7 tanh(x)) once Rdeg sets It. An offset that drives
tanh(x) towards 1 at ff_hot, where It is largest, runs vraw to the supply. With Nms's gate on an
ideal source at its nominal voltage (scratch, build/i28/scratch/fixxg_*), the same offsets move vref
+24.8 / +20.9 / +16.7 / +37.1 / +25.0 mV (case a): the feedback made ff_hot's +37 mV into +142.

**Attempt 1 (not landed): the sensor's gate off vraw.** Nms's gate on xgt = fb + 0.668 (xc - fb),
a 10 Mohm divider between fb (held by the reference amplifier, so free of the term) and xc, the gate
of a replica of the reference diode on its own copy of the core current (CTAT); its source through
Rdeg 20 k on a PTAT tap of Rsa; the slope term's pair, mirror and tail mirror stacks of four; Rsa,
Rsb, Rd2, Rdeg and the divider's ratio fitted (Nelder-Mead) to the committed block's vref and
slope at tt 25 C and at ss and ff at 0 and 100 C (slopes within +0.008 / -0.002 / -0.015 / -0.004
mV/C of it; scratch, build/i28/scratch, block kept as build/i28/attempt1_cgm_bias.sp). What it did:
- No path from vraw to It is left, and both cases are met at every corner: case a moves vref +27.8 /
  +34.1 / +20.5 / +40.8 / +24.7 mV at tt / ss_hot / ss_cold / ff_hot / ff_cold (4.8 GHz is reached
  up to about +50 mV at ff_cold and +75 mV at ff_hot; scratch ring runs over vreg, build/i28/scratch).
- The reference amplifier's phase margin rose by 1.1-2.7 deg (the tap's feedback is gone) and the
  core loop's held.
- But the 40 parts' vref sigma rose: 15.8 / 9.0 / 16.2 / 11.3 / 18.8 mV
  (`python3 benches/mismatch.py --corner C`, build/i28/mismatch2_*), so with sigma's upper bound
  the 3 sigma ends miss at ss_cold (band 31 at 5.28 GHz) and ff_cold (band 0 at 4.93 GHz). One
  device at a time at +-1 sigma (tt, scratch): Nms (16 fins) moves vref 5.5 mV, each member of Npb
  5.5 and of No7 4.3 (the committed block: 4.2 and 2.9), each member of the stacked Npd/Nptl 2.5.
  Without vraw's feedback the sensor has less process spread (ff/ss 1.7 against 2.2), and the fit
  reached the committed slopes only with va well below fb at 25 C, where Io is near -It: every error
  of It, and so of the core current that sets xc and the PTAT tap, goes into vref about four times
  as much as before.
- A first form of it took the CTAT from ng itself, through the divider: that current held ng low
  enough at start-up that Npb outran Nn2, nd2 rose and the start-up let go, and 7 of 40 parts at
  ss_cold read vref near 0 V (build/i28/mismatch_ss_cold). The replica diode xc cured that.
- Stacking only the slope term's devices on the committed topology moved the slope at 100 C by up
  to -0.09 mV/C (ff) and left the feedback: case a still read +128 mV at ff_hot.
What would mend it: a gate for Nms that is free of the term and carries the process spread the
feedback used to supply, or an injection point for Io above a tap of Rd1 that the term does not move
(the transconductor's output then sits near 0.4 V, above the rvt pair's tail: an NMOS pair or a
folded output). Not built in this session.

**Attempt 2 (not landed): each stack's inner net its wire load.** The specification gives every
local net 0.15 fF; the 45 nets inside cgm_bias's stacks had none. With them (and Cpg 1.04 pF, Cff
118 fF, which kept both loops at or above their former margins: core 19.2-23.3 deg, reference
amplifier 5.4-50.8 deg): the model bench's mm_vco run stopped at 4.6 ns at ss_cold (timestep too
small at ng; it ran through with 10 Gohm on every node), and then the cold start read 12.80 us at
ss_cold and 18.44 us at ff_cold against 12 (one case of 384 at ff_cold, band 13, channel 12, from
the rail; 10.56 and 10.76 before; `signoff sim signoff/flaxlock.toml model --corner C`, build/i28/
model and build/i28/model_ssc). With Cpg and Cff as they were, mm_vco stopped at ff_cold even with
10 Gohm (build/i28/model_ffc_c1). The tuning bench on it: drift -134 to +97 ppm/C (build/i28/
tuning). Which of the loads moves the cold start was not found; the block keeps its nets without
them (signoff/pending, wire-stack-nets).

**The block deck's own failure.** With those loads blk_cgm_bias's en-low transient stopped at
70-110 ns (timestep too small at sg, ng or nn2_1) at tt, ss_cold and ff_cold, on the committed
block as well. That run began from the operating point while its supply sources still held their
start-up ramps, so t = 0 was a step of the supply to 0 V and the run was a start-up. Fix (landed):
the en-low run holds both supplies at vdd; the ramps are set back for the start-up run. Its
figures off_ib_na and off_vref_mv are now of en low alone (blk_cgm_bias, build/i28/blk_head).

**What landed with this note.** The mismatch bench's fixed cases and sigma's upper bound (row
mismatch_cases, not met at ff_hot; mismatch_low_3s, with that sigma, not met at ff_cold: band 0 at
4.815 GHz, build/i28/mm_final_ff_cold, run on the block with attempt 2's loads, whose operating points
are the committed block's); the block deck's fix; the block header's statements on both
loops' phase margins (Tian's double injection on the committed block, scratch AC runs, build/i28/
scratch: core 19.1-23.2 deg, reference amplifier 5.4-50.8 deg). The circuit is as before.
The CI run (`.ci/run`, clean clone, empty HOME) of commit 4842742 gave the same mismatch figures:
mismatch_cases 2 at ff_hot and 0 at the other corners, mismatch_low_3s 4.815 GHz at ff_cold,
mismatch_high_3s 5.641 GHz at ss_cold; SIGNOFF OPEN, make test exit 0 after 73 minutes.

**Attempt 3 (not landed): Io into a tap of Rd1 that the term does not move, the sensor's gate
off vraw.** Rd1 split into Rd1a (vraw to p) and Rd1b (p to fb); the pair's va-side drain and the
mirror's output on p, so vraw = A*fb - Rd1a*Io while p = fb*(1 + Rd1b/Rd2) (0.206 V) is held by the
loop and carries none of the term. Nms's gate on xg = 0.593 vs + 0.053 vraw (vs, the reference
pair's tail: free of the term, the same at ss and ff within 1 mV, -0.56 mV/C), its source through
Rdeg 23 k on xs (0.160 V); the pair sram (xt - p >= 0.10 V at ss_hot) and a stack of 4 x 64, the
mirror 4 x 32, Npd/Nptl 4 x 16; a third mirror output Nq3 (4 x 128) draws four times the fb-side
current out of va, so that the crossing comes later at ff than at ss (without it the fit could
not give ss_cold its slope and ff_hot its hot slope at once). Rsa, Rsb, Rdeg, Rd1a, Rd2 and xg's
shares fitted by Levenberg-Marquardt on scratch operating points to the committed block's vref at
the five corners and to its local slopes less the shifts that centre the tuning bench's drift
(build/i28/scratch; block kept as build/i28/attempt3_cgm_bias.sp, not committed). The loop gain
left from vraw to It is at most 0.07. What it did (`python3 benches/<bench>.py --corner C` by
hand, run folders build/i28/mm_new_*, tun2_*, model_new, model_noload, blk_new):
- Both fixed cases met at every corner (case_misses 0 at all five): at ff_hot case a vref +45.6 mV,
  b +37.5 mV, band 0 at 4.683 / 4.650 GHz.
- vref sigma 10.0 / 5.5 / 8.8 / 8.3 / 13.3 mV at tt / ss_hot / ss_cold / ff_hot / ff_cold (10.2 /
  7.1 / 9.9 / 14.4 / 13.0 before): f_high_3s 5.748 GHz at ss_cold, f_low_3s 4.635 at ff_hot, but
  4.811 GHz at ff_cold (sigma_hi 16.9 mV), so mismatch_low_3s is still not met there. At ff_cold the
  core mirror Npb (4.1-5.9 mV a member at 1 sigma) and No7 (3.3-4.4) lead (`--sensitivity`,
  build/i28/mm_sens_ff_cold): their current errors move va and xs, the slope term's inputs.
- Tuning (five corners): range and overlap as before (4.468-6.262 GHz, 44.05 %), drift at most
  137 ppm/C (tt; -123 at ss_cold, -120 at ff_hot), within the 150 of design review W2.
- Reference amplifier's margin 11.4 / 51.9 / 8.1 / 49.7 / 6.0 deg (up 0.3-1.4), core loop's as
  before (19.64 deg at ff_cold with the inner nets' wire loads, 19.69 without).
- But the model bench's cold start: 11.56 / 11.96 / 17.12 / 15.76 / 16.0 us at tt / ss_hot /
  ss_cold / ff_hot / ff_cold (1-4 cases of 384 over 12 us a corner; 10.56-11.92 before), and with
  the 66 inner nets' wire loads mm_vco stopped at ss_cold (timestep too small at pg) and ff_hot
  read 15.72 us. blk_cgm_bias's start-up run stopped at ff_cold (timestep too small at ad, 85 ns).
  The cold start row and the block deck would fall where they now hold, so the block is not landed.
  Why the cold start's few slow cases follow these DC changes (vref 2.5 mV lower at ff_cold, 2 mV
  higher at ss_cold) is not traced.
Found on the way, and landed: the tuning bench accepted an initial solution that broke a trk line's
own divider (failure note 322).
