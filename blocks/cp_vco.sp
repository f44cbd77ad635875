* cp_vco: the multiplier's ring VCO. A three-stage inverter ring runs from its own supply node vring,
* which a PMOS source follower holds at vctrl + Vsg: the follower's gate is the control input, and a
* PMOS current source from vdd feeds vring, so that the ring frequency follows vctrl with the low
* output impedance of the follower. The current source mirrors 10 uA from the pump's ib diode (ibn)
* through an RC filter (10 kHz) that removes the bias chain's noise. While en is low a replica diode at
* 16 times the current (16 x the fins) holds the filter capacitor at the same gate voltage through a
* switch, so that the filter is charged within 0.3 us of ib appearing and the ring starts at full bias
* when en rises; through the 400 kOhm alone the filter took tens of microseconds after power-up
* (docs/failures/059). The switch is an NMOS alone: while en is high the replica's node floats to
* within 48-60 mV of vdd, and a PMOS half with its gate at vdd leaked 46-67 nA into the filter at
* 100 C, which held vbf 22 mV off vbd and slowed the ring 15-17 % (docs/failures/101); the NMOS sits
* at Vgs = -vbf (about -0.3 V) and leaks under 50 pA. The replica is needed only once, after ib
* appears: while ib stays on, Rf holds the filter at vbd whatever en does. So a timer on the bias pin
* cuts it (design review L5): a PMOS pair from vbd (about ib/8) charges Ct, and once Ct passes the
* inverters' threshold (0.39-1.21 us after the bias's en over the five corners, 3.4-4.2 times the
* precharge; blk_cp_vco_bias) the replica and its switch stay off until ib goes away (Rt Ct = 2 us
* empties Ct). While en is low a multiplier then draws about 2 x ib from vdd (this block's bias diode
* and the pump's PMOS copy: 20-45 uW for both multipliers) instead of 18 x ib (docs/failures/171).
* A NAND with en and an inverter restore the ring's 0..vring swing to a 0..vdd clock.
* Ports: en (in, 0/vdd; low: ring source off, vring discharged, clk held low)
*        vctrl (in, loop filter voltage, f rising with vctrl; 0.10-0.50 V covers 300-550 MHz, the lock
*             points sit at 0.16-0.25 V over corners on the real bias, blk_cp_vco_bias)
*        ibn (in, gate voltage of the pump's ib diode, on its own cgm_bias pin (ib_m375 or ib_m425,
*             7.3-14.6 uA over corners into that diode, blk_cp_vco_bias); this block draws 1 x ib
*             through its mirror, and 16 x ib more through the start-up replica while en is low
*             until the timer has run, 0.39-1.21 us after ib appears)
*        clk (out, 0/vdd, 375 or 425 MHz in lock)  vdd vss
* Budget (flaxlock architecture, Blocks: cp_mult): 300-550 MHz covered at every corner; with the rest
* of cp_mult <= 3 ps rms jitter and <= 0.8 mW: on the real bias the source's 85 x ib draws about
* 0.86 mW a multiplier at ff_hot (open: docs/failures/173). While en is low, after the timer, nothing
* but the bias diode's 1 x ib and the timer's Rt (design review L5). The ring current (about 0.55 mA
* at 425 MHz, typical) is set by the jitter budget: ring thermal noise and the regulator's noise both
* fall with current.
* Bench: benches/blocks/cp_vco.sp (range at every corner, ideal 10 uA), benches/blocks/cp_vco_bias.sp
* (range, start-up and standby draw on the transistor cgm_bias), benches/blocks/cp_mult.sp (closed loop).
.param cp_vco_ninv=135   $ ring inverter fins: with cp_vco_ncap puts 425 MHz near vring = 0.45 V (typical)
.param cp_vco_ncap=20000 $ ring node MOS capacitor fins (about 1 pF a node in inversion): ring power, hence noise
.param cp_vco_nsrc=340   $ current source fins: 85 x ib caps f_max above 550 MHz at ss_cold (0.62 mA on its 7.34 uA: 588 MHz at 0.50 V, blk_cp_vco_bias)
.param cp_vco_nfol=384   $ follower fins: low Vsg keeps vctrl in the pump's compliance; 384, not 256, because it sinks the source's excess, which grows with ib: 308 MHz at 0.10 V at ff_hot on the real bias with 256 (docs/failures/170)
.param cp_vco_rf=400k    $ bias filter R: with cp_vco_cf a 10 kHz corner, far below the loop bandwidth
.param cp_vco_cf=40p     $ bias filter C (to vdd, so the source's Vsg is what is held)
.param cp_vco_cr=5p      $ vring decoupling: absorbs the ring's current pulses; pole with 1/gm near 200 MHz
.subckt cp_vco en vctrl ibn clk vdd vss
Ne1 enb en vdd vdd pmos_rvt nfin=4              $ enable inverter: 4 fins drive the gates on enb (Ndis, Ntg2)
Ne2 enb en vss vss nmos_rvt nfin=4              $ enable inverter
Nbm vbd ibn nbm vss nmos_rvt nfin=8             $ 1:1 copy of the pump's ib diode (8+8 fins, stacked like it)
Nbm2 nbm ibn vss vss nmos_rvt nfin=8            $ lower device of the stacked mirror
Nbd vbd vbd vdd vdd pmos_rvt nfin=4             $ PMOS diode at 10 uA: source is 85 x its fins
Rf vbd vbf {cp_vco_rf*rfac}                     $ bias noise filter resistor
Cf vbf vdd {cp_vco_cf*cfac}                     $ bias noise filter capacitor
Nbr vbr vbr vdd vdd pmos_rvt nfin=64            $ start-up replica of Nbd: 16 x its fins at 16 x its current, the same gate voltage
Nrs vbr rep nrs vss nmos_rvt nfin=64            $ replica on while rep is high (en low, timer running) only; switch above the mirror keeps the mirror's Vds as Nbm's
Nrm1 nrs ibn nr1 vss nmos_rvt nfin=128          $ replica mirror, 16 x Nbm: 160 uA slews the 40 pF filter by 0.37 V in 0.1 us
Nrm2 nr1 ibn vss vss nmos_rvt nfin=128          $ lower device of the replica mirror
Nbyn vbr rep vbf vss nmos_slvt nfin=48          $ filter precharge switch, NMOS alone (no PMOS half: it leaked, docs/failures/101); slvt and 48 fins: Vgs is only vdd - vbf (0.33-0.40 V), and vbf must be within 2 mV of vbd 0.29 us after ib at ss_hot (32 fins: 3 mV)
* --- replica timer (L5): Ct charged from vbd at about ib/8; rep = NOR(en, done) arms the replica
Ntc1 ntc vbd vdd vdd pmos_rvt nfin=1            $ timer current, upper: two 1-fin devices in series, about ib/8
Ntc2 vt vbd ntc vdd pmos_rvt nfin=1             $ timer current, lower
Ct vt vss {2p*cfac}                             $ timer capacitor: 778 ns from the bias's en at tt, 0.39-1.21 us over corners (blk_cp_vco_bias)
Rt vt vss {1meg*rfac}                           $ empties Ct once ib is gone; with ib on the timer's current holds vt near vdd
Nti1 vtb vt vdd vdd pmos_rvt nfin=1             $ threshold inverter on the slow ramp (its crossing current flows once)
Nti2 vtb vt vss vss nmos_rvt nfin=1             $ threshold inverter
Ntd1 done vtb vdd vdd pmos_rvt nfin=1           $ done: high once the timer has run
Ntd2 done vtb vss vss nmos_rvt nfin=1           $ done
Nrp1 nrp en vdd vdd pmos_rvt nfin=8             $ NOR(en, done), pull-up in series: rep high only with en low and the timer running
Nrp2 rep done nrp vdd pmos_rvt nfin=8           $ NOR pull-up, second
Nrn1 rep en vss vss nmos_rvt nfin=4             $ NOR pull-down from en: 4 fins on the 112 fins of Nrs and Nbyn, as the enable inverter had
Nrn2 rep done vss vss nmos_rvt nfin=4           $ NOR pull-down from the timer
Ntg1 vbs en vbf vss nmos_rvt nfin=2             $ gate switch (NMOS half): connects the held bias when en is high
Ntg2 vbs enb vbf vdd pmos_rvt nfin=2            $ gate switch (PMOS half)
Noff vbs en vdd vdd pmos_rvt nfin=1             $ holds the source's gate at vdd (off) when en is low
Nsrc vring vbs vdd vdd pmos_rvt nfin={cp_vco_nsrc}   $ ring supply current source, 0.8 mA
Nfol vss vctrl vring vdd pmos_slvt nfin={cp_vco_nfol} $ source follower: vring = vctrl + Vsg, sinks the current the ring does not take
Ndis vring enb vss vss nmos_rvt nfin=4          $ discharges vring when en is low: the ring stops
Cr vring vss {cp_vco_cr*cfac}                   $ vring decoupling
Np1 r1 r3 vring vdd pmos_rvt nfin={cp_vco_ninv} $ ring stage 1, PMOS
Nn1 r1 r3 vss vss nmos_rvt nfin={cp_vco_ninv}   $ ring stage 1, NMOS: equal fins, the rvt PMOS and NMOS are close in drive
Np2 r2 r1 vring vdd pmos_rvt nfin={cp_vco_ninv} $ ring stage 2, PMOS
Nn2 r2 r1 vss vss nmos_rvt nfin={cp_vco_ninv}   $ ring stage 2, NMOS
Np3 r3 r2 vring vdd pmos_rvt nfin={cp_vco_ninv} $ ring stage 3, PMOS
Nn3 r3 r2 vss vss nmos_rvt nfin={cp_vco_ninv}   $ ring stage 3, NMOS
Nca1 vss r1 vss vss nmos_rvt nfin={cp_vco_ncap} $ MOS load capacitor, node 1: sets f per unit current
Nca2 vss r2 vss vss nmos_rvt nfin={cp_vco_ncap} $ MOS load capacitor, node 2
Nca3 vss r3 vss vss nmos_rvt nfin={cp_vco_ncap} $ MOS load capacitor, node 3
Nb1 o1 r3 vdd vdd pmos_rvt nfin=1               $ output NAND, weak PMOS: r3 high is only vring (0.4-0.5 V)
Nb1e o1 en vdd vdd pmos_rvt nfin=1              $ output NAND, en input: o1 high (clk low) when en is low
Nb2 o1 r3 nb vss nmos_slvt nfin=4               $ output NAND, strong low-Vt NMOS: switches for r3 high down to vring = 0.3 V
Nb2e nb en vss vss nmos_slvt nfin=4             $ output NAND, en series device (low Vt like Nb2)
Nb3 clk o1 vdd vdd pmos_rvt nfin=4              $ clock driver: 10 fF port load plus the divider; edges 84 ps 10-90 % at tt (ftlread stage 3: cp_mult clk into 10 fF); 63-128 ps over the five corners (blk_sa_latch_mult)
Nb4 clk o1 vss vss nmos_rvt nfin=4              $ clock driver
Cw_enb enb vss {cw}   $ local wire load
Cw_vbd vbd vss {cw}   $ local wire load
Cw_nbm nbm vss {cw}   $ local wire load
Cw_vbf vbf vss {cw}   $ local wire load
Cw_vbs vbs vss {cw}   $ local wire load
Cw_vbr vbr vss {cw}   $ local wire load
Cw_nrs nrs vss {cw}   $ local wire load
Cw_nr1 nr1 vss {cw}   $ local wire load
Cw_ntc ntc vss {cw}   $ local wire load
Cw_vt vt vss {cw}     $ local wire load
Cw_vtb vtb vss {cw}   $ local wire load
Cw_done done vss {cw} $ local wire load
Cw_nrp nrp vss {cw}   $ local wire load
Cw_rep rep vss {cw}   $ local wire load
Cw_vring vring vss {cw}  $ local wire load
Cw_r1 r1 vss {cw}     $ local wire load
Cw_r2 r2 vss {cw}     $ local wire load
Cw_r3 r3 vss {cw}     $ local wire load
Cw_o1 o1 vss {cw}     $ local wire load
Cw_nb nb vss {cw}     $ local wire load
.ends cp_vco
