* ring: the main loop's oscillator. Three-stage pseudo-differential inverter ring on vreg, with a
* 5-bit binary MOS capacitor bank, an AC-coupled MOS varactor on vctrl whose segments switch with
* the bank's two upper bits, and three slew-limited tracking (trk) cells on the varactor's bias.
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Main loop):
*   en       in   0/vdd; high: runs. Low: the common footer opens, every node rests at vreg, no
*                 current but leakage (0.04-3.6 uA). The varactor bias stays up: restart at once.
*   vctrl    in   0.15-0.50 V usable; frequency rises with it (Kv > 0). Loads the loop filter with
*                 MOS gate capacitance and gate leakage only (NMOS varactors, channel on vctrl)
*   b4..b0   in   0/vdd, binary band code, higher code = higher frequency (a bit at 1 switches its
*                 capacitors out). Each bit line drives its capacitors' source/drain directly
*   trk2..0  in   0/vdd, three unary tracking cells; a bit at 1 raises the frequency by about a
*                 quarter of a band step, ramped over more than 5 us (RC on the varactor bias)
*   outp     out  stage-3 output of the true ring, 0 to vreg, 3.5-9 GHz; to out_buffer's inp
*   outn     out  stage-3 output of the complement ring; to out_buffer's inn
*   vreg     supply 0.53 V from the ldo: 4.6 mA at 5.6 GHz, tt (3.6 at ss, about 6 at ff)
*   vss      ground
* Budget (flaxlock architecture, Main loop budget table and Blocks; specification, binding rows):
* lowest band at vctrl 0.15 V <= 4.8 GHz and highest band at 0.50 V >= 5.6 GHz at every corner,
* adjacent bands overlapping by >= 30 % of a band's span (aim 40 %), whole range inside
* 1.5-12 GHz; Kv/f0 about 0.08-0.15 /V at 5.6 GHz, flat over bands and vctrl (design review R2);
* Kvdd <= 12 GHz/V at vreg; 1.2 ps rms intrinsic jitter (FoM <= -157 dB) and 2.8 mW at 5.6 GHz,
* tt; under about 60 devices (this block: 58) for the whole-loop transient.
* Benches: benches/blocks/ring.sp (blk_ring, ideal vreg); tuning (with the ldo, cgm_bias and
* out_buffer: the range rows); loop.
*
* Choices and their reasons.
* - Core: slvt inverters. At 0.53 V the ring's supply sensitivity falls with the threshold:
*   Kvdd/f0 = 1.8 /V with slvt, 2.9 /V with lvt, 4.5 /V with rvt main inverters (scratch runs,
*   code 16, tt); only slvt keeps Kvdd near 12 GHz/V at 5.6 GHz (10.4 tt, 12.5 ss_cold). The cost
*   is the temperature coefficient: slvt at 0.53 V is far above its zero-TC point, about
*   -550 ppm/C at the 5.6 GHz band (rvt: +140). See the failure note on the core's supply
*   sensitivity and temperature coefficient. The cross-coupling inverters are slvt too and about
*   a third of the main size: enough to hold the two rings in antiphase from a symmetric start,
*   and every fin of latch costs frequency for the same current.
* - Enable: one lvt footer under all twelve NMOS, gate on en (vdd): strongly on (about 10 mV), so
*   vdd ripple on en does not reach the ring's effective supply.
* - Bank: one MOS capacitor per node per bit, gate on the ring node, source/drain on the bit line
*   (no separate switch). Bit low: the slvt channel inverts whenever the node is above about
*   0.2 V, the capacitor is in; bit high (vdd): the channel stays off over the whole swing, only
*   overlap and fringe remain (0.023 against about 0.045 fF/fin). b4 and b3 sit on all six nodes;
*   b2 on stage 2, b1 on stage 3, b0 on stage 1, both sides, to keep the device count down. A unit
*   is 1128 fins (b1 has two). The capacitors' swing dependence also lowers Kvdd (more of the swing
*   above threshold at higher vreg). MOS, not ideal, so the ideal capacitors' +-20 % stays out of
*   the range.
* - Range: 1.89x at tt from band 0 at 0.15 V (3.97 GHz) to band 31 at 0.50 V (7.50 GHz); the
*   corners move the curve by -13 to -17 % (ss) and +5 to +16 % (ff), which leaves about 10 % at
*   each end (tuning bench: ff_cold's lowest and ss_hot's highest frequency, on the real ldo).
* - Varactor: NMOS slvt, gate on an AC-coupled copy of the ring node (ring_cc), channel on vctrl.
*   Its gate is biased through ring_rb at vb, about vreg: with the gate DC-coupled the varactor
*   would stop tuning above vctrl = 0.3 V (it needs the gate about 0.2 V above vctrl). NMOS, not a
*   PMOS with its gate on vctrl (which tunes flatter): the PMOS's gate leakage into vctrl is 50
*   times the NMOS's (0.64 against 0.012 nA per 1000 fins at 0.2 V, 100 C), and the hold droop
*   counts it. Standby leakage into vctrl: 30 pA or less at 0.325-0.50 V, 0.17-0.53 nA at 0.15 V.
* - Segments (design review R2): stage 3's varactor is always active; stage 1's is biased from an
*   inverter on b4 and stage 2's from one on b3, which put vreg on the gate bias while the bit is
*   low (the bank's capacitors in) and about 0 V while it is high (segment off, no tuning). Sizes
*   1196 : 312 : 156 make dC/dvctrl roughly follow the total capacitance: Kv/f0 over the three
*   channels' bands stays within +-3 to +-11 % (tuning bench, five corners) instead of rising with
*   the frequency, while rising enough towards the top bands to keep their overlap above 40 %.
*   The segments' own capacitance change is part of the b4 and b3 steps, which is why those bits
*   have 14.7 and 7.5 units of bank instead of 16 and 8.
* - Flatness over vctrl (split bias-offset varactor, R2) is not done: vb cannot exceed vreg, which
*   puts the varactor's steepest point near vctrl = 0.30 V; over 50 mV steps Kv/f0 runs 0.116 to
*   0.172 /V at band_5g6, tt (+-20 %). See the failure note on Kv over vctrl.
* - trk: three unary pull-downs on vb (ring_rtrk each against ring_rtop from vreg). The cells lower
*   vb by 44, 36 and 31 mV, a vctrl shift of the same size upwards for the fixed varactor (stage 3;
*   the segments stay on vreg): 37, 29, 22 MHz at band_5g6, tt, a quarter of the band step on
*   average. vb is an RC node (ring_rtop * ring_crmp = 4 us with the gates on it), so each step
*   ramps over 9-11 us (10-90 %) at tt and 6-7 us at ff_hot. ring_crmp goes to vreg, not to
*   ground: vb starts at vreg with the ldo, with no power-up ramp, and follows vreg ripple.
*
.param ring_cc=300f    $ varactor coupling: 8-25 times the varactor's own capacitance, keeps about 90 % of the swing
.param ring_rb=1k      $ varactor gate bias: 1k*(300f+varactor) = 0.35 ns, settles within 1 ns of a vctrl or band step; 7x the coupling reactance at 4 GHz
.param ring_rtop=2meg  $ vb from vreg: sets the trk ramp with ring_crmp
.param ring_crmp=2p    $ trk ramp capacitor: 2meg*2p = 4 us, steps ramp over > 5 us at rfac*cfac = 0.64
.param ring_rso=10meg  $ standby follower load: 50 nA keeps it in weak inversion, about 0.1 V below vctrl
.param ring_rtrk=22meg $ trk cell: 2meg/22meg lowers vb by 44, 36, 31 mV for the 1st, 2nd, 3rd cell (about a quarter band step)
.subckt ring en vctrl b4 b3 b2 b1 b0 trk2 trk1 trk0 outp outn vreg vss
* --- true ring p1 -> p2 -> outp -> p1
Nn1 p1 outp vg vss nmos_slvt nfin=122       $ main inverter: 122 fins drive about 200 fF of node capacitance at 4-7.5 GHz (tt)
Np1 p1 outp vreg vreg pmos_slvt nfin=153    $ PMOS 1.25x the NMOS: pmos_slvt gives 0.84x the current per fin
Nn2 p2 p1 vg vss nmos_slvt nfin=122         $ main inverter, stage 2
Np2 p2 p1 vreg vreg pmos_slvt nfin=153      $ main inverter, stage 2
Nn3 outp p2 vg vss nmos_slvt nfin=122       $ main inverter, stage 3 (drives outp and out_buffer)
Np3 outp p2 vreg vreg pmos_slvt nfin=153    $ main inverter, stage 3
* --- complement ring n1 -> n2 -> outn -> n1
Nm1 n1 outn vg vss nmos_slvt nfin=122       $ as Nn1
Nq1 n1 outn vreg vreg pmos_slvt nfin=153    $ as Np1
Nm2 n2 n1 vg vss nmos_slvt nfin=122         $ as Nn2
Nq2 n2 n1 vreg vreg pmos_slvt nfin=153      $ as Np2
Nm3 outn n2 vg vss nmos_slvt nfin=122       $ as Nn3
Nq3 outn n2 vreg vreg pmos_slvt nfin=153    $ as Np3
* --- cross-coupling inverters between the two rings (antiphase)
Nx1a n1 p1 vg vss nmos_slvt nfin=42         $ latch: about 1/3 of the main inverter; antiphase from a symmetric start (checked at tt, ff_cold)
Nx1b n1 p1 vreg vreg pmos_slvt nfin=53      $ latch PMOS, same 1.25 ratio
Nx1c p1 n1 vg vss nmos_slvt nfin=42         $ latch, other direction
Nx1d p1 n1 vreg vreg pmos_slvt nfin=53      $ latch PMOS
Nx2a n2 p2 vg vss nmos_slvt nfin=42         $ latch, stage 2
Nx2b n2 p2 vreg vreg pmos_slvt nfin=53      $ latch PMOS, stage 2
Nx2c p2 n2 vg vss nmos_slvt nfin=42         $ latch, stage 2
Nx2d p2 n2 vreg vreg pmos_slvt nfin=53      $ latch PMOS, stage 2
Nx3a outn outp vg vss nmos_slvt nfin=42     $ latch, stage 3
Nx3b outn outp vreg vreg pmos_slvt nfin=53  $ latch PMOS, stage 3
Nx3c outp outn vg vss nmos_slvt nfin=42     $ latch, stage 3
Nx3d outp outn vreg vreg pmos_slvt nfin=53  $ latch PMOS, stage 3
* --- enable
Nen vg en vss vss nmos_lvt nfin=1600        $ common footer: 1600 lvt fins drop 15 mV at 4.6-5.9 mA (tt, ff_cold), gate at vdd
* --- bank: gate on the node, source/drain on the bit line (bit low = in)
Nb4a b4 p1 b4 vss nmos_slvt nfin=2757       $ b4: 14.7 units on six nodes (the b4 segment adds the rest of 16)
Nb4b b4 p2 b4 vss nmos_slvt nfin=2757       $ b4, stage 2 true
Nb4c b4 outp b4 vss nmos_slvt nfin=2757     $ b4, stage 3 true
Nb4d b4 n1 b4 vss nmos_slvt nfin=2757       $ b4, stage 1 complement
Nb4e b4 n2 b4 vss nmos_slvt nfin=2757       $ b4, stage 2 complement
Nb4f b4 outn b4 vss nmos_slvt nfin=2757     $ b4, stage 3 complement
Nb3a b3 p1 b3 vss nmos_slvt nfin=1403       $ b3: 7.5 units on six nodes (the b3 segment adds the rest of 8)
Nb3b b3 p2 b3 vss nmos_slvt nfin=1403       $ b3, stage 2 true
Nb3c b3 outp b3 vss nmos_slvt nfin=1403     $ b3, stage 3 true
Nb3d b3 n1 b3 vss nmos_slvt nfin=1403       $ b3, stage 1 complement
Nb3e b3 n2 b3 vss nmos_slvt nfin=1403       $ b3, stage 2 complement
Nb3f b3 outn b3 vss nmos_slvt nfin=1403     $ b3, stage 3 complement
Nb2a b2 p2 b2 vss nmos_slvt nfin=2256       $ b2: 4 units on stage 2
Nb2b b2 n2 b2 vss nmos_slvt nfin=2256       $ b2, complement
Nb1a b1 outp b1 vss nmos_slvt nfin=1128     $ b1: 2 units on stage 3
Nb1b b1 outn b1 vss nmos_slvt nfin=1128     $ b1, complement
Nb0a b0 p1 b0 vss nmos_slvt nfin=489        $ b0: 0.87 of a unit on stage 1: stage 1 carries less varactor above band 15, so its fins count more
Nb0b b0 n1 b0 vss nmos_slvt nfin=489        $ b0, complement
* --- varactor: AC-coupled gate, channel on vctrl; stage 1 = b4 segment, stage 2 = b3 segment
Cc1p p1 g1p {ring_cc*cfac}                 $ varactor coupling (ring_cc)
Cc1n n1 g1n {ring_cc*cfac}                 $ varactor coupling
Cc2p p2 g2p {ring_cc*cfac}                 $ varactor coupling
Cc2n n2 g2n {ring_cc*cfac}                 $ varactor coupling
Cc3p outp g3p {ring_cc*cfac}               $ varactor coupling
Cc3n outn g3n {ring_cc*cfac}               $ varactor coupling
Rg1p g1p s4 {ring_rb*rfac}                 $ gate bias from the b4 segment's inverter (ring_rb)
Rg1n g1n s4 {ring_rb*rfac}                 $ gate bias, b4 segment
Rg2p g2p s3 {ring_rb*rfac}                 $ gate bias from the b3 segment's inverter
Rg2n g2n s3 {ring_rb*rfac}                 $ gate bias, b3 segment
Rg3p g3p vb {ring_rb*rfac}                 $ gate bias from vb (fixed varactor)
Rg3n g3n vb {ring_rb*rfac}                 $ gate bias from vb
Nv1p vctrl g1p vctrl vss nmos_slvt nfin=312     $ b4 segment: 0.26 of the fixed varactor (16 units of bank against the fixed capacitance)
Nv1n vctrl g1n vctrl vss nmos_slvt nfin=312     $ b4 segment, complement
Nv2p vctrl g2p vctrl vss nmos_slvt nfin=156     $ b3 segment: half the b4 segment
Nv2n vctrl g2n vctrl vss nmos_slvt nfin=156     $ b3 segment, complement
Nv3p vctrl g3p vctrl vss nmos_slvt nfin=1196    $ fixed varactor: Kv/f0 about 0.14 /V over 0.15-0.50 V at 5.6 GHz
Nv3n vctrl g3n vctrl vss nmos_slvt nfin=1196    $ fixed varactor, complement
* --- segment bias: an inverter on each bit, supplied from vreg (the ldo's 1 nF takes the 0.3 pC a
*     segment's gates draw when it turns on; vb, an RC node, would sag by tens of mV for
*     microseconds). Its low level so is pulled to ground while the ring runs (off segment: gate at
*     0 V +- swing, well below vctrl); in standby (en low) a follower on vctrl lifts so to about
*     vctrl - 0.1 V, so that an off segment's gate sits just below its channel and draws no edge
*     tunnelling current.
Ns4p s4 b4 vreg vreg pmos_slvt nfin=16      $ b4 low: s4 = vreg; 16 fins: with ring_rb the segment gates settle in 0.4 ns
Ns4n s4 b4 so vss nmos_rvt nfin=16          $ b4 high: s4 = so; rvt keeps its leakage low
Ns3p s3 b3 vreg vreg pmos_slvt nfin=16      $ as Ns4p, for the b3 segment
Ns3n s3 b3 so vss nmos_rvt nfin=16          $ as Ns4n
Nso so en vss vss nmos_rvt nfin=32          $ running: so within 4 mV of ground against the follower (ff_cold, vctrl 0.5 V), in series with Ns4n/Ns3n
Nfo vreg vctrl so vss nmos_lvt nfin=1       $ standby follower: 1 lvt fin, so = vctrl - 0.1 V at 50 nA; one fin of gate on vctrl
Rso so vss {ring_rso*rfac}                 $ standby follower load (ring_rso)
* --- varactor bias and trk cells
Rtop vreg vb {ring_rtop*rfac}              $ vb = vreg with every trk cell off (ring_rtop)
Crmp vb vreg {ring_crmp*cfac}              $ trk ramp (ring_crmp), to vreg so that vb starts with it
Rt0 vb t0 {ring_rtrk*rfac}                 $ trk cell 0 (ring_rtrk)
Rt1 vb t1 {ring_rtrk*rfac}                 $ trk cell 1
Rt2 vb t2 {ring_rtrk*rfac}                 $ trk cell 2
Nt0 t0 trk0 vss vss nmos_rvt nfin=2         $ trk cell switch: a few kohm against 22 Mohm, rvt for low leakage
Nt1 t1 trk1 vss vss nmos_rvt nfin=2         $ trk cell switch
Nt2 t2 trk2 vss vss nmos_rvt nfin=2         $ trk cell switch
* --- local wire loads
Cw_p1 p1 vss {cw}     $ local wire load
Cw_p2 p2 vss {cw}     $ local wire load
Cw_n1 n1 vss {cw}     $ local wire load
Cw_n2 n2 vss {cw}     $ local wire load
Cw_vg vg vss {cw}     $ local wire load
Cw_g1p g1p vss {cw}   $ local wire load
Cw_g1n g1n vss {cw}   $ local wire load
Cw_g2p g2p vss {cw}   $ local wire load
Cw_g2n g2n vss {cw}   $ local wire load
Cw_g3p g3p vss {cw}   $ local wire load
Cw_g3n g3n vss {cw}   $ local wire load
Cw_s4 s4 vss {cw}     $ local wire load
Cw_s3 s3 vss {cw}     $ local wire load
Cw_so so vss {cw}     $ local wire load
Cw_vb vb vss {cw}     $ local wire load
Cw_t0 t0 vss {cw}     $ local wire load
Cw_t1 t1 vss {cw}     $ local wire load
Cw_t2 t2 vss {cw}     $ local wire load
.ends ring
