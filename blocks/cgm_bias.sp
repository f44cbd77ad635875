* cgm_bias: constant-gm bias with start-up, the bias currents of the loop, the ldo's reference and
* the vc_monitor thresholds.
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Bias currents):
*   en        in   0/vdd; high: on. Low: every current off (the mirror gate line pulled to vdd),
*                  the reference amplifier unbiased, vref falls.
*   ib_pump   out  constant-gm current sourced from vdd, 10 uA at tt (7.7-15.6 uA over corners),
*                  for gm_pump. Pin at 0.2-0.5 V into the consumer's diode-connected NMOS.
*   ib_sspd   out  10 uA at tt, a copy of the same current, for ss_pulser (and the sampler side)
*   ib_ldo    out  10 uA at tt, for the ldo's error amplifier
*   ib_buf    out  10 uA at tt, for out_buffer
*   ib_m375   out  10 uA at tt, for the x15 cp_mult (375 MHz) alone: one pin a multiplier (design
*                  review L1), so each ends the full copy in its own cp_pump diode
*   ib_m425   out  10 uA at tt, for the x17 cp_mult (425 MHz) alone
*   vref      out  0.53 V at 25 C with a positive slope that follows the process (blk_cgm_bias:
*                  0.528-0.534 V at 25 C at each process; +0.33 mV/C at ss_cold, +0.24 at ss_hot,
*                  +0.39 at tt, +0.43 at ff_hot, +0.39 at ff_cold; 0.518-0.562 V at the five
*                  corners), filtered: high impedance (5 Mohm), to be loaded by MOS gates only (the
*                  ldo's input pair)
*   vth_lo    out  0.220 V = 0.415 vref at tt, vc_monitor low threshold: the drift window's lower edge, 0.5 pF
*   vth_hi    out  0.430 V = 0.811 vref at tt, vc_monitor high threshold: the upper edge, 0.5 pF. The
*                  window 0.22-0.43 V is the flat top of the ring's Kv/f0 bell (design review W3;
*                  docs/failures/250: 0.185-0.465 V let the bandwidth run 6.3-14.8 MHz at tt). Both are
*                  fractions of vref, so they move with its slope (about +0.08 to +0.38 mV/C), as
*                  the ring's varactor bias (about vreg) moves the Kv bell whose edges they mark
*   vdd vss        supply 0.665-0.735 V, ground
* Budget (flaxlock architecture, Main loop and budget table): Gm*R1 within +-3 %, so gm*Rb of the
* reference device is held here (measured 1.890-1.905 over the five corners); vref 0.53 V within
* +-3 % at 25 C, with the slope that cancels the ring's drift (Main loop: Temperature; design
* review W2: ring + ldo + cgm_bias <= 150 ppm/C on the channel bands, aim 100; the tuning bench
* measures -112 to +78 ppm/C over the five corners); cgm_bias + vc_monitor + logic 0.7 mW, this
* block <= 0.2 mW with its six output currents (measured 84-183 uW).
* Bench: blk_cgm_bias (block deck); blk_ldo runs it as the ldo's source; in the loop: tuning, loop.
*
* What the pump must copy (constant-gm contract): the reference device is Nn1, an nmos_rvt at
* 0.25 uA per fin (40 fins at 10 uA, weak inversion). Its gm*Rb = 1.90 at every corner, with Rb the
* ideal resistor below ({rfac}, the loop filter's R1 type). ib_pump is the same current as Nn1's
* (same mirror, same fins as Npa); ending it in a diode-connected nmos_rvt at 0.25 uA/fin puts the
* pin at Nn1's gate voltage, so the copy is exact and any nmos_rvt at that density has gm = 1.90/Rb.
* A device of another type in weak inversion, at a copy of ib_pump, keeps gm*Rb within the ratio
* of its slope factor to nmos_rvt's.
*
* Structure.
* - Constant-gm core (beta multiplier in weak inversion): Nn1 (1x) and Nn2 (8x) share a gate; Rb
*   holds Nn2's source at n*UT*ln 8, so I = n*UT*ln(8)/Rb and gm(Nn1) = I/(n*UT) = ln(8)/Rb, free of
*   n, UT, mobility and threshold. A small amplifier (Na1/Na2, Nal1/Nal2, Nat) drives both PMOS
*   sources and holds Nn2's drain at Nn1's drain: the two PMOS then see the same Vsd and the two NMOS
*   nearly the same Vds, which takes the mirror ratio and the drain-induced barrier lowering out of
*   gm*Rb (without it gm*Rb moved +-5 % over the corners). Cpg makes pg the loop's dominant pole.
*   Start-up: while nd2 is low (core off or creeping), Nsd is off, sg follows en through Rsg and
*   Nsu pulls the PMOS gate line down; once the core runs, Nsd holds sg near 0 V and Nsu is off.
* - Reference: vref is a threshold difference plus a PTAT term, not a bandgap (the kit has no
*   bipolar device), plus a slope term whose size follows the process. Two PMOS of different
*   threshold flavour (sram and slvt) at equal current density form the input pair of a two-stage
*   amplifier; the loop holds the slvt gate (fb) at dVth = Vsg(sram) - Vsg(slvt) = 0.157 V above the
*   sram gate. That difference is set by the gate work functions and moves +-1 % over process and
*   0-100 C (both flavours shift alike; about +0.03 mV/C at 0-25 C, flat at 100 C). The sram gate
*   sits on a tap of Rb (Rbt of Rba + Rbt), at K * n*UT*ln 8 (K = 0.041: 2.3 mV at tt): the core's
*   PTAT voltage, taken with no mirror. The divider Rd1/Rd2 multiplies the sum by A = 3.37. Both are
*   ratios of resistors, so rfac cancels: A*(dVth + K*n*UT*ln 8) = 0.537 V at tt, +0.12 mV/C at
*   0 C and +0.03 at 100 C (the threshold difference's own curvature).
* - Slope that follows the process (design review W2). The slvt ring needs a steeper vreg at ff than
*   at ss (its Kvdd/f0 is 1.4-1.6 /V at ff, 2.0-2.3 /V at ss, for the same drift at a flat vreg), and
*   one process-independent PTAT slope left +-200 ppm/C at ss_cold and ff_hot (failure note on the
*   single PTAT slope). A small transconductor draws Io = It*tanh((va - fb)/(2 n UT)) out of fb, so
*   vraw = A*fb + Rd1*Io. va is a PTAT node (a copy of the core current in Rsa + Rsb) that crosses
*   fb near 40 C at every process (0.154 V at 25 C, 6 mV below fb), so the term is small at 25 C
*   (-2.5 to -5.5 mV by hand; vref keeps its level) and its slope is Rd1*It/(2 n UT) times d(va - fb)/dT
*   (+0.36 mV/C). It, the tail, is a process sensor:
*   Nms, an slvt NMOS in weak inversion with its gate on a tap of vraw (0.806 vraw, process-flat) and
*   its source on a PTAT node (xs), carries a current that goes as exp(-Vth/(n UT)): 167 / 276 /
*   419 nA at ss / tt / ff at 25 C (scratch operating points). Its gate-source voltage falls about as
*   fast as the slvt threshold (xs, 0.362 V at tt, rises 1.22 mV/C, the tap 0.19-0.35), so It
*   grows only 31-46 % from 25 to 100 C; Rdeg compresses that growth where It is largest (ff_hot).
*   Rd1 follows rfac, which the corners pair with the transistors (1.2 at ss, 0.8 at ff), so the
*   term's slope is 1.35x (0 C) to 2.1x (100 C) larger at ff than at ss, not the 2.5x of It
*   itself. The term adds +0.19-0.20 mV/C at ss, +0.27 at tt (25 C), +0.27 at ff_cold and +0.41 at
*   ff_hot (scratch operating points with and without it). Under resistors that do not follow the
*   transistors (ss with rfac 0.8, ff with 1.2; not a corner of the specification) the slope
*   moves with rfac: +0.18 mV/C at ss at 100 C, +0.58 at ff at 100 C (scratch).
*   The tap that feeds Nms's gate is a positive feedback (vraw up, It up, more drawn from fb when
*   va > fb, vraw up): its loop gain is small and Rdeg bounds It, so the block has one operating
*   point (its loop gain -0.20 at ff_cold to +0.21 at ff_hot; the same vref from nodesets of vraw
*   at 0.05 and 0.7 V at the four extreme corners; scratch operating points).
*   The transconductor is rvt (pair and mirror): with slvt devices their off leakage into fb at
*   100 C added +0.3 to +0.7 mV/C with the tail off (failure note on the slope term's leakage).
*   A separate divider from vraw gives the two thresholds (separate so that their filter capacitors
*   stay out of the amplifier's loop); it also holds Nms's gate tap (Rt2a/Rt2b split Rt2, so
*   vth_lo and vth_hi keep their fractions of vref).
*   Mismatch (benches/mismatch.py, 40 fixed-seed parts, CI run of 47f71e0, failure note 320): vref sigma 30.1-45.1 mV
*   over the five corners, not the 11.4 mV of the hand estimate: the core mirror's Npb and Npa and
*   the PTAT copy No7 (10 fins each) move the core current and its copy, which the slope term turns
*   into vref (Npb +11/-33 mV at +-1 sigma); then the reference pair and mirror (about 6 mV each) and
*   Nn1. vreg's +-3 % is not held at 3 sigma, and some parts miss 4.8 or 5.6 GHz (signoff/pending).
*   The slope term's two offsets also move the slope (scratch operating points with the offsets as
*   sources): the pair's 5 mV by 0.017-0.036 mV/C at 0 C, Nms's threshold (51 fins, 2.8 mV sigma) by
*   0.011-0.015 mV/C; about 0.02-0.04 mV/C sigma together, several tens of ppm/C of drift at ss_cold.
* - Filter: Rf*Cf = 50 us (corner 3 kHz) takes the amplifier's noise and its supply ripple off
*   vref: supply to vref -67 to -74 dB at 1 MHz in blk_ldo (-20 to -45 dB before the filter, 8-28 dB
*   less than without the slope term; its path from vdd was not traced further).
*   A PMOS (Nbp) shorts Rf for about 1 us after en rises (en delayed by Rde*Cde), so vref is
*   within 1 % 0.1-0.33 us after the supply has ramped, not after 5 tau.
*
.param cgm_rb=5.67k     $ gm-setting resistor: 10 uA at tt with ln(8) across it (R1's type)
.param cgm_ktap=0.041   $ Rb tap for vref's process-free PTAT part: +0.03 mV/C at vref with A = 3.37 (see Reference)
.param cgm_rsg=10meg    $ start-up sense pull-up: Nsd holds sg near 0 V once the core runs
.param cgm_rf=5meg      $ reference filter resistor: with cgm_cf, 3.2 kHz corner (0.9 nV/rtHz at 1 MHz)
.param cgm_cf=10p       $ reference filter capacitor, charged through the bypass at start-up
.subckt cgm_bias en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd vss
* --- constant-gm core
Npa ng pg vdd vdd pmos_rvt nfin=10        $ mirror into the reference diode: 1 uA/fin, Vsd near Npb's
Npb nd2 pg vdd vdd pmos_rvt nfin=10       $ same device into Nn2: equal currents, equal Vsd (amp)
Nn1 ng ng vss vss nmos_rvt nfin=40        $ reference device: 0.25 uA/fin, weak inversion
Nn2 nd2 ng nr vss nmos_rvt nfin=320       $ K = 8: n*UT*ln 8 = 58-72 mV across Rb
Rba nr nt {cgm_rb*(1-cgm_ktap)*rfac}      $ Rb = Rba + Rbt = cgm_rb sets gm(Nn1) = ln(8)/Rb (R1's type)
Rbt nt vss {cgm_rb*cgm_ktap*rfac}         $ tap K = Rbt/Rb: the PTAT term for vref, at the sram gate
* --- start-up: while the core is off (nd2 low) sg follows en and Nsu pulls the gate line down
Nsu pg sg vss vss nmos_rvt nfin=2         $ start-up pull on pg: tens of uA against Cpg's 1 pF
Nsd sg nd2 vss vss nmos_rvt nfin=2        $ releases the start-up once Nn2 conducts (nd2 up)
Rsg en sg {cgm_rsg*rfac}                  $ weak pull-up of sg from en: 70 nA, off with en
* --- core amplifier: holds nd2 at ng; output drives the PMOS gate line pg
Nat as ng vss vss nmos_rvt nfin=8         $ tail 2 uA (1/5 of Nn1), biased by the core itself
Na1 ad nd2 as vss nmos_slvt nfin=8        $ + input; slvt keeps the tail at 0.15 V from a 0.28 V input
Na2 pg ng as vss nmos_slvt nfin=8         $ - input; drain is the amplifier output pg
Nal1 ad ad vdd vdd pmos_rvt nfin=2        $ mirror load, diode side
Nal2 pg ad vdd vdd pmos_rvt nfin=2        $ mirror load, output side
Nen pg en vdd vdd pmos_rvt nfin=4         $ en low: pg to vdd, every PMOS of the block off
Cpg pg vdd {1p*cfac}                      $ dominant pole of the core loop (PM 68-75 deg, 7 deg without)
* --- outputs: same device as Npa, so ib_pump equals Nn1's current when its pin sits at ng
No1 ib_pump pg vdd vdd pmos_rvt nfin=10   $ constant-gm current for the pump, 10 uA at tt
No2 ib_sspd pg vdd vdd pmos_rvt nfin=10   $ 10 uA at tt
No3 ib_ldo pg vdd vdd pmos_rvt nfin=10    $ 10 uA at tt
No4 ib_buf pg vdd vdd pmos_rvt nfin=10    $ 10 uA at tt
No5 ib_m375 pg vdd vdd pmos_rvt nfin=10   $ 10 uA at tt, x15 multiplier's own pin (L1)
No6 ib_m425 pg vdd vdd pmos_rvt nfin=10   $ 10 uA at tt, x17 multiplier's own pin (L1)
* --- reference amplifier: threshold-difference input pair, NMOS common-source output stage
Nvt vs pg vdd vdd pmos_rvt nfin=32        $ tail 32 uA: 16 uA a side, 0.2 uA/fin in the pair
Nvb xo nt vs vs pmos_sram nfin=80         $ high-Vt input, gate on the Rb tap (PTAT); 80 fins: 2.2 mV sigma
Nva xd fb vs vs pmos_slvt nfin=80         $ low-Vt input at fb; equal density holds dVsg = dVth
Nvm1 xd xd vss vss nmos_slvt nfin=80      $ mirror diode (slvt: xo near 0.13 V keeps Nvb saturated)
Nvm2 xo xd vss vss nmos_slvt nfin=80      $ mirror output; first-stage output xo
Nvcs vraw xo vss vss nmos_slvt nfin=225   $ second stage, same density as the mirror at 45 uA
Nvl vraw pg vdd vdd pmos_rvt nfin=50      $ second-stage load 50 uA: charges Cf+C1 in 0.2 us
C1 vraw vss {6p*cfac}                     $ dominant pole at vraw: crossover 65-298 MHz, PM 56 deg (ff_cold) to 88 (loop broken at Nva, scratch)
Rd1 vraw fb {149.51k*rfac}                $ feedback divider: A = vraw/fb = 1 + Rd1/Rd2 = 3.37; Rd1*It sets the slope term
Rd2 fb vss {63.09k*rfac}                  $ 2.5 uA in the divider (fb about 0.159 V at tt)
Rt1 vraw vth_hi {40.07k*rfac}             $ threshold divider: vth_hi = 0.8110 vref (212 kohm in all)
Rt2a vth_hi xg {1.08k*rfac}               $ Rt2a + Rt2b = the 83.95 kohm between the thresholds
Rt2b xg vth_lo {82.87k*rfac}              $ xg = 0.806 vraw (0.43 V): Nms's gate, unchanged; vth_lo = 0.4151 vref
Rt3 vth_lo vss {88.0k*rfac}               $ 2.5 uA; kept out of the amplifier's feedback path
Cth1 vth_hi vss {0.5p*cfac}               $ holds the threshold against comparator kickback
Cth2 vth_lo vss {0.5p*cfac}               $ holds the threshold against comparator kickback
* --- slope that follows the process: tail It from a weak-inversion sensor, Io = It*tanh((va-fb)/2nUT) out of fb
No7 xs pg vdd vdd pmos_rvt nfin=10        $ copy of the core current (10 uA at tt) into the PTAT string: xs, xa follow n*UT*ln 8
Rsa xs xa {21.34k*rfac}                   $ xs = 0.362 V at tt, +1.22 mV/C: Nms's gate-source falls about as fast as its threshold
Rsb xa vss {15.72k*rfac}                  $ va = 0.154 V at tt: crosses fb near 40 C at each process, so the term is small at 25 C
Nms xm xg xsd vss nmos_slvt nfin=51       $ process sensor: weak inversion, 3-12 nA/fin, It ~ exp(-Vth/nUT); 51 fins: 2.8 mV sigma
Rdeg xsd xs {66k*rfac}                    $ degeneration: compresses It where it is largest (ff_hot) and bounds it (one operating point)
Npd xm xm vdd vdd pmos_rvt nfin=4         $ mirror of the sensor current to the tail
Nptl xt xm vdd vdd pmos_rvt nfin=4        $ tail It: 167/276/419 nA at ss/tt/ff, 25 C
Npp1 xq fb xt vdd pmos_rvt nfin=16        $ pair, fb side; rvt: slvt's off leakage into fb at 100 C was worse than the term
Npp2 fb xa xt vdd pmos_rvt nfin=16        $ pair, va side: drains into fb; 16 fins: 5 mV sigma offset
Nq1 xq xq vss vss nmos_rvt nfin=8         $ mirror diode of the fb side's current
Nq2 fb xq vss vss nmos_rvt nfin=8         $ mirror output: fb gets Io = I(Npp2) - I(Npp1)
* --- reference filter and its start-up bypass
Rf vraw vref {cgm_rf*rfac}                $ filter resistor, 50 us with Cf
Cf vref vss {cgm_cf*cfac}                 $ filter capacitor
Nbp vref end vraw vdd pmos_lvt nfin=8     $ shorts Rf while en_d is low (start-up, en low)
Rde en end {2meg*rfac}                    $ en delay for the bypass: opens about 1 us after en
Cde end vss {1p*cfac}                     $ en delay capacitor
* --- local wire loads
Cw_pg pg vss {cw}                         $ local wire load
Cw_ng ng vss {cw}                         $ local wire load
Cw_nd2 nd2 vss {cw}                       $ local wire load
Cw_nr nr vss {cw}                         $ local wire load
Cw_nt nt vss {cw}                         $ local wire load
Cw_as as vss {cw}                         $ local wire load
Cw_ad ad vss {cw}                         $ local wire load
Cw_vs vs vss {cw}                         $ local wire load
Cw_xo xo vss {cw}                         $ local wire load
Cw_xd xd vss {cw}                         $ local wire load
Cw_vraw vraw vss {cw}                     $ local wire load
Cw_fb fb vss {cw}                         $ local wire load
Cw_end end vss {cw}                       $ local wire load
Cw_sg sg vss {cw}                         $ local wire load
Cw_xs xs vss {cw}                         $ local wire load
Cw_xa xa vss {cw}                         $ local wire load
Cw_xsd xsd vss {cw}                       $ local wire load
Cw_xm xm vss {cw}                         $ local wire load
Cw_xt xt vss {cw}                         $ local wire load
Cw_xq xq vss {cw}                         $ local wire load
Cw_xg xg vss {cw}                         $ local wire load
.ends cgm_bias
