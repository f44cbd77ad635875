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
*                    gate logic. tau_p is timed by devices only: it follows no resistor (rfac)
*   lat400      out  0/vdd, 400 MHz, duty 49 %; rises about 29 ps after the sampling instant with 3 fF
*                    on it (25-33 ps over the corners, blk_ss_pulser); one sa_latch clk pin and its wire
*   vdd vss     supply 0.665-0.735 V, ground
* Budget (flaxlock architecture, Main loop; design review, the note after R13): sampling instant
* against vdd <= 0.2 ps/mV; detector jitter 0.8 ps rms with the in-band floor <= -105 dBc/Hz;
* detector (pulser, sampler, pump) 0.6 mW at tt and under about 60 devices together.
* Bench: benches/blocks/ss_pulser.sp (blk_ss_pulser); in the loop: loop.
*
* Structure: r1 = NAND(ref, en) falls at the ref edge; three inverters make r4, a copy of ref
* three gate delays later, and smp_pulse = NOR(r1, r4). The reference path to the sampling
* instant is therefore only five gates (28-45 ps), which keeps its supply sensitivity low.
* lat400's delay is an RC stage: an inverter whose pull-up charges a MOS capacitor through an ideal
* resistor (R1's type, {rfac}) and whose pull-down resets it at once, R*C*ln2 with the trip near
* vdd/2. It starts from r1. lat400 is not in the loop gain, so its resistor may follow rfac.
*
* The pump window tau_p is in the loop gain Gm*R1*S*tau_p*Kv/f0. gm_pump's Gm goes as 1/R, so
* Gm*R1 holds when R moves apart from C; an RC window (tau_p as R, the first cut's 55k + 71k) made
* the gain go as R (flaxlock failure note 221). So the window is made of devices only: stacks
* of one-fin slvt PMOS with their gates at vss (always on, so their current is set by process,
* temperature and vdd, never by rfac or cfac) charge xp, a PMOS MOS capacitor, through a latn-gated
* switch; Np1 resets xp while latn is high. A device delay is longer at ss and at 100 C (vdd is above
* the devices' zero-temperature-coefficient point) and shorter at ff and cold: the opposite of the
* rest of the gain product (S*Kv/f0*Gm*R1), about -22 % at ss_hot and +15 % at ff_cold against tt
* (model snapshot of 2026-12-21). xp's trip is a PMOS-heavy inverter (NPq, Nq), whose trip rises
* about 0.7 mV a mV of vdd and so takes back part of the stacks' faster charge at a higher vdd; a second inverter (NPz, Nz) gives z, a sharp copy of xp past the trip, and
* pump_pulse = NOR(latn, z) begins with lat400 and ends at the trip.
* Measured (blk_ss_pulser, working tree of 2026-12-21): tau_p 170-254 ps over the five corners,
* 193.7 at tt, and 193.66 / 193.69 ps at tt with rfac 0.8 / 1.2 (the RC window: 163 / 223 ps).
* tau_p against vdd: -0.13 to -0.33 ps/mV (the RC window: -0.04 to +0.01 %/mV; failure note 241);
* it scales the loop gain only (about 0.1 %/mV), as the pump's net current in the window is zero
* at lock. The doubled-wire run moves tau_p to 203 ps and the boost ratio to 1.93 at tt (open).
* Boost: stack A (4 devices) always charges xp; stack B (boost switch, then 2 devices) is in
* parallel while boost is low and open while it is high, halving the current: 2 tau_p. B is made a
* little stronger than A (its last device 2-fin lvt) because the gates' fixed delay is in both
* windows once (boost ratio 1.97-2.03, blk_ss_pulser). Both stacks hang from vdd and meet at pt
* above the one switch, so no node floats between two off devices (with the switch on top of each
* stack, a node between the latn switch and the open boost switch floated and the operating point
* failed at ff_cold and ss_cold: flaxlock failure note 240).
*
* lat400's resistor moves its delay about 1.1 ps a kohm; 39k gave 42-53 ps, which put q400 next to
* the latch tap's falling edge (design review W8). The delay is set with the loop bench's 3 fF on
* lat400. 18k (25 ps, the architecture's figure) left q400 29.6 ps after the latch tap's rising edge
* at ss_hot, where that edge comes 22 ps after the sampler tap's crossing (6 ps at tt; loop bench):
* 22k puts q400 about 4 ps later at every corner, nearer the middle of the tap's high phase.
.param ssp_rlat=22k   $ lat400 delay: R*C*ln2 + two gates = 29 ps after the sampling instant at tt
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
* --- pump window: device-only charge of xp from latn, trip inverter, NOR(latn, z)
NPa1 pa1 vss vdd vdd pmos_slvt nfin=1      $ stack A, always on: one-fin devices in series set the charge
NPa2 pa2 vss pa1 vdd pmos_slvt nfin=1      $ current; slvt: the least vdd sensitivity (failure note 241);
NPa3 pa3 vss pa2 vdd pmos_slvt nfin=1      $ no resistor anywhere in the window, so tau_p follows no rfac
NPa4 pt vss pa3 vdd pmos_lvt nfin=1        $ lvt: A a little weaker at ss than B, which narrows the boost
+                                          $ ratio's spread (all slvt, B's last 2-fin: 1.95-2.02)
NPb1 pb1 boost vdd vdd pmos_lvt nfin=1     $ stack B: boost switch, on while boost is low
NPb2 pb2 vss pb1 vdd pmos_slvt nfin=1      $ stack B, always on
NPb3 pt vss pb2 vdd pmos_lvt nfin=2        $ 2-fin lvt: B a little stronger than A, as the gates' fixed
+                                          $ delay sits once in each window (failure note 242)
NPt xp latn pt vdd pmos_slvt nfin=2        $ the window's switch: both stacks into xp while latn is low
Np1 xp latn vss vss nmos_rvt nfin=2        $ reset: xp low while latn is high
Ncp vdd xp vdd vdd pmos_slvt nfin=121      $ pump stage MOS capacitor, inverted over 0..trip: 121 fins set
+                                          $ tau_p 194 ps at tt (its charge does not follow cfac)
NPq y xp vdd vdd pmos_lvt nfin=6           $ trip inverter, PMOS-heavy: trip about 0.4 V at tt, rising with
Nq y xp vss vss nmos_slvt nfin=1           $ vdd (a NOR on xp alone: 0.21 ps/mV at tt, this 0.17: note 241)
NPz z y vdd vdd pmos_lvt nfin=1            $ z: xp past the trip, sharp
Nz z y vss vss nmos_lvt nfin=1             $ z inverter: drives the NOR's z pins
NPo1 po1 z vdd vdd pmos_lvt nfin=4         $ NOR(latn, z) pull-up stack, z side
NPo2 pump_pulse latn po1 vdd pmos_lvt nfin=4   $ NOR pull-up stack, latn side: the window's start
No1 pump_pulse z vss vss nmos_lvt nfin=1   $ NOR pull-down from z: ends the window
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
Cw_pa1 pa1 vss {cw}   $ local wire load
Cw_pa2 pa2 vss {cw}   $ local wire load
Cw_pa3 pa3 vss {cw}   $ local wire load
Cw_pb1 pb1 vss {cw}   $ local wire load
Cw_pb2 pb2 vss {cw}   $ local wire load
Cw_pt pt vss {cw}     $ local wire load
Cw_xp xp vss {cw}     $ local wire load
Cw_po1 po1 vss {cw}   $ local wire load
Cw_y y vss {cw}       $ local wire load
Cw_z z vss {cw}       $ local wire load
.ends ss_pulser
