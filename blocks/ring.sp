* ring: the main loop's oscillator. Three-stage pseudo-differential inverter ring on vreg, with a
* 5-bit binary MOS capacitor bank, an AC-coupled MOS varactor on vctrl whose segments switch with
* the bank's two upper bits, and twelve unary, slew-limited tracking (trk) capacitor cells.
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Main loop):
*   en       in   0/vdd; high: runs. Low: the common footer opens, every node rests at vreg, no
*                 current but leakage (0.04-3.6 uA). The varactor bias stays up: restart at once.
*   vctrl    in   0.15-0.50 V usable; frequency rises with it (Kv > 0). Loads the loop filter with
*                 MOS gate capacitance and gate leakage only (NMOS varactors, channel on vctrl)
*   b4..b0   in   0/vdd, binary band code, higher code = higher frequency (a bit at 1 switches its
*                 capacitors out). Each bit line drives its capacitors' source/drain directly
*   trk11..0 in   0/vdd, twelve unary tracking cells (K = 12), used in order from trk0; a bit at 1
*                 raises the frequency by about a quarter of a band step (19-35 MHz), ramped over
*                 more than 5 us (10-90 %) while trk_fast is low. Each pin feeds 27 nA while high
*   trk_fast in   0/vdd; high: every trk cell follows its pin within 0.2 us (acquisition, detector
*                 off; design review W10). Low: the slew limit. Draws only gate leakage
*   outp     out  stage-3 output of the true ring, 0 to vreg, 3.5-9 GHz; to out_buffer's inp
*   outn     out  stage-3 output of the complement ring; to out_buffer's inn
*   vreg     supply 0.53 V from the ldo: 4.6 mA at 5.6 GHz, tt (3.6 at ss, about 6 at ff)
*   vss      ground
* Budget (flaxlock architecture, Main loop budget table and Blocks; specification, binding rows):
* lowest band at vctrl 0.15 V <= 4.8 GHz and highest band at 0.50 V >= 5.6 GHz at every corner,
* adjacent bands overlapping by >= 30 % of a band's span (aim 40 %), whole range inside
* 1.5-12 GHz; Kv/f0 about 0.08-0.15 /V at 5.6 GHz, flat over bands and vctrl (design review R2);
* Kvdd <= 12 GHz/V at vreg; 1.2 ps rms intrinsic jitter (FoM <= -157 dB) and 2.8 mW at 5.6 GHz,
* tt; under about 60 devices for the whole-loop transient (this block: 91, of which 36 in the trk
* cells: see trk below).
* Benches: benches/blocks/ring.sp (blk_ring, ideal vreg); tuning (with the ldo, cgm_bias and
* out_buffer: the range rows); loop.
*
* Choices and their reasons.
* - Core: slvt inverters. At 0.53 V the ring's supply sensitivity falls with the threshold:
*   Kvdd/f0 = 1.8 /V with slvt, 2.9 /V with lvt, 4.5 /V with rvt main inverters (scratch runs,
*   code 16, tt); only slvt keeps Kvdd near 12 GHz/V at 5.6 GHz (10.1 tt, 12.6 ss_cold: blk_ring).
*   The cost is the temperature coefficient: slvt at 0.53 V is far above its zero-TC point, about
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
*   is 993 fins (b1 has two): 0.88 of the first cut's 1128, every bit alike, so that the trk
*   cells' own fixed capacitance (see trk) does not push the channels into the top bands, where
*   the ring + ldo + cgm_bias drift is steeper (failure note on the trk cells' fixed capacitance).
*   The capacitors' swing dependence also lowers Kvdd (more of the swing above threshold at higher
*   vreg). MOS, not ideal, so the ideal capacitors' +-20 % stays out of the range.
* - Range (trk at mid-travel): 1.77x at tt from band 0 at 0.15 V (4.13 GHz) to band 31 at 0.50 V
*   (7.32 GHz); the corners leave 6.4 % at the low end (ff_cold, 4.49 GHz) and 10.3 % at the top
*   (ss_cold, 6.18 GHz) (tuning bench, on the real ldo).
* - Varactor: NMOS slvt, gate on an AC-coupled copy of the ring node (ring_cc), channel on vctrl.
*   Its gate is biased through ring_rb at vreg (the segments' at s4, s3): DC-coupled, the varactor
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
* - Flatness over vctrl (split bias-offset varactor, R2) is not done: the bias cannot exceed vreg,
*   which puts the varactor's steepest point near vctrl = 0.30 V; over 50 mV steps Kv/f0 runs 0.114
*   to 0.185 /V at band_5g6, tt (+-24 %; 0.116-0.172 before the trk cells). See the failure note on
*   Kv over vctrl.
* - trk (design review W4, W10): twelve unary capacitor cells on stage 2, each a pair of MOS
*   capacitors like the bank's (gate on p2 / n2, source/drain on the cell's line l0..l11): line low,
*   capacitor in; line above about 0.40 V, out (frequency flat above it at every corner). Between,
*   the frequency is nearly linear in the line from 0 to 0.35 V (blk_ring: trk_line_f*_ghz). The
*   first cut's cells pulled the fixed varactor's bias down: vb's whole travel (0.53 to 0.05 V)
*   moved band 19 at tt by 155 MHz, saturating below 0.35 V, against about 2 x (125 + 25) MHz needed
*   here (failure note on trk's travel). The fixed varactor's gate bias is now vreg itself.
*   Cell size: 150 fins a node, about a quarter of a band step (27-38 % of the step from band_5g6
*   to the next band, which alternates with b0: blk_ring, trk_step_band_pct). The cells are alike,
*   so the steps differ only through the ring's 1/C: they grow by 17-20 % from the first cell to
*   the twelfth (blk_ring: trk_step01_mhz .. trk_step12_mhz). An off cell keeps
*   about half of its on capacitance, so the twelve add about as much fixed capacitance as their
*   whole travel; the bank is 0.88 of its first size so that the channels stay near their old bands
*   (failure note on the trk cells' fixed capacitance).
*   K: the worst locked drift from 0 to 100 C at a fixed band, trk (mid-travel) and vctrl, this
*   ring with the ldo, cgm_bias and out_buffer (the tuning bench's sweeps and drift transients run
*   at 0 and 100 C at each process, the channel bands picked at 0 C and at 100 C; scratch runs, not
*   committed), 4.8 / 5.2 / 5.6 GHz in MHz:
*     ss, picked at 0 C: +51.4 / +78.3 / +125.4     ss, picked at 100 C: +36.8 / +66.6 / +115.0
*     ff, picked at 0 C: -72.1 / -43.4 / -37.5      ff, picked at 100 C: -70.0 / -51.1 / -39.4
*   Steps there (same runs): ss, 5.6 GHz, 25.1 MHz for the first cell, 26.9 for the sixth, 28.0
*   for the seventh; ff, 4.8 GHz, 18.4 for the first, 19.6 / 19.7 either side of mid-travel.
*   ss, 5.6 GHz: the five cells below mid-travel give about 5 x 25.1 + 0.36 x 15 = 130.9 MHz >=
*   125.4 (four give 105); ff, 4.8 GHz: 72.1 / 19.7 = 3.7, four cells. So five cells one way, one
*   to spare: six each way from mid-travel (six on), K = 12. Acquisition can leave vctrl at the
*   drift window's edge, so trk carries all of the drift (design review W4). The margin at ss,
*   5.6 GHz is 4 %: a ring that drifts more there (failure note on the trk cells' fixed
*   capacitance) needs a seventh cell a side.
*   Slew limit: the line follows trk through a divider, ring_rka from the pin and ring_rkb to
*   ground, to 0 V (pin low) or 0.65 vdd (0.43-0.48 V, past the knee), with ring_ck:
*   tau = (ring_rka || ring_rkb) ring_ck = 12.8 us (8.2 at ff's rfac*cfac, 18.4 at ss). The
*   frequency is linear-then-flat in the line: a step up spans 10-90 % of its frequency in 0.7-1.0
*   tau, a step down in 2.4-2.7 tau, its slow end the last tenth near 0 V (blk_ring:
*   trk_ramp_up_us, trk_ramp_dn_us, trk_settle_up_us, trk_settle_dn_us). A divider rather than a
*   bare RC to the pin: to 0.7 V the up step would take 0.55 tau and a 5 us up step would leave the
*   down step settling for about 70 us at tt (failure note on trk's ramp shape).
*   trk_fast: Nf (lvt, 2 fins) shorts ring_rka while trk_fast is high: a line falls within ns and
*   rises past the knee within 0.2 us (slowest at ss_cold), creeps on towards 0.5-0.6 V
*   (subthreshold) and relaxes to 0.65 vdd after trk_fast falls, all on the flat part (blk_ring:
*   trk_fast_df02_mhz, trk_fast_df25_mhz, trk_fast_df12_mhz).
*   Noise and supply: the line carries the logic's trk levels, filtered at 12 kHz (tau). A cell in
*   (line at 0 V) moves about 0.12 GHz/V with its line, one out almost nothing (flat part); the
*   divider's noise, 310 nV/rtHz below 12 kHz, is 3.9 nV/rtHz at 1 MHz and 0.4 at 10 MHz on the line:
*   for the six cells in at mid-travel about 2 % of the ldo's share (5 nV/rtHz at 12 GHz/V) in
*   amplitude. vctrl sees none of it: the trk cells have no path to vctrl. The hold leakage is the
*   varactors' as before, but for about 1 mV more gate bias than the first cut's vb (2 Mohm from
*   vreg) had: 2-3 % more at vctrl = 0.15 V and 100 C (failure note on the varactor bias's leakage).
*
.param ring_cc=300f    $ varactor coupling: 8-25 times the varactor's own capacitance, keeps about 90 % of the swing
.param ring_rb=1k      $ varactor gate bias: 1k*(300f+varactor) = 0.35 ns, settles within 1 ns of a vctrl or band step; 7x the coupling reactance at 4 GHz
.param ring_tkf=150     $ trk cell: fins a node, 19-35 MHz a cell over bands and corners (about a quarter band step)
.param ring_rka=8.92meg $ trk cell: from the pin; with ring_rkb, 0.65 vdd on the line when high (past the capacitor's knee)
.param ring_rkb=16.56meg $ trk cell: to ground
.param ring_ck=2.2p     $ trk cell: (8.92meg || 16.56meg) * 2.2p = 12.8 us; a step up >= 5 us (10-90 %) at rfac*cfac = 0.64 (10.4 us gave 4.5 us at ff_cold)
.param ring_rso=10meg  $ standby follower load: 50 nA keeps it in weak inversion, about 0.1 V below vctrl
.subckt ring en vctrl b4 b3 b2 b1 b0 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 trk_fast outp outn vreg vss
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
Nb4a b4 p1 b4 vss nmos_slvt nfin=2426       $ b4: 14.7 units on six nodes (the b4 segment adds the rest of 16)
Nb4b b4 p2 b4 vss nmos_slvt nfin=2426       $ b4, stage 2 true
Nb4c b4 outp b4 vss nmos_slvt nfin=2426     $ b4, stage 3 true
Nb4d b4 n1 b4 vss nmos_slvt nfin=2426       $ b4, stage 1 complement
Nb4e b4 n2 b4 vss nmos_slvt nfin=2426       $ b4, stage 2 complement
Nb4f b4 outn b4 vss nmos_slvt nfin=2426     $ b4, stage 3 complement
Nb3a b3 p1 b3 vss nmos_slvt nfin=1235       $ b3: 7.5 units on six nodes (the b3 segment adds the rest of 8)
Nb3b b3 p2 b3 vss nmos_slvt nfin=1235       $ b3, stage 2 true
Nb3c b3 outp b3 vss nmos_slvt nfin=1235     $ b3, stage 3 true
Nb3d b3 n1 b3 vss nmos_slvt nfin=1235       $ b3, stage 1 complement
Nb3e b3 n2 b3 vss nmos_slvt nfin=1235       $ b3, stage 2 complement
Nb3f b3 outn b3 vss nmos_slvt nfin=1235     $ b3, stage 3 complement
Nb2a b2 p2 b2 vss nmos_slvt nfin=1985       $ b2: 4 units on stage 2
Nb2b b2 n2 b2 vss nmos_slvt nfin=1985       $ b2, complement
Nb1a b1 outp b1 vss nmos_slvt nfin=993      $ b1: 2 units on stage 3
Nb1b b1 outn b1 vss nmos_slvt nfin=993      $ b1, complement
Nb0a b0 p1 b0 vss nmos_slvt nfin=430        $ b0: 0.87 of a unit on stage 1: stage 1 carries less varactor above band 15, so its fins count more
Nb0b b0 n1 b0 vss nmos_slvt nfin=430        $ b0, complement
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
Rg3p g3p vreg {ring_rb*rfac}               $ gate bias from vreg (fixed varactor)
Rg3n g3n vreg {ring_rb*rfac}               $ gate bias from vreg
Nv1p vctrl g1p vctrl vss nmos_slvt nfin=312     $ b4 segment: 0.26 of the fixed varactor (16 units of bank against the fixed capacitance)
Nv1n vctrl g1n vctrl vss nmos_slvt nfin=312     $ b4 segment, complement
Nv2p vctrl g2p vctrl vss nmos_slvt nfin=156     $ b3 segment: half the b4 segment
Nv2n vctrl g2n vctrl vss nmos_slvt nfin=156     $ b3 segment, complement
Nv3p vctrl g3p vctrl vss nmos_slvt nfin=1196    $ fixed varactor: Kv/f0 about 0.14 /V over 0.15-0.50 V at 5.6 GHz
Nv3n vctrl g3n vctrl vss nmos_slvt nfin=1196    $ fixed varactor, complement
* --- segment bias: an inverter on each bit, supplied from vreg (the ldo's 1 nF takes the 0.3 pC a
*     segment's gates draw when it turns on; an RC bias node would sag by tens of mV for
*     microseconds: the failure note on segment switching). Its low level so is pulled to ground
*     while the ring runs (off segment: gate at 0 V +- swing, well below vctrl); in standby (en
*     low) a follower on vctrl lifts so to about vctrl - 0.1 V, so that an off segment's gate sits
*     just below its channel and draws no edge tunnelling current.
Ns4p s4 b4 vreg vreg pmos_slvt nfin=16      $ b4 low: s4 = vreg; 16 fins: with ring_rb the segment gates settle in 0.4 ns
Ns4n s4 b4 so vss nmos_rvt nfin=16          $ b4 high: s4 = so; rvt keeps its leakage low
Ns3p s3 b3 vreg vreg pmos_slvt nfin=16      $ as Ns4p, for the b3 segment
Ns3n s3 b3 so vss nmos_rvt nfin=16          $ as Ns4n
Nso so en vss vss nmos_rvt nfin=32          $ running: so within 4 mV of ground against the follower (ff_cold, vctrl 0.5 V), in series with Ns4n/Ns3n
Nfo vreg vctrl so vss nmos_lvt nfin=1       $ standby follower: 1 lvt fin, so = vctrl - 0.1 V at 50 nA; one fin of gate on vctrl
Rso so vss {ring_rso*rfac}                 $ standby follower load (ring_rso)
* --- trk cells (see trk above): a capacitor pair on stage 2 with its source/drain on the cell's
*     line; the line follows the pin through the divider and ring_ck (slew limit), or through Nf
*     at once while trk_fast is high
Nk0p l0 p2 l0 vss nmos_slvt nfin={ring_tkf}   $ trk cell 0: line low = capacitor in
Nk0n l0 n2 l0 vss nmos_slvt nfin={ring_tkf}   $ trk cell 0, complement
Rk0a trk0 l0 {ring_rka*rfac}          $ trk cell 0: from the pin
Rk0b l0 vss {ring_rkb*rfac}            $ trk cell 0: to ground
Ck0 l0 vss {ring_ck*cfac}              $ trk cell 0: slew limit
Nf0 trk0 trk_fast l0 vss nmos_lvt nfin=2  $ trk cell 0: fast path; lvt: past the knee within 0.2 us at ss_cold
Nk1p l1 p2 l1 vss nmos_slvt nfin={ring_tkf}   $ trk cell 1
Nk1n l1 n2 l1 vss nmos_slvt nfin={ring_tkf}   $ trk cell 1, complement
Rk1a trk1 l1 {ring_rka*rfac}          $ trk cell 1: from the pin
Rk1b l1 vss {ring_rkb*rfac}            $ trk cell 1: to ground
Ck1 l1 vss {ring_ck*cfac}              $ trk cell 1: slew limit
Nf1 trk1 trk_fast l1 vss nmos_lvt nfin=2  $ trk cell 1: fast path
Nk2p l2 p2 l2 vss nmos_slvt nfin={ring_tkf}   $ trk cell 2
Nk2n l2 n2 l2 vss nmos_slvt nfin={ring_tkf}   $ trk cell 2, complement
Rk2a trk2 l2 {ring_rka*rfac}          $ trk cell 2: from the pin
Rk2b l2 vss {ring_rkb*rfac}            $ trk cell 2: to ground
Ck2 l2 vss {ring_ck*cfac}              $ trk cell 2: slew limit
Nf2 trk2 trk_fast l2 vss nmos_lvt nfin=2  $ trk cell 2: fast path
Nk3p l3 p2 l3 vss nmos_slvt nfin={ring_tkf}   $ trk cell 3
Nk3n l3 n2 l3 vss nmos_slvt nfin={ring_tkf}   $ trk cell 3, complement
Rk3a trk3 l3 {ring_rka*rfac}          $ trk cell 3: from the pin
Rk3b l3 vss {ring_rkb*rfac}            $ trk cell 3: to ground
Ck3 l3 vss {ring_ck*cfac}              $ trk cell 3: slew limit
Nf3 trk3 trk_fast l3 vss nmos_lvt nfin=2  $ trk cell 3: fast path
Nk4p l4 p2 l4 vss nmos_slvt nfin={ring_tkf}   $ trk cell 4
Nk4n l4 n2 l4 vss nmos_slvt nfin={ring_tkf}   $ trk cell 4, complement
Rk4a trk4 l4 {ring_rka*rfac}          $ trk cell 4: from the pin
Rk4b l4 vss {ring_rkb*rfac}            $ trk cell 4: to ground
Ck4 l4 vss {ring_ck*cfac}              $ trk cell 4: slew limit
Nf4 trk4 trk_fast l4 vss nmos_lvt nfin=2  $ trk cell 4: fast path
Nk5p l5 p2 l5 vss nmos_slvt nfin={ring_tkf}   $ trk cell 5
Nk5n l5 n2 l5 vss nmos_slvt nfin={ring_tkf}   $ trk cell 5, complement
Rk5a trk5 l5 {ring_rka*rfac}          $ trk cell 5: from the pin
Rk5b l5 vss {ring_rkb*rfac}            $ trk cell 5: to ground
Ck5 l5 vss {ring_ck*cfac}              $ trk cell 5: slew limit
Nf5 trk5 trk_fast l5 vss nmos_lvt nfin=2  $ trk cell 5: fast path
Nk6p l6 p2 l6 vss nmos_slvt nfin={ring_tkf}   $ trk cell 6
Nk6n l6 n2 l6 vss nmos_slvt nfin={ring_tkf}   $ trk cell 6, complement
Rk6a trk6 l6 {ring_rka*rfac}          $ trk cell 6: from the pin
Rk6b l6 vss {ring_rkb*rfac}            $ trk cell 6: to ground
Ck6 l6 vss {ring_ck*cfac}              $ trk cell 6: slew limit
Nf6 trk6 trk_fast l6 vss nmos_lvt nfin=2  $ trk cell 6: fast path
Nk7p l7 p2 l7 vss nmos_slvt nfin={ring_tkf}   $ trk cell 7
Nk7n l7 n2 l7 vss nmos_slvt nfin={ring_tkf}   $ trk cell 7, complement
Rk7a trk7 l7 {ring_rka*rfac}          $ trk cell 7: from the pin
Rk7b l7 vss {ring_rkb*rfac}            $ trk cell 7: to ground
Ck7 l7 vss {ring_ck*cfac}              $ trk cell 7: slew limit
Nf7 trk7 trk_fast l7 vss nmos_lvt nfin=2  $ trk cell 7: fast path
Nk8p l8 p2 l8 vss nmos_slvt nfin={ring_tkf}   $ trk cell 8
Nk8n l8 n2 l8 vss nmos_slvt nfin={ring_tkf}   $ trk cell 8, complement
Rk8a trk8 l8 {ring_rka*rfac}          $ trk cell 8: from the pin
Rk8b l8 vss {ring_rkb*rfac}            $ trk cell 8: to ground
Ck8 l8 vss {ring_ck*cfac}              $ trk cell 8: slew limit
Nf8 trk8 trk_fast l8 vss nmos_lvt nfin=2  $ trk cell 8: fast path
Nk9p l9 p2 l9 vss nmos_slvt nfin={ring_tkf}   $ trk cell 9
Nk9n l9 n2 l9 vss nmos_slvt nfin={ring_tkf}   $ trk cell 9, complement
Rk9a trk9 l9 {ring_rka*rfac}          $ trk cell 9: from the pin
Rk9b l9 vss {ring_rkb*rfac}            $ trk cell 9: to ground
Ck9 l9 vss {ring_ck*cfac}              $ trk cell 9: slew limit
Nf9 trk9 trk_fast l9 vss nmos_lvt nfin=2  $ trk cell 9: fast path
Nk10p l10 p2 l10 vss nmos_slvt nfin={ring_tkf}   $ trk cell 10
Nk10n l10 n2 l10 vss nmos_slvt nfin={ring_tkf}   $ trk cell 10, complement
Rk10a trk10 l10 {ring_rka*rfac}          $ trk cell 10: from the pin
Rk10b l10 vss {ring_rkb*rfac}            $ trk cell 10: to ground
Ck10 l10 vss {ring_ck*cfac}              $ trk cell 10: slew limit
Nf10 trk10 trk_fast l10 vss nmos_lvt nfin=2  $ trk cell 10: fast path
Nk11p l11 p2 l11 vss nmos_slvt nfin={ring_tkf}   $ trk cell 11
Nk11n l11 n2 l11 vss nmos_slvt nfin={ring_tkf}   $ trk cell 11, complement
Rk11a trk11 l11 {ring_rka*rfac}          $ trk cell 11: from the pin
Rk11b l11 vss {ring_rkb*rfac}            $ trk cell 11: to ground
Ck11 l11 vss {ring_ck*cfac}              $ trk cell 11: slew limit
Nf11 trk11 trk_fast l11 vss nmos_lvt nfin=2  $ trk cell 11: fast path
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
Cw_l0 l0 vss {cw}     $ local wire load
Cw_l1 l1 vss {cw}     $ local wire load
Cw_l2 l2 vss {cw}     $ local wire load
Cw_l3 l3 vss {cw}     $ local wire load
Cw_l4 l4 vss {cw}     $ local wire load
Cw_l5 l5 vss {cw}     $ local wire load
Cw_l6 l6 vss {cw}     $ local wire load
Cw_l7 l7 vss {cw}     $ local wire load
Cw_l8 l8 vss {cw}     $ local wire load
Cw_l9 l9 vss {cw}     $ local wire load
Cw_l10 l10 vss {cw}     $ local wire load
Cw_l11 l11 vss {cw}     $ local wire load
.ends ring
