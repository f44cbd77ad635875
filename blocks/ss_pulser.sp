* ss_pulser: timing of the sub-sampling detector. From each rising edge of ref it makes the
* sampling pulse (the sampling instant is its falling edge), the pump window that follows it, and
* the q400 latch clock about 25-30 ps after the sampling instant, so that q400 (counting the switch's
* early opening and the latch's own delay) samples about a quarter ring period after the locked
* crossing (flaxlock architecture, Frequency plan; design review W8).
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Main loop):
*   en          in   0/vdd, low: every output held low (standby)
*   boost       in   0/vdd, high: pump window 2 tau_p (after wake and FTL handover)
*   ref         in   400 MHz reference, 0/vdd, 20 ps edges
*   ib          in   10 uA from cgm_bias (ib_sspd); this first cut times nothing from it and only
*                    ends it in a diode (the pin sits near 0.35 V)
*   smp_pulse   out  0/vdd, 20-33 ps high from each rising ref edge; drives ss_sampler's switches
*   pump_pulse  out  0/vdd, tau_p 194 ps at tt (2 tau_p with boost), starting with lat400, about
*                    22-27 ps after the sampling instant (smp_pulse is low by then); drives gm_pump's
*                    gate logic
*   lat400      out  0/vdd, 400 MHz, duty 49 %; rises about 29 ps after the sampling instant with 3 fF
*                    on it (26-33 ps over the corners, blk_ss_pulser); one sa_latch clk pin and its wire
*   vdd vss     supply 0.665-0.735 V, ground
* Budget (flaxlock architecture, Main loop; design review, the note after R13): sampling instant
* against vdd <= 0.2 ps/mV; detector jitter 0.8 ps rms with the in-band floor <= -105 dBc/Hz;
* detector (pulser, sampler, pump) 0.6 mW at tt and under about 60 devices together.
* Bench: benches/blocks/ss_pulser.sp (blk_ss_pulser); in the loop: loop.
*
* Structure: r1 = NAND(ref, en) falls at the ref edge; three inverters make r4, a copy of ref
* three gate delays later, and smp_pulse = NOR(r1, r4). The reference path to the sampling
* instant is therefore only five gates (28-45 ps), which keeps its supply sensitivity low.
* The two slow delays are RC stages, an inverter whose pull-up charges a MOS capacitor through an
* ideal resistor (R1's type, {rfac}) and whose pull-down resets it at once, so each delay is
* R*C*ln2 with the trip at about vdd/2: nearly independent of vdd and temperature, and moving
* with rfac only (the MOS capacitors do not follow cfac). The PMOS capacitors cancel part of rfac
* (their threshold moves against it over process): tau_p is 179-221 ps over the five corners,
* tt 194 ps (blk_ss_pulser), about +-10 %, wider than the S*tau_p share of +-9 % by itself.
* The lat stage starts from r1; the pump stage starts from lat_n, so pump_pulse = NOR(lat_n, xp)
* begins with lat400; boost adds a second resistor, doubling R.
*
* lat400's resistor moves its delay about 1.1 ps a kohm; 39k gave 42-53 ps, which put q400 next to
* the latch tap's falling edge (design review W8). The delay is set with the loop bench's 3 fF on
* lat400. 18k (25 ps, the architecture's figure) left q400 29.6 ps after the latch tap's rising edge
* at ss_hot, where that edge comes 22 ps after the sampler tap's crossing (6 ps at tt; loop bench):
* 22k puts q400 about 4 ps later at every corner, nearer the middle of the tap's high phase.
.param ssp_rlat=22k   $ lat400 delay: R*C*ln2 + two gates = 29 ps after the sampling instant at tt
.param ssp_rtau=55k   $ pump window: R*C*ln2 plus the NOR = tau_p, 194 ps at tt (centred on the corners)
.param ssp_rboost=71k $ added in series when boost is high: 2 tau_p (ratio 1.95-2.03)
.subckt ss_pulser en boost ref ib smp_pulse pump_pulse lat400 vdd vss
* --- ib termination
Nib ib ib vss vss nmos_rvt nfin=2          $ ends ib_sspd: 2 fins put the pin near 0.35 V
* --- reference path to the sampling instant
NPg1 r1 ref vdd vdd pmos_rvt nfin=2        $ NAND(ref, en): r1 = ref_n while en; small ref pin load
NPg2 r1 en vdd vdd pmos_rvt nfin=1         $ NAND, enable side (static)
Ng1 r1 ref nx vss nmos_lvt nfin=4          $ NAND pull-down, 2-stack: 4 fins for a sharp r1 fall
Ng2 nx en vss vss nmos_lvt nfin=4          $ NAND pull-down, enable
NPi2 r2 r1 vdd vdd pmos_rvt nfin=1         $ delay inverter 1 of 3: width of smp_pulse
Ni2 r2 r1 vss vss nmos_rvt nfin=1          $ delay inverter 1
NPi3 r3 r2 vdd vdd pmos_rvt nfin=1         $ delay inverter 2
Ni3 r3 r2 vss vss nmos_rvt nfin=1          $ delay inverter 2
NPi4 r4 r3 vdd vdd pmos_rvt nfin=2         $ delay inverter 3: drives the NOR's 4-fin pull-down
Ni4 r4 r3 vss vss nmos_rvt nfin=2          $ delay inverter 3
NPs1 sm1 r4 vdd vdd pmos_lvt nfin=6        $ NOR(r1, r4) pull-up stack: 6 fins lift the switch gates in ~10 ps
NPs2 smp_pulse r1 sm1 vdd pmos_lvt nfin=6  $ NOR pull-up stack, r1 side
Ns1 smp_pulse r4 vss vss nmos_lvt nfin=4   $ NOR pull-down from r4: the sampling edge, sharp
Ns2 smp_pulse r1 vss vss nmos_lvt nfin=2   $ NOR pull-down from r1 (ref low): holds the output low
* --- lat400: RC stage from r1, then two inverters
NPl1 rl r1 vdd vdd pmos_rvt nfin=2         $ lat stage pull-up into the resistor
Rl rl xl {ssp_rlat*rfac}                   $ lat stage resistor, R1's type
Nl1 xl r1 vss vss nmos_rvt nfin=2          $ lat stage reset: xl low within a few ps of ref falling
Ncl vdd xl vdd vdd pmos_slvt nfin=10       $ lat stage MOS capacitor, PMOS as in the pump stage
NPl2 latn xl vdd vdd pmos_rvt nfin=2       $ sharpening inverter, trip near vdd/2; 2 fins drive the 6-fin
+                                          $ output stage and the pump stage (1 fin: 8 ps slower)
Nl2 latn xl vss vss nmos_rvt nfin=2        $ sharpening inverter
NPl3 lat400 latn vdd vdd pmos_lvt nfin=6   $ output inverter: one sa_latch clk pin (0.8 fF) and its wire, 3 fF
+                                          $ in the loop bench; 6 fins: 2.4 ps a fF (3 fins: 4.5)
Nl3 lat400 latn vss vss nmos_lvt nfin=6    $ output inverter
* --- pump window: RC stage from latn, NOR(latn, xp)
NPp1 rb latn vdd vdd pmos_rvt nfin=2       $ pump stage pull-up
Rb rb rp {ssp_rboost*rfac}                 $ boost resistor, shorted unless boost is high
NPb rb boost rp vdd pmos_lvt nfin=4        $ boost switch: conducts while boost is low; rb sits near vdd
Rp rp xp {ssp_rtau*rfac}                   $ pump stage resistor, R1's type
Np1 xp latn vss vss nmos_rvt nfin=2        $ pump stage reset: xp low while latn is high
Ncp vdd xp vdd vdd pmos_slvt nfin=40       $ pump stage MOS capacitor (PMOS, inverted over 0..vdd/2): its
+                                          $ threshold moves against rfac over process, tau_p +-9 %
NPo1 po1 xp vdd vdd pmos_lvt nfin=4        $ NOR(latn, xp) pull-up stack, xp side; 4 fins put its trip near vdd/2
NPo2 pump_pulse latn po1 vdd pmos_lvt nfin=4   $ NOR pull-up stack, latn side
No1 pump_pulse xp vss vss nmos_lvt nfin=1  $ NOR pull-down from xp: ends the window
No2 pump_pulse latn vss vss nmos_lvt nfin=2    $ NOR pull-down from latn: holds it low between windows
* --- local wire loads
Cw_r1 r1 vss {cw}     $ local wire load
Cw_nx nx vss {cw}     $ local wire load
Cw_r2 r2 vss {cw}     $ local wire load
Cw_r3 r3 vss {cw}     $ local wire load
Cw_r4 r4 vss {cw}     $ local wire load
Cw_sm1 sm1 vss {cw}   $ local wire load
Cw_rl rl vss {cw}     $ local wire load
Cw_xl xl vss {cw}     $ local wire load
Cw_latn latn vss {cw} $ local wire load
Cw_rb rb vss {cw}     $ local wire load
Cw_rp rp vss {cw}     $ local wire load
Cw_xp xp vss {cw}     $ local wire load
Cw_po1 po1 vss {cw}   $ local wire load
.ends ss_pulser
