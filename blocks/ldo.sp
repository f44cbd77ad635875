* ldo: regulator of the ring's supply. PMOS pass device, one-stage error amplifier, output
* decoupling; vreg follows vref (unity feedback, no divider: nothing passive sets vreg).
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Supplies):
*   en    in   0/vdd; high: on. Low: error amplifier's tail off, pass gate to vdd, vreg falls
*              (the minimum load Nbl discharges it).
*   vref  in   0.53 V at 25 C from cgm_bias (filtered there; +0.3-0.4 mV/C PTAT slope); drives one MOS gate only
*   ib    in   10 uA at tt sourced by cgm_bias (ib_ldo); ends here in a diode, pin near 0.37 V
*   vreg  out  vref (0.53 V at 25 C), the ring's supply, 3-5 mA with current pulses at the ring's rate;
*              in standby (ring stopped, 0.04-3.6 uA) vreg stays regulated, 5-8 mV above vref at 0-25 C
*              and 39-41 mV above it at 100 C (see Standby)
*   vdd vss    supply 0.665-0.735 V, ground
* Budget (flaxlock architecture, Main loop budget table and Kvdd*|PSR| mask; design review R3, R11,
* R12): vreg 0.53 V within +-3 % at 25 C; dropout <= 90 mV at full load; PSRR from vdd >= 35/24/19/14/8 dB
* to 10/20/30/50/100 MHz at 0.665 V (Kvdd*|PSR| <= 0.22/0.8/1.35/2.4/5 GHz/V at 12 GHz/V); output
* noise <= 5 nV/rtHz over 1-200 MHz; quiescent 0.5 mW; vreg regulated with the ring stopped (standby).
* Bench: blk_ldo (block deck, with the real cgm_bias on the same supply); in the loop: tuning, loop.
*
* Design.
* - PSR. Below the loop's crossover PSR ~ 1/(A*gm_p*ro_p): A the error amplifier's gain, gm_p*ro_p
*   the pass device's intrinsic gain at 4 mA with only 135 mV across it (0.665 V). Above it,
*   1/(2 pi f Co ro_p). With 135 mV at 100 C the pass is saturated only if it sits in weak
*   inversion, so it is wide (8000 fins, 0.5 uA/fin: gm_p*ro_p = 12.7 at ss_hot, 22-30 elsewhere;
*   6 at 3000 fins). The amplifier is the symmetrical five-transistor type: its output and its mirror
*   diode both ride on vdd, so the pass gate follows vdd and the pair's own output conductance
*   cancels between the two sides.
* - Stability. Co is the dominant pole; the pass gate (about 0.3 pF) the second. Rx between the
*   two mirror nodes sets the amplifier's gain (A ~ 10 with it) so that the crossover (64-155 MHz)
*   stays below the gate pole: phase margin 69-80 deg over the five corners with 1 nF (loop broken
*   at the feedback gate, 4 mA load; scratch deck, the bench shows no Zout peaking instead).
*   Those margins are from before Cx (Standby): its doublet at 2.2-5.0 MHz costs about
*   atan(f_x/f_c) = 2-5 deg at the crossover by hand, not rerun; in blk_ldo Zout rises from
*   0.39-0.93 ohm at 100 kHz to 1.15-2.07 ohm, the level it held flat before Cx (1.30 ohm at tt,
*   2.08 at ss_hot), and peaks no higher.
* - Co = 1 nF, set with Rx: 1 nF and 5 kohm give 68 deg or more (ff_cold, cfac = 0.8), where 1 nF
*   with 10 kohm gave 54 deg and 2 nF without Rx 41 deg; past the crossover Co holds PSR above the
*   mask. It also takes the ring's charge per cycle (0.7 pC at 5.6 GHz): 0.21-0.32 mV peak-to-peak
*   on vreg with the pulsed load model (blk_ldo).
* - Noise. The pair runs 200 uA a side in weak inversion (gm 3.7-5.2 mS): 2.9-3.8 nV/rtHz at vreg
*   at 1 MHz over the corners, the bias's noise included (blk_ldo).
*   The tail's bias is filtered (Ri, Ci: 160 kHz) so that the bias current's noise does not reach
*   vreg through the pair's imbalance.
* - Offset. The pass gate sits 20-70 mV above the mirror diode (o vs d2) at the ring's load; the
*   amplifier runs unbalanced by (o - d2)/A0 at DC (A0, the pair's own gain, about 20 at 25 C: Rx
*   carries no DC, see Standby), so vreg would sit 1-4 mV above vref. The vreg-side input is 6 %
*   wider, which moves vreg by -n*UT*ln(1.06), about -2 mV, and centres vreg on vref within
*   -1.2 to +1.7 mV over the corners (blk_ldo). (With Rx's DC path it took 12 %.)
* - Standby (rtl/seq.sv STBY: ring stopped, 0.04-3.6 uA from vreg). The pass device leaks
*   0.12-0.21 uA at 0 C, 0.67 uA at 25 C and 13-22 uA at 100 C with its gate at vdd (8000 lvt fins,
*   by hand, build/ldo/e3), more than the stopped ring draws: with no other load vreg climbed to
*   vdd - 6 mV (docs/failures/272). Two changes (the tries that failed: docs/failures/300-304):
*   . Nbl, a minimum load mirrored from the ldo's own ib through the tail's filter: 16 fins
*     against Nib's 4, 4 x ib = 29-58 uA over the corners (38 uA at tt). It exceeds the pass
*     device's leakage at every corner, ff_hot the worst (31.5 uA with the gate 14 mV below vdd,
*     21.9 uA at vdd), so the amplifier regulates instead of resting at its top; it follows the
*     bias, and ib is largest at ff_hot (14.6 uA), where the leakage is. 20-45 uW of the quiescent.
*   . Cx in series with Rx: Rx sets the gain only above 1/(2 pi Rx Cx) = 3.2 MHz (2.2-5.0 MHz
*     over rfac, cfac), a decade and more below the crossover, so the stability and the PSR past
*     a few MHz stay Rx's; at DC the amplifier has its own gain A0 and its output can reach vdd
*     (Rx had held it 14 mV below). Between the ring's load and standby the pass gate moves by
*     0.13-0.15 V: through A ~ 10 (a minimum load alone) vreg stood 16-20 mV above vref at 0-25 C
*     and about 50 mV at 100 C; through A0 it stands 5-8 mV above at 0-25 C and 39-41 mV at
*     100 C (standby deck of benches/model_acq_blocks.py, by hand, build/ldo/lk_final_*). At 100 C
*     the pass gate rests within 40 mV of vdd, where the mirror output leaves saturation and A0
*     falls: that residue needs more DC gain than one stage gives in this headroom.
*     Cx = 10 pF: 40 pF kept the ss_hot PSR margin whole but left a 4 mV tail of the doublet for
*     about 0.8 us after a load step (docs/failures/304); with 10 pF the PSR margin at ss_hot is
*     5.0 dB against 5.75 (at 10 MHz).
*   Wake (ring en rising after standby; by hand, build/ldo/wr_final_*, wk_final_*): vreg dips to
*   0.5186 V at +7 ns at tt (from 0.5388) and to 0.5420 V at +21 ns at ss_hot (from 0.5949, the
*   ring first runs on the high standby vreg), then creeps back through the doublet: within 1 mV
*   of its final value 128 ns (tt) and 213 ns (ss_hot) after the ring's current returns. The ring
*   at N = 13 runs 4 (tt) to 6 (ss_hot) cycles short over the first 145 ns; with no minimum load
*   and no Cx it ran 16 cycles long at tt (vreg from 0.694 V).
*
.param ldo_ri=200k    $ tail bias filter resistor (with ldo_ci: 160 kHz corner)
.param ldo_ci=5p      $ tail bias filter capacitor
.param ldo_rx=5k      $ sets the error amplifier's gain, A ~ 10: crossover below the gate pole
.param ldo_cout=1n    $ output decoupling: dominant pole, PSR past crossover, ring charge
.param ldo_cx=10p     $ Rx's series capacitor: Rx sets the gain above 3.2 MHz only (see Standby)
.subckt ldo en vref ib vreg vdd vss
Nib ib ib vss vss nmos_rvt nfin=4         $ ib diode: 2.5 uA/fin at 10 uA, pin near 0.37 V
Ri ib ibf {ldo_ri*rfac}                   $ tail bias filter: keeps ib's noise off the tail
Ci ibf vss {ldo_ci*cfac}                  $ tail bias filter capacitor
Nt tn ibf vss vss nmos_rvt nfin=160       $ tail: 40 x ib = 400 uA at tt (200 uA a side)
Nsw tl en tn vss nmos_lvt nfin=64         $ en switch in the tail: about 10 mV at 400 uA
N1a o vref tl vss nmos_rvt nfin=200       $ input, vref side: 1 uA/fin, weak inversion, gm 4-5 mS
N2a d2 vreg tl vss nmos_rvt nfin=212      $ input, vreg side; 6 % wider: -n*UT*ln(1.06), see Design
NPl1 d2 d2 vdd vdd pmos_lvt nfin=150      $ mirror diode on the feedback side, rides on vdd
NPl2 o d2 vdd vdd pmos_lvt nfin=150       $ mirror output: o = pass gate, 0.4-0.55 V over corners at 4 mA
Rx o xr {ldo_rx*rfac}                     $ gain setting across the mirror nodes above 3.2 MHz
Cx xr d2 {ldo_cx*cfac}                    $ no DC through Rx: DC gain A0, the output can reach vdd
Np vreg o vdd vdd pmos_lvt nfin=8000      $ pass: 0.5 uA/fin at 4 mA, weak inversion; dropout < 50 mV
Nen o en vdd vdd pmos_rvt nfin=16         $ en low: pass gate to vdd
Nbl vreg ibf vss vss nmos_rvt nfin=16     $ minimum load 4 x ib (29-58 uA) > pass leakage, ff_hot 31.5 uA
Co vreg vss {ldo_cout*cfac}               $ output decoupling (see Design)
Cw_ibf ibf vss {cw}                       $ local wire load
Cw_tn tn vss {cw}                         $ local wire load
Cw_tl tl vss {cw}                         $ local wire load
Cw_o o vss {cw}                           $ local wire load
Cw_d2 d2 vss {cw}                         $ local wire load
Cw_xr xr vss {cw}                         $ local wire load
.ends ldo
