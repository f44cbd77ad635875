* cgm_bias: constant-gm bias with start-up, the bias currents of the loop, the ldo's reference and
* the vc_monitor thresholds.
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Bias currents):
*   en        in   0/vdd; high: on. Low: every current off (the mirror gate line pulled to vdd),
*                  the reference amplifier unbiased, vref falls.
*   ib_pump   out  constant-gm current sourced from vdd, 10 uA at tt (7.8-15.7 uA over corners),
*                  for gm_pump. Pin at 0.2-0.5 V into the consumer's diode-connected NMOS.
*   ib_sspd   out  10 uA at tt, a copy of the same current, for ss_pulser (and the sampler side)
*   ib_ldo    out  10 uA at tt, for the ldo's error amplifier
*   ib_buf    out  10 uA at tt, for out_buffer
*   ib_m375   out  10 uA at tt, for the x15 cp_mult (375 MHz) alone: one pin a multiplier (design
*                  review L1), so each ends the full copy in its own cp_pump diode
*   ib_m425   out  10 uA at tt, for the x17 cp_mult (425 MHz) alone
*   vref      out  0.53 V at 25 C with a positive slope that follows the process (blk_cgm_bias,
*                  build/i22: 0.527-0.534 V at 25 C at each process; +0.33 mV/C at ss_cold, +0.26
*                  at ss_hot, +0.39 at tt, +0.41 at ff_hot, +0.39 at ff_cold; 0.517-0.560 V at the
*                  five corners), filtered: high impedance (5 Mohm), to be loaded by MOS gates only (the
*                  ldo's input pair)
*   vth_lo    out  0.220 V = 0.415 vref at tt, vc_monitor low threshold: the drift window's lower edge, 0.5 pF
*   vth_hi    out  0.430 V = 0.811 vref at tt, vc_monitor high threshold: the upper edge, 0.5 pF. The
*                  window 0.22-0.43 V is the flat top of the ring's Kv/f0 bell (design review W3;
*                  docs/failures/250: 0.185-0.465 V let the bandwidth run 6.3-14.8 MHz at tt). Both are
*                  fractions of vref, so they move with its slope (about +0.11 to +0.33 mV/C), as
*                  the ring's varactor bias (about vreg) moves the Kv bell whose edges they mark
*   vdd vss        supply 0.665-0.735 V, ground
* Budget (flaxlock architecture, Main loop and budget table): Gm*R1 within +-3 %, so gm*Rb of the
* reference device is held here (measured 1.941-1.951 over the five corners); vref 0.53 V within
* +-3 % at 25 C, with the slope that cancels the ring's drift (Main loop: Temperature; design
* review W2: ring + ldo + cgm_bias <= 150 ppm/C on the channel bands, aim 100; the tuning bench
* measures -129 to +92 ppm/C over the five corners, build/i22); cgm_bias + vc_monitor + logic
* 0.7 mW, this block <= 0.2 mW with its six output currents (measured 82-185 uW).
* Bench: blk_cgm_bias (block deck); blk_ldo runs it as the ldo's source; in the loop: tuning, loop.
*
* What the pump must copy (constant-gm contract): the reference device is Nn1, an nmos_rvt at
* 0.25 uA per fin (40 fins at 10 uA, weak inversion; a stack of four 160-fin devices here). An
* nmos_rvt at that density and at ib_pump has gm*Rb = 1.95 at every corner (1.941-1.951), with Rb
* the ideal resistor below ({rfac}, the loop filter's R1 type). ib_pump is 1.01 x Nn1's current
* (No1's stack, as Npa's with two devices a fin wider, keeps the pin current of the single-device
* mirror before the stacks); ending it in a diode-connected nmos_rvt at 0.25 uA/fin puts the pin
* within 3 mV of Nn1's gate, so any nmos_rvt at that density has gm = 1.95/Rb.
* A device of another type in weak inversion, at a copy of ib_pump, keeps gm*Rb within the ratio
* of its slope factor to nmos_rvt's.
*
* Structure.
* - Constant-gm core (beta multiplier in weak inversion): Nn1 (1x) and Nn2 (8x) share a gate; Rb
*   holds Nn2's source at n*UT*ln 8, so I = n*UT*ln(8)/Rb and gm(Nn1) = I/(n*UT) = ln(8)/Rb, free of
*   n, UT, mobility and threshold. A small amplifier (Na1/Na2, Nal1/Nal2, Nat) drives both PMOS
*   sources and holds Nn2's drain at Nn1's drain: the two PMOS then see the same Vsd and the two NMOS
*   nearly the same Vds, which takes the mirror ratio and the drain-induced barrier lowering out of
*   gm*Rb (without it gm*Rb moved +-5 % over the corners). Cpg makes pg the loop's dominant pole:
*   the core loop's phase margin is 20.0 / 23.0 / 19.1 / 23.2 / 19.7 deg at tt / ss_hot / ss_cold /
*   ff_hot / ff_cold, crossing 55-101 MHz (loop gain by Tian's double injection, broken between the
*   amplifier's output and every gate on pg, cgm_bias into the ldo with the mismatch bench's loads;
*   scratch AC runs, build/i28/scratch).
*   Start-up: while nd2 is low (core off or creeping), Nsd is off, sg follows en through Rsg and
*   Nsu pulls the PMOS gate line down; once the core runs, Nsd holds sg near 0 V and Nsu is off.
* - Reference: vref is a threshold difference plus a PTAT term, not a bandgap (the kit has no
*   bipolar device), plus a slope term whose size follows the process. Two PMOS of different
*   threshold flavour (sram and slvt) at equal current density form the input pair of a two-stage
*   amplifier; the loop holds the slvt gate (fb) at dVth = Vsg(sram) - Vsg(slvt) = 0.157 V above the
*   sram gate. That difference is set by the gate work functions and moves +-1 % over process and
*   0-100 C (both flavours shift alike; about +0.03 mV/C at 0-25 C, flat at 100 C). The sram gate
*   sits on a tap of Rb (Rbt of Rba + Rbt), at K * n*UT*ln 8 (K = 0.041: 2.3 mV at tt): the core's
*   PTAT voltage, taken with no mirror. The divider Rd1/Rd2 multiplies the sum by A = 3.42. Both are
*   ratios of resistors, so rfac cancels: A*(dVth + K*n*UT*ln 8) = 0.545 V at tt; without the slope
*   term's tail, vref rises +0.12 to +0.13 mV/C at 0 C and +0.06 to +0.08 at 100 C (the threshold
*   difference's own curvature; scratch operating points, build/i22/scratch).
* - Slope that follows the process (design review W2). The slvt ring needs a steeper vreg at ff than
*   at ss (its Kvdd/f0 is 1.4-1.6 /V at ff, 2.0-2.3 /V at ss, for the same drift at a flat vreg), and
*   one process-independent PTAT slope left +-200 ppm/C at ss_cold and ff_hot (failure note on the
*   single PTAT slope). A small transconductor draws Io = It*tanh((va - fb)/(2 n UT)) out of fb, so
*   vraw = A*fb + Rd1*Io. va is a PTAT node (a copy of the core current in Rsa + Rsb) that crosses
*   fb near 70 C at every process (0.141 V at 25 C, 18 mV below fb), so at 25 C the term takes 11
*   to 17 mV off vref (Rd2 sets the level with it), and its slope is Rd1*It/(2 n UT) times
*   d(va - fb)/dT (+0.39 mV/C) near the crossing. It, the tail, is a process sensor:
*   Nms, an slvt NMOS in weak inversion with its gate on a tap of vraw (0.744 vraw, process-flat) and
*   its source on a PTAT node (xs), carries a current that goes as exp(-Vth/(n UT)): 172 / 269 /
*   395 nA at ss / tt / ff at 25 C. Its gate-source voltage falls about as fast as the slvt
*   threshold (xs, 0.347 V at 25 C, rises 1.04 mV/C), so It grows only 15-31 % from 25 to 100 C;
*   Rdeg compresses that growth where It is largest (ff_hot).
*   Rd1 follows rfac, which the corners pair with the transistors (1.2 at ss, 0.8 at ff), so the
*   term's slope is 1.35x (0 C) to 1.9x (100 C) larger at ff than at ss, not the 2.3x of It
*   itself. The term adds +0.18-0.20 mV/C at ss, +0.27 at tt (25 C), +0.27 at ff_cold and +0.35 at
*   ff_hot (operating points with and without its tail). Under resistors that do not follow the
*   transistors (ss with rfac 0.8, ff with 1.2; not a corner of the specification) the slope
*   moves with rfac: +0.18 mV/C at ss at 100 C, +0.58 at ff at 100 C. (Scratch operating points,
*   build/i22/scratch.)
*   The tap that feeds Nms's gate is a positive feedback (vraw up, It up, more drawn from fb when
*   va > fb, vraw up) whose gain approaches 0.744*Rd1/Rdeg*tanh((va-fb)/2nUT), about 3.7 tanh, once
*   Rdeg sets It. Offsets on the slope term's own devices that drive tanh towards 1 where It is
*   largest run vraw to the supply: the mismatch bench's fixed cases a and b read vref 0.70 V at
*   ff_hot (failure note 321; not mended, signoff/pending).
*   The transconductor is rvt (pair and mirror): with slvt devices their off leakage into fb at
*   100 C added +0.3 to +0.7 mV/C with the tail off (failure note on the slope term's leakage).
*   A separate divider from vraw gives the two thresholds (separate so that their filter capacitors
*   stay out of the amplifier's loop); it also holds Nms's gate tap (Rt2a/Rt2b split Rt2, so
*   vth_lo and vth_hi keep their fractions of vref).
* - The reference amplifier's loop (broken between fb's network and Nva's gates, the same method):
*   phase margin 10.8 / 50.8 / 7.8 / 48.4 / 5.4 deg at tt / ss_hot / ss_cold / ff_hot / ff_cold,
*   crossing 189-480 MHz. After 20 nA drawn from fb in a 1 ns step, fb rings at 345 / 274 / 467 MHz
*   at tt / ss_cold / ff_cold and loses only a quarter to a third of its amplitude each cycle at
*   ff_cold; at the hot corners it settles without ringing (scratch transients, build/i28/scratch).
*   It is stable at each corner run, with little margin at the cold corners.
* - Matching. vref sets vreg, the ring's supply, so its mismatch moves the whole tuning range. A
*   mirror error moves the core current and its copy into the PTAT string (No7), and the slope term
*   turns that into vref; so the core mirror (Npa, Npb), every copy on pg, Nn1/Nn2 and the reference
*   pair and mirror (Nva, Nvb, Nvm1, Nvm2) are stacks of four: four N-fin devices in series have
*   about the W/L of one N/4-fin device and the area of 4N fins, so a quarter of its threshold
*   offset; the copies keep their ratios to the stacked core. Mismatch (benches/mismatch.py, 40
*   fixed-seed parts a corner, 20 mV/sqrt(nfin) on every device of this block and the ldo;
*   build/i22/mismatch_*): vref sigma
*   10.2 / 7.1 / 9.9 / 14.4 / 13.0 mV at tt / ss_hot / ss_cold / ff_hot / ff_cold (30-45 mV with
*   single 10-fin mirrors: failure note 320). Not simulated on these stacks: the slope term's two
*   offsets move the slope too (before them, by hand: about 0.02-0.04 mV/C sigma, several tens of
*   ppm/C of drift at ss_cold).
*   The stacks' inner nodes have no DC path but leakage while en is low, and an operating point with
*   en low fails at the cold corners: blk_cgm_bias reaches that state by a transient, and
*   blk_cp_vco_bias, whose runs start with the bias off, puts 10 Gohm on every node. With en high,
*   the .nodeset on pg starts Newton on the running state (failure note 320).
* - Filter: Rf*Cf = 50 us (corner 3 kHz) takes the amplifier's noise and its supply ripple off
*   vref: supply to vref -69 to -74 dB at 1 MHz in blk_ldo (-27 to -35 dB before the filter;
*   build/i22/blk_ldo_*).
*   A PMOS (Nbp) shorts Rf for about 1 us after en rises (en delayed by Rde*Cde), so vref is
*   within 1 % 0.12-0.35 us after the supply has ramped (blk_cgm_bias), not after 5 tau.
*
.param cgm_rb=5.755k    $ gm-setting resistor: 10 uA at tt with ln(8) across it (R1's type; the stacked Nn1/Nn2's slope factor)
.param cgm_ktap=0.041   $ Rb tap for vref's process-free PTAT part: +0.03 mV/C at vref with A = 3.42 (see Reference)
.param cgm_rsg=10meg    $ start-up sense pull-up: Nsd holds sg near 0 V once the core runs
.param cgm_rf=5meg      $ reference filter resistor: with cgm_cf, 3.2 kHz corner (0.9 nV/rtHz at 1 MHz)
.param cgm_cf=10p       $ reference filter capacitor, charged through the bypass at start-up
.subckt cgm_bias en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd vss
* operating point: the core also balances with no current at all, and with the stacks off Newton
* fails at the cold corners; pg held near its running value (0.33-0.44 V) starts it on the running
* state (failure note 320). Newton releases the node after its first solution.
.nodeset v(pg)=0.35
* --- constant-gm core
Npa1 ng pg npa_1 vdd pmos_rvt nfin=47     $ mirror into the reference diode: 4 x 47 fins, the W/L of 12 fins, keeps pg within 0.5 mV of the 10-fin single's
Npa2 npa_1 pg npa_2 vdd pmos_rvt nfin=47  $ stack
Npa3 npa_2 pg npa_3 vdd pmos_rvt nfin=47  $ stack
Npa4 npa_3 pg vdd vdd pmos_rvt nfin=47    $ stack
Npb1 nd2 pg npb_1 vdd pmos_rvt nfin=47    $ same stack into Nn2: equal currents, equal Vsd (amp); its mismatch set vref's worst spread
Npb2 npb_1 pg npb_2 vdd pmos_rvt nfin=47  $ stack
Npb3 npb_2 pg npb_3 vdd pmos_rvt nfin=47  $ stack
Npb4 npb_3 pg vdd vdd pmos_rvt nfin=47    $ stack
Nn11 ng ng nn1_1 vss nmos_rvt nfin=160    $ reference device, 4 x 160 fins: the W/L of 40 (0.25 uA/fin, weak inversion), 16x the area
Nn12 nn1_1 ng nn1_2 vss nmos_rvt nfin=160 $ stack
Nn13 nn1_2 ng nn1_3 vss nmos_rvt nfin=160 $ stack
Nn14 nn1_3 ng vss vss nmos_rvt nfin=160   $ stack
Nn21 nd2 ng nn2_1 vss nmos_rvt nfin=1280  $ K = 8: n*UT*ln 8 = 58-72 mV across Rb
Nn22 nn2_1 ng nn2_2 vss nmos_rvt nfin=1280 $ stack
Nn23 nn2_2 ng nn2_3 vss nmos_rvt nfin=1280 $ stack
Nn24 nn2_3 ng nr vss nmos_rvt nfin=1280   $ stack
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
Cpg pg vdd {1p*cfac}                      $ dominant pole of the core loop: phase margin 19.1-23.2 deg (see Structure)
* --- outputs: same device as Npa, so ib_pump equals Nn1's current when its pin sits at ng
No11 ib_pump pg no1_1 vdd pmos_rvt nfin=48 $ constant-gm current for the pump, 10 uA at tt: 1.016 x the core's, as the 10-fin single gave at its pin
No12 no1_1 pg no1_2 vdd pmos_rvt nfin=48  $ stack
No13 no1_2 pg no1_3 vdd pmos_rvt nfin=47  $ stack
No14 no1_3 pg vdd vdd pmos_rvt nfin=47    $ stack
No21 ib_sspd pg no2_1 vdd pmos_rvt nfin=45 $ 10 uA at tt (0.93 x the core's at its 0.35 V pin, as before)
No22 no2_1 pg no2_2 vdd pmos_rvt nfin=45  $ stack
No23 no2_2 pg no2_3 vdd pmos_rvt nfin=44  $ stack
No24 no2_3 pg vdd vdd pmos_rvt nfin=44    $ stack
No31 ib_ldo pg no3_1 vdd pmos_rvt nfin=46 $ 10 uA at tt (0.95 x the core's at the ldo's pin, as before)
No32 no3_1 pg no3_2 vdd pmos_rvt nfin=45  $ stack
No33 no3_2 pg no3_3 vdd pmos_rvt nfin=45  $ stack
No34 no3_3 pg vdd vdd pmos_rvt nfin=45    $ stack
No41 ib_buf pg no4_1 vdd pmos_rvt nfin=46 $ 10 uA at tt (0.95 x the core's, as before)
No42 no4_1 pg no4_2 vdd pmos_rvt nfin=45  $ stack
No43 no4_2 pg no4_3 vdd pmos_rvt nfin=45  $ stack
No44 no4_3 pg vdd vdd pmos_rvt nfin=45    $ stack
No51 ib_m375 pg no5_1 vdd pmos_rvt nfin=46 $ 10 uA at tt, x15 multiplier's own pin (L1)
No52 no5_1 pg no5_2 vdd pmos_rvt nfin=45  $ stack
No53 no5_2 pg no5_3 vdd pmos_rvt nfin=45  $ stack
No54 no5_3 pg vdd vdd pmos_rvt nfin=45    $ stack
No61 ib_m425 pg no6_1 vdd pmos_rvt nfin=46 $ 10 uA at tt, x17 multiplier's own pin (L1)
No62 no6_1 pg no6_2 vdd pmos_rvt nfin=45  $ stack
No63 no6_2 pg no6_3 vdd pmos_rvt nfin=45  $ stack
No64 no6_3 pg vdd vdd pmos_rvt nfin=45    $ stack
* --- reference amplifier: threshold-difference input pair, NMOS common-source output stage
Nvt vs pg vdd vdd pmos_rvt nfin=32        $ tail 32 uA: 16 uA a side, 0.2 uA/fin in the pair
Nvb1 xo nt nvb_1 vs pmos_sram nfin=320    $ high-Vt input, gate on the Rb tap (PTAT); 4 x 320 fins, the W/L of 80: 0.56 mV sigma
Nvb2 nvb_1 nt nvb_2 vs pmos_sram nfin=320 $ stack
Nvb3 nvb_2 nt nvb_3 vs pmos_sram nfin=320 $ stack
Nvb4 nvb_3 nt vs vs pmos_sram nfin=320    $ stack
Nva1 xd fb nva_1 vs pmos_slvt nfin=320    $ low-Vt input at fb; the same stack, so equal density holds dVsg = dVth
Nva2 nva_1 fb nva_2 vs pmos_slvt nfin=320 $ stack
Nva3 nva_2 fb nva_3 vs pmos_slvt nfin=320 $ stack
Nva4 nva_3 fb vs vs pmos_slvt nfin=320    $ stack
Nvm11 xd xd nvm1_1 vss nmos_slvt nfin=320 $ mirror diode (slvt: xo near 0.13 V keeps Nvb saturated); 4 x 320 fins, the W/L of 80
Nvm12 nvm1_1 xd nvm1_2 vss nmos_slvt nfin=320 $ stack
Nvm13 nvm1_2 xd nvm1_3 vss nmos_slvt nfin=320 $ stack
Nvm14 nvm1_3 xd vss vss nmos_slvt nfin=320 $ stack
Nvm21 xo xd nvm2_1 vss nmos_slvt nfin=320 $ mirror output; first-stage output xo
Nvm22 nvm2_1 xd nvm2_2 vss nmos_slvt nfin=320 $ stack
Nvm23 nvm2_2 xd nvm2_3 vss nmos_slvt nfin=320 $ stack
Nvm24 nvm2_3 xd vss vss nmos_slvt nfin=320 $ stack
Nvcs vraw xo vss vss nmos_slvt nfin=225   $ second stage, same density as the mirror at 45 uA
Nvl vraw pg vdd vdd pmos_rvt nfin=50      $ second-stage load 50 uA: charges Cf+C1 in 0.2 us
C1 vraw vss {6p*cfac}                     $ dominant pole at vraw: after a 20 nA step out of fb vraw overshoots 0-6 %, fb rings (see Structure)
Rd1 vraw fb {149.51k*rfac}                $ feedback divider: A = 1 + Rd1/Rd2 = 3.42; Rd1*It sets the slope term
Rd2 fb vss {61.84k*rfac}                  $ 2.5 uA in the divider (fb about 0.159 V at tt); sets vref's level with the slope term
Cff vraw fb {120f*cfac}                   $ across Rd1: its zero offsets the pole of Rd1||Rd2 with the stacked Nva's gate; without it the amplifier rings at tt and the cold corners
Rt1 vraw vth_hi {40.07k*rfac}             $ threshold divider: vth_hi = 0.8110 vref (212 kohm in all)
Rt2a vth_hi xg {14.28k*rfac}              $ Rt2a + Rt2b = the 83.95 kohm between the thresholds
Rt2b xg vth_lo {69.67k*rfac}              $ xg = 0.744 vraw (0.39 V at tt): Nms's gate; vth_lo = 0.4151 vref
Rt3 vth_lo vss {88.0k*rfac}               $ 2.5 uA; kept out of the amplifier's feedback path
Cth1 vth_hi vss {0.5p*cfac}               $ holds the threshold against comparator kickback
Cth2 vth_lo vss {0.5p*cfac}               $ holds the threshold against comparator kickback
* --- slope that follows the process: tail It from a weak-inversion sensor, Io = It*tanh((va-fb)/2nUT) out of fb
No71 xs pg no7_1 vdd pmos_rvt nfin=46     $ copy of the core current into the PTAT string: xs, xa follow n*UT*ln 8 (a stack copies it PTAT)
No72 no7_1 pg no7_2 vdd pmos_rvt nfin=46  $ stack
No73 no7_2 pg no7_3 vdd pmos_rvt nfin=45  $ stack
No74 no7_3 pg vdd vdd pmos_rvt nfin=45    $ stack
Rsa xs xa {20.94k*rfac}                   $ xs: Nms's gate-source falls about as fast as its threshold
Rsb xa vss {14.39k*rfac}                  $ va: crosses fb near 70 C at each process (18 mV below it at 25 C)
Nms xm xg xsd vss nmos_slvt nfin=64       $ process sensor: weak inversion, It ~ exp(-Vth/nUT); 64 fins: 2.5 mV sigma
Rdeg xsd xs {30.2k*rfac}                  $ degeneration: compresses It where it is largest (ff_hot) and bounds it (one operating point)
Npd xm xm vdd vdd pmos_rvt nfin=4         $ mirror of the sensor current to the tail
Nptl xt xm vdd vdd pmos_rvt nfin=4        $ tail It: 172/269/395 nA at ss/tt/ff, 25 C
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
