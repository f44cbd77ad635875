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
*   ib_mult   out  10 uA at tt, for cp_mult
*   ib_lat    out  10 uA at tt, for sa_latch / vc_monitor
*   vref      out  0.53 V at 25 C with a PTAT slope of about +0.3 mV/C (blk_cgm_bias: 0.529-0.531 V
*                  at 25 C at each process, +0.29 to +0.39 mV/C, 0.520-0.558 V at the five
*                  corners), filtered: high impedance (5 Mohm), to be loaded by MOS gates only (the
*                  ldo's input pair)
*   vth_lo    out  0.185 V = 0.349 vref at tt, vc_monitor low threshold (10 % of 0.15-0.50 V), 0.5 pF
*   vth_hi    out  0.465 V = 0.877 vref at tt, vc_monitor high threshold (90 %), 0.5 pF. Both are
*                  fractions of vref, so they move with its PTAT term (about +0.13 and +0.32 mV/C), as
*                  the ring's varactor bias (about vreg) moves the Kv bell whose edges they mark
*   vdd vss        supply 0.665-0.735 V, ground
* Budget (flaxlock architecture, Main loop and budget table): Gm*R1 within +-3 %, so gm*Rb of the
* reference device is held here (measured 1.890-1.905 over the five corners); vref 0.53 V within
* +-3 % at 25 C, with the PTAT term that cancels the ring's drift (Main loop: Temperature; design
* review W2: ring + ldo + cgm_bias <= 150 ppm/C on the channel bands, aim 100); cgm_bias +
* vc_monitor + logic 0.7 mW, this block <= 0.2 mW (with its six output currents).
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
*   bipolar device). Two PMOS of different threshold flavour (sram and slvt) at equal current
*   density form the input pair of a two-stage amplifier; the loop holds the slvt gate (fb) at
*   dVth = Vsg(sram) - Vsg(slvt) = 0.157 V above the sram gate. That difference is set by the gate
*   work functions and moves +-1 % over process and 0-100 C (both flavours shift alike; about
*   +0.03 mV/C at 0-25 C, flat at 100 C). The sram gate sits on a tap of Rb (Rbt of Rba + Rbt),
*   at K * n*UT*ln 8 (K = 0.61: 35 mV at tt, +0.11 mV/C): the core's PTAT voltage, taken with no
*   mirror, so the term carries only the core's own offset. The divider Rd1/Rd2 multiplies the sum
*   by A = 2.76: vref = A*(dVth + K*n*UT*ln 8), 0.43 V from dVth and about 0.10 V PTAT at tt.
*   Both factors are ratios of resistors, so rfac cancels. Why this slope (the tuning bench's
*   drift, trial runs in the failure note on the single PTAT slope): on a nearly flat vref the slvt
*   ring drifts -230 to -580 ppm/C on the channel bands and its Kvdd/f0 is 1.4-2.2 /V, so vreg
*   needs about +0.27 mV/C at ss to +0.5 at ff; one process-independent slope of 0.32-0.41 mV/C
*   at vreg (this vref plus the ldo's +0.01-0.03) is the best balance found, and leaves about
*   +-200 ppm/C at ss_cold and ff_hot against the 150 allowed (tuning bench). A separate divider
*   from the same node gives the two thresholds (separate so that their filter capacitors stay
*   out of the amplifier's loop).
*   Random mismatch is not in the block deck: 20 mV/sqrt(nfin) on the two 80-fin inputs is 3.2 mV
*   sigma at fb, 8.7 mV at vref (the 80-fin slvt mirror adds less); the core's Nn1/Nn2 offset
*   (3.4 mV sigma) reaches vref as A*K*3.4 = 5.6 mV: 10.4 mV (2.0 %) sigma in all, by hand. Both
*   are offsets: the slope keeps.
* - Filter: Rf*Cf = 50 us (corner 3 kHz) takes the amplifier's noise and its supply ripple off
*   vref: supply to vref -70 dB or less at 1 MHz in blk_ldo (-33 to -62 dB before the filter).
*   A PMOS (Nbp) shorts Rf for about 1 us after en rises (en delayed by Rde*Cde), so vref is
*   within 1 % 0.1-0.33 us after the supply has ramped, not after 5 tau.
*
.param cgm_rb=5.67k     $ gm-setting resistor: 10 uA at tt with ln(8) across it (R1's type)
.param cgm_ktap=0.61    $ Rb tap for vref's PTAT term: with Rd1/Rd2, about +0.3 mV/C at vref (see Reference)
.param cgm_rsg=10meg    $ start-up sense pull-up: Nsd holds sg near 0 V once the core runs
.param cgm_rf=5meg      $ reference filter resistor: with cgm_cf, 3.2 kHz corner (0.9 nV/rtHz at 1 MHz)
.param cgm_cf=10p       $ reference filter capacitor, charged through the bypass at start-up
.subckt cgm_bias en ib_pump ib_sspd ib_ldo ib_buf ib_mult ib_lat vref vth_lo vth_hi vdd vss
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
No5 ib_mult pg vdd vdd pmos_rvt nfin=10   $ 10 uA at tt
No6 ib_lat pg vdd vdd pmos_rvt nfin=10    $ 10 uA at tt
* --- reference amplifier: threshold-difference input pair, NMOS common-source output stage
Nvt vs pg vdd vdd pmos_rvt nfin=32        $ tail 32 uA: 16 uA a side, 0.2 uA/fin in the pair
Nvb xo nt vs vs pmos_sram nfin=80         $ high-Vt input, gate on the Rb tap (PTAT); 80 fins: 2.2 mV sigma
Nva xd fb vs vs pmos_slvt nfin=80         $ low-Vt input at fb; equal density holds dVsg = dVth
Nvm1 xd xd vss vss nmos_slvt nfin=80      $ mirror diode (slvt: xo near 0.13 V keeps Nvb saturated)
Nvm2 xo xd vss vss nmos_slvt nfin=80      $ mirror output; first-stage output xo
Nvcs vraw xo vss vss nmos_slvt nfin=225   $ second stage, same density as the mirror at 45 uA
Nvl vraw pg vdd vdd pmos_rvt nfin=50      $ second-stage load 50 uA: charges Cf+C1 in 0.2 us
C1 vraw vss {6p*cfac}                     $ dominant pole at vraw: crossover 75-293 MHz, PM >= 61 deg (A = 2.76; loop broken at Nva, scratch)
Rd1 vraw fb {135.57k*rfac}                $ feedback divider: A = vraw/fb = 1 + Rd1/Rd2 = 2.76
Rd2 fb vss {77.03k*rfac}                  $ 2.5 uA in the divider (fb about 0.19 V at tt)
Rt1 vraw vth_hi {26.0k*rfac}              $ threshold divider: vth_hi = 0.8774 vref
Rt2 vth_hi vth_lo {112.0k*rfac}           $ vth_lo = 0.3491 vref
Rt3 vth_lo vss {74.0k*rfac}               $ 2.5 uA; kept out of the amplifier's feedback path
Cth1 vth_hi vss {0.5p*cfac}               $ holds the threshold against comparator kickback
Cth2 vth_lo vss {0.5p*cfac}               $ holds the threshold against comparator kickback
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
.ends cgm_bias
