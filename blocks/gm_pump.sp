* gm_pump: pulse-gated constant-gm transconductor of the sub-sampling detector, with the FLL assist.
* While pump_pulse is high, the current into vctrl is Gm*(vsn - vsp); otherwise vctrl sees only the
* off transmission gate and the off assist switches. nsel scales Gm as 14/N; fll_up/fll_dn add a
* steady assist current into / out of vctrl.
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Main loop):
*   en          in   0/vdd, high: output gate follows pump_pulse; low: output gate held off (standby,
*                    high-Z); the pump stays biased while ib flows, which holds its output node o near
*                    mid-range, so the off gate sees no voltage across it
*   nsel1 nsel0 in   0/vdd, 0, 1, 2 for N = 12, 13, 14; Gm follows 14/N (design table below)
*   ib          in   10 uA sourced by cgm_bias (ib_pump, constant-gm current); ends in a diode here
*   vsp vsn     in   held sample of the smp tap from ss_sampler (common mode about 0.3 V)
*   pump_pulse  in   0/vdd from ss_pulser, width tau_p (2 tau_p in boost)
*   fll_up      in   0/vdd, high: about 3 ib/4 into vctrl (5.9-13.9 uA over the corners and 0-0.465 V)
*   fll_dn      in   0/vdd, high: the same current out of vctrl, matched to the up current within
*                    5 % at the window's middle (0.325 V)
*   vctrl       out  current output onto the loop filter, usable 0.15-0.50 V
*   vdd vss     supply 0.665-0.735 V, ground
* Budget (flaxlock architecture, Main loop): Gm about 140 uS at N = 14, Gm*N constant over nsel,
* Gm*R1 within 3 %, no charge at vsp = vsn, standby leakage small against C1 over 100 us (0.8 MHz of
* drift is 1.3 mV on 21 pF, 0.28 nA for everything on vctrl); detector (pulser, sampler, pump)
* 0.6 mW at tt, under about 60 devices together. Assist (design review W9): >= 3 uA each way at
* every corner, up and down from one reference, matched within 5 %, so that the centring (down to
* vc_lo, up to vc_hi counting T_up, down for T_up/2) lands in the window's middle within the
* multipliers' settling: 0 V to vc_hi <= 3.7 us at ss_cold (26.6 pF).
* Constant-gm contract (cgm_bias header): ib_pump is the current of an nmos_rvt reference in weak
* inversion with gm = 1.90/Rb. The pair here is a PMOS, also in weak inversion (0.65 uA/fin), so its
* gm follows ib/(n*UT) = 1/Rb up to the ratio of slope factors; with the degeneration that term is
* about a quarter of 1/Gm, the rest is R itself. Gm*R1 (R1 = 5k*rfac) is 0.652-0.716 over the five
* corners, tt 0.696 (blk_gm_pump): -6 %/+3 %, wider than the 3 % share (ss_hot lowest). With the
* pulser's tau_p, which moves the other way, Gm*tau_p*R1 (charge per volt per cycle) moves -5.5 %/+5.7 %.
* Bench: benches/blocks/gm_pump.sp (blk_gm_pump); in the loop: loop.
*
* Structure: a PMOS pair (slvt: its gates sit at the sampler's 0.3 V common mode, its sources
* near 0.5 V, which leaves the tails saturated at 0.665 V) with split tails and a degeneration
* resistor between the sources: Gm = 1/(1/gm + R/2). R is of R1's type ({rfac}) and gm follows
* ib's constant-gm current, so Gm*R1 keeps no rfac; the degeneration also keeps the pump linear over
* +-0.2 V (the sampled characteristic stays sine-like). nsel switches resistor segments in (PMOS
* switches short them when the bit is low), R linear in N, so Gm follows 14/N. The pair runs
* continuously into NMOS diodes; mirrors make Ia - Ib at node o (source Ia via N3 -> NP5 -> NP6,
* sink Ib via N2), and a transmission gate joins o to vctrl only during pump_pulse. Nothing in the
* signal path switches, so the gating is fast and the mirror poles stay put. Between windows Nrs
* ties o to the source-mirror diode ps: the output mirror closes on itself, o stays near 0.35 V
* whatever vsn - vsp is, and no charge piles up on o to be dumped into vctrl at the next window.
* Design table (nsel -> Gm, blk_gm_pump at tt): 0 (N = 12) 163 uS, 1 (N = 13) 150 uS, 2 (N = 14)
* 139 uS; Gm*N = 1957, 1950, 1948 uS.
* Assist: one reference, the PMOS diode stack dpa, carries 3 ib/4 (Nas, 9 of the ib diode's 12 fins;
* it was ib/2, 6 fins, until the centring from the rail at ss_cold outlasted the multipliers: the
* down ramp from vdd to vth_lo alone took 2.9 us at 4.1 uA into 26.8 pF, failure notes 284 and 310).
* 0.75 and not less: at 1.5 times the current the centring from the rail at ss_cold ends 2.88 us after
* MULT's start (blk_centring; 4.50 us at ib/2), inside the multipliers' 3.0-3.2 us. Not more: the
* decode's step on C1 is (ASSIST_K/256)(vth_hi - vth_lo - (I_up + I_dn) R1 C1/(C1 + C2)) (the logic
* page, The decode's assist step); the I R1 term grows with the current, and T_up, counted on the
* monitor's 40 ns samples, shrinks, so the step's low end falls towards the decoder's 9.4 MHz (at
* ff_hot below it at ASSIST_K = 46 by that page's arithmetic: failure note 312, which the logic must
* follow). Every device of the mirrors grew 1.5 times with it (fins 8 -> 12 PMOS, 6 -> 9 NMOS), so
* each works at the current density, gate and drain voltages it had; the up switch grew to 3 fins,
* the down switch kept 2 (failure note 311).
* The up current is its 1:1 PMOS copy (NPua/NPub); the down current is a second 1:1 PMOS copy
* (NPca/NPcb) turned round by a 1:1 NMOS stack mirror (Nna/Nnb into Nsa/Nsb). Every device of the
* path is a 2-stack (twice the channel length: about a quarter of one device's output conductance),
* and each copy works at nearly the drain voltage of its twin at vctrl = 0.325 V (the PMOS copy into
* the NMOS diode stack, near 0.32 V, against the up source into vctrl; the NMOS diode stack against
* the down sink), so up and down match there at every corner (1.9-3.5 %, blk_gm_pump) whatever ib is.
* Off, each output is parked beyond vctrl: fu pulled to vss, fd to vdd, so inside the drift window
* (vctrl 0.185-0.465 V) each off switch sees its gate 0.19 V or more beyond its source: standby
* leakage into vctrl -3.0 to -1.5 pA at 0.33 V (was -22 to -1.3 before the parking). At 0.15 V the
* down switch's gate is only 0.15 V below vctrl and it leaks more: +128 pA at ff_hot; at 0.50 V the
* 3-fin up switch leaks -93 pA at ss_hot (-80 pA with 2 fins; blk_gm_pump). The copies' current flows
* in the parking devices while off, so the assist draws four times 3 ib/4 from vdd, on or off.
*
.param gmp_r0=8.39k  $ degeneration at N = 12 (nsel = 0): Gm = 14/12 of the N = 14 value
.param gmp_r1=1.354k $ segment added by nsel0 (N = 13); its switch (about 0.2k) is counted
.param gmp_r2=2.546k $ segment added by nsel1 (N = 14): R linear in N, Gm = 140 uS at tt
.subckt gm_pump en nsel1 nsel0 ib vsp vsn pump_pulse fll_up fll_dn vctrl vdd vss
* --- bias: ib ends in an NMOS diode; a copy sets the PMOS tail bias
Nb0 ib ib vss vss nmos_lvt nfin=12        $ ib diode: 0.83 uA/fin, pin near 0.25 V
Nm pm ib vss vss nmos_lvt nfin=12         $ 1:1 copy of ib into the PMOS bias diode
NPm pm pm vdd vdd pmos_lvt nfin=16        $ PMOS bias diode, 10 uA at 0.6 uA/fin
NPt1 sa pm vdd vdd pmos_lvt nfin=42       $ tail of Pa: about 21 uA at 0.5 uA/fin (saturated with 0.1 V),
+                                         $ linear range 2*I0/Gm near 0.3 V
NPt2 sb pm vdd vdd pmos_lvt nfin=42       $ tail of Pb, matched
* --- degenerated pair
NPa ia vsp sa vdd pmos_slvt nfin=32       $ pair: 0.65 uA/fin, weak inversion over +-0.2 V; slvt for the
+                                         $ 0.3 V gates; 0.65 fF of the sampler's hold capacitance
NPb ib2 vsn sb vdd pmos_slvt nfin=32      $ pair, matched to NPa
R0 sa r1 {gmp_r0*rfac}                    $ degeneration at N = 12 (R1's type: Gm*R1 keeps no rfac)
R1 r1 r2 {gmp_r1*rfac}                    $ N = 13 segment
NPs1 r1 nsel0 r2 vdd pmos_slvt nfin=48    $ shorts R1 while nsel0 is low; 48 fins: Ron about 0.3k, counted in R1
R2 r2 sb {gmp_r2*rfac}                    $ N = 14 segment
NPs2 r2 nsel1 sb vdd pmos_slvt nfin=48    $ shorts R2 while nsel1 is low; Ron counted in R2
* --- loads and output mirrors: o gets Ia - Ib
N1a ia ia vss vss nmos_lvt nfin=20         $ load diode of Ia, about 1 uA/fin, near 0.27 V
N3 ps ia vss vss nmos_lvt nfin=20          $ copies Ia to the PMOS mirror (its drain sits at a fixed ps)
N1b ib2 ib2 nb vss nmos_lvt nfin=20        $ load diode of Ib, upper half of a 2-stack matched to N2
N1c nb ib2 vss vss nmos_lvt nfin=20        $ lower half: the stack doubles the channel length
N2 o ib2 no vss nmos_lvt nfin=20           $ sinks Ib at o: 2-stack, output conductance about 1/4 of one device
N2c no ib2 vss vss nmos_lvt nfin=20        $ lower half of the sink
NP5 ps ps pp vdd pmos_lvt nfin=24         $ PMOS mirror diode, 2-stack matched to NP6
NP5c pp ps vdd vdd pmos_lvt nfin=24       $ upper half
NP6 o ps po vdd pmos_lvt nfin=23          $ sources Ia at o: 2-stack, saturated up to vctrl = 0.50 V at 0.665 V
NP6c po ps vdd vdd pmos_lvt nfin=23       $ upper half of the source
* --- output gate: o to vctrl during pump_pulse and en
NPnd1 ppn pump_pulse vdd vdd pmos_rvt nfin=2   $ NAND(pump_pulse, en): drives the TG PMOS, inverter and Nrs
NPnd2 ppn en vdd vdd pmos_rvt nfin=2           $ NAND
Nnd1 ppn pump_pulse nx vss nmos_rvt nfin=2    $ NAND series pull-down, 2 fins for a sharp fall
Nnd2 nx en vss vss nmos_rvt nfin=2            $ NAND
NPinv ppg ppn vdd vdd pmos_rvt nfin=2      $ inverter: gate of the NMOS half of the gate
Ninv ppg ppn vss vss nmos_rvt nfin=2      $ inverter
Ntg o ppg vctrl vss nmos_lvt nfin=4       $ transmission gate, NMOS half: conducts at low vctrl; 4 fins keep
+                                         $ its drop under 50 mV at 20 uA (output devices stay saturated)
NPtg o ppn vctrl vdd pmos_lvt nfin=4       $ transmission gate, PMOS half: conducts at high vctrl
Nrs o ppn ps vss nmos_lvt nfin=1          $ between windows o rests on the source-mirror diode ps: the mirror
+                                          $ then balances itself (source = sink), o stays put and no Ia - Ib
+                                          $ charge piles up on o to be dumped into vctrl at the next window
* --- FLL assist, 3 ib/4 each way from one reference (fll_up and fll_dn are low in standby)
Nas dpa ib vss vss nmos_lvt nfin=9        $ assist reference: 9/12 of ib (about 7.6 uA at tt), 1.5 x the former 6 fins
+                                         $ for the centring from the rail (note 284); drain near 0.3 V like the ib diode
NPda xa dpa vdd vdd pmos_lvt nfin=12      $ reference diode, upper half of a 2-stack: 12 fins keep 0.6 uA/fin (the pump's
+                                         $ bias diode's density) at 1.5 x the current, so dpa stays where it was
NPdb dpa dpa xa vdd pmos_lvt nfin=12      $ reference diode, lower half
NPua xu dpa vdd vdd pmos_lvt nfin=12      $ up source, 1:1 2-stack copy of the reference (upper half)
NPub fu dpa xu vdd pmos_lvt nfin=12       $ up source, lower half: at the reference's density, saturated to vctrl = 0.5 V at 0.665 V
NPca xc dpa vdd vdd pmos_lvt nfin=12      $ copy for the down path, 1:1 2-stack, its drain at the NMOS
NPcb dna dpa xc vdd pmos_lvt nfin=12      $ diode's 0.32 V: the up source's drain voltage at mid-window
Nna dna dna xn vss nmos_lvt nfin=9        $ NMOS diode stack of the down path (upper half): 9 fins keep about 0.9 uA/fin
+                                         $ at 1.5 x the current, so dna stays near 0.32 V
Nnb xn dna vss vss nmos_lvt nfin=9        $ lower half
Nsa fd dna xs vss nmos_lvt nfin=9         $ down sink, 1:1 2-stack copy of Nna/Nnb (upper half)
Nsb xs dna vss vss nmos_lvt nfin=9        $ down sink, lower half
Nfs vctrl fll_dn fd vss nmos_lvt nfin=2   $ down switch: 2 fins, under 45 mV at 14 uA; the sink stays saturated down to
+                                         $ vth_lo (down current 1 % under 1.5 x the former at 0.185 V); 3 fins leaked more
+                                         $ and lost the centring deck's operating point at the rail (failure note 311)
NPfp fd fll_dn vdd vdd pmos_rvt nfin=1    $ parks fd at vdd while fll_dn is low: the off switch's gate is
+                                         $ then vctrl below its source (vctrl), 0.19 V or more in the window
NPfs vctrl fun fu vdd pmos_lvt nfin=3     $ up switch, on while fll_up: 3 fins for 1.5 x the current (its drop, and so
+                                         $ fu's swing, as with 2 fins at ib/2: the source stays saturated to 0.465 V); one
+                                         $ fin more than the down switch lifts the up current, the weaker one, at mid-window
Nfdp fu fun vss vss nmos_rvt nfin=1       $ parks fu at vss while fll_up is low: the off switch's gate is
+                                         $ then vdd - vctrl above its source (vctrl)
NPfi fun fll_up vdd vdd pmos_rvt nfin=1    $ fll_up inverter
Nfi fun fll_up vss vss nmos_rvt nfin=1    $ fll_up inverter
* --- local wire loads
Cw_pm pm vss {cw}    $ local wire load
Cw_sa sa vss {cw}    $ local wire load
Cw_sb sb vss {cw}    $ local wire load
Cw_r1 r1 vss {cw}    $ local wire load
Cw_r2 r2 vss {cw}    $ local wire load
Cw_ia ia vss {cw}    $ local wire load
Cw_ib2 ib2 vss {cw}   $ local wire load
Cw_nb nb vss {cw}    $ local wire load
Cw_no no vss {cw}    $ local wire load
Cw_pp pp vss {cw}    $ local wire load
Cw_po po vss {cw}    $ local wire load
Cw_o o vss {cw}     $ local wire load
Cw_ps ps vss {cw}    $ local wire load
Cw_ppn ppn vss {cw}   $ local wire load
Cw_nx nx vss {cw}    $ local wire load
Cw_ppg ppg vss {cw}   $ local wire load
Cw_fd fd vss {cw}    $ local wire load
Cw_fu fu vss {cw}    $ local wire load
Cw_fun fun vss {cw}   $ local wire load
Cw_dpa dpa vss {cw}    $ local wire load
Cw_xa xa vss {cw}    $ local wire load
Cw_xu xu vss {cw}    $ local wire load
Cw_xc xc vss {cw}    $ local wire load
Cw_dna dna vss {cw}    $ local wire load
Cw_xn xn vss {cw}    $ local wire load
Cw_xs xs vss {cw}    $ local wire load
.ends gm_pump
