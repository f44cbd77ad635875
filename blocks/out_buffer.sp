* out_buffer: buffers the ring's two phases (0 to vreg) onto vdd and makes three separate taps:
* the PHY clocks ckp/ckn, the sampler tap smp/smn (a period-referenced triangle) and the latch tap
* latp/latn. The sampler and the latches see the ring only through this block.
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Main loop):
*   en         in   0/vdd; low: no current (first stages and reference footed off, tail gate
*                   pulled to vdd)
*   inp inn    in   ring phases outp/outn, 0 to vreg (about 0.53 V), 4-7 GHz; AC-coupled here
*   ckp ckn    out  complementary CMOS clocks 0 to vdd to the PHY, 20 fF each plus wires;
*                   ckp in phase with inp
*   smp smn    out  sampler tap: differential triangle, peak 0.20-0.23 V, common mode
*                   0.27-0.34 V, about 3 fF on each (ss_sampler). Peak over slope 1.56-1.63 rad
*                   (a sine gives 1). smp - smn ramps up while inp - inn is high, so its rising
*                   zero crossing comes a quarter ring period (plus 18-30 ps) after that of
*                   inp - inn; the slope there is S = I_tail / C_tap, 4.5-5.1 V/ns at 5.6 GHz
*   latp latn  out  latch tap: complementary CMOS 0 to vdd, three sa_latch inputs (about 3 fF);
*                   taken from the clocks so that its rising edge sits within -6..+19 ps of the
*                   rising zero crossing of smp - smn at 5.6 GHz (q400 samples 45 ps after it)
*   vdd vss    supply 0.665-0.735 V, ground
* Budget (flaxlock architecture, Main loop): 1.5 mW at 5.6 GHz tt, 0.3 ps rms jitter, clock edge
* against vdd <= 0.2 ps/mV; duty 50 +- 3 %; S steady over corners (S*tau_p is a +-9 % item of
* the loop gain); under about 40 devices (this block: 33).
* Bench: benches/blocks/out_buffer.sp (blk_out_buffer); in the loop: tuning, loop.
*
* First stage (design review R9): the ring swings 0 to vreg but this block runs on vdd, so each
* phase is AC-coupled (ob_cc) into an rvt inverter whose resistive feedback (ob_rf) holds its
* input at its own trip point. The feedback makes x's mean equal to the input's bias, so x's duty
* is trip/vdd, about 50 %, at every corner, with no dead zone. The coupling pole is
* 1/(2 pi ob_rf (ob_cc + Cgate)), about 90 MHz: far below 4 GHz, and fast enough that the bias
* follows supply ripple below about 90 MHz.
* Clock path: x -> y (B, also the square that drives the sampler tap) -> ck (D, 20 fF). ckp comes
* from the inn chain (three inversions), ckn from the inp chain.
* Sampler tap: a PMOS tail current I is steered by yn/yp into smp or smn; each node has ob_cint
* to ground, and NMOS sinks (gates at the tap's own common mode vc, which two ob_rl resistors
* take from smp and smn) take I/2 from each. So smp - smn is a leaky integral of a +-I square:
* a triangle with slope S = I/C_tap at every crossing, whatever the leak, and its shape is set
* by the ring's period, not by any R or C. I is referenced to the ring's period too: a switched
* capacitor ob_csw, charged to ns and dumped to ground once a ring cycle, draws ob_csw*ns*f from
* ns; an OTA holds ns at ob_kns*vdd by setting the PMOS gate vbp of a master that feeds ns, and
* the tail is a 4x copy of that master. Hence
*   S = 4 * ob_csw * ob_kns * vdd * f / C_tap,   C_tap = ob_cint + load + parasitics,
* which moves only with vdd (+-5 %), the master/tail ratio and the fixed part of C_tap
* (the load and the MOS parasitics do not follow cfac). S is proportional to f, as the loop
* design expects (gm_pump's nsel table). Change the tap load and S changes as 1/C_tap:
* C_tap is about 12.8 fF + load (stand-in ring, tt, loads 0.3/3/6 fF: S 5.8/4.8/4.1 V/ns); for a
* lighter load than the 3 fF assumed here, raise ob_cint by the difference.
* Latch tap: from the clocks through one inverter each (E), so its edges are a clock delay later
* than y and land near the triangle's crossing (see latp above).
*
.param ob_cc=3f       $ coupling capacitor: 3 fF against about 0.5 fF at the gate keeps 85 % of the ring swing
.param ob_rf=500k     $ self-bias feedback: coupling pole near 90 MHz, injects only 18 mV of x into the input node
.param ob_cint=12f    $ tap capacitor per side: dominates C_tap (about 17 fF with the 3 fF load) so S follows it
.param ob_rl=40k      $ tap common-mode sense resistors: leak time constant 40k*17f = 0.7 ns, 3.8 ring periods
.param ob_csw=6.6f    $ switched capacitor: sets S near 4.7 V/ns and a 0.22 V peak at 5.6 GHz, tt
.param ob_kns=0.64    $ ns = 0.64 vdd: the master's drain sits near the tail's (vdd - 0.45 V)
.param ob_cfilt=60f   $ ns filter: 10 % ripple from the switched capacitor, non-dominant pole near 100 MHz
.param ob_ccomp=30f   $ OTA output pole: the reference loop settles within about 10-15 ns from cold
.subckt out_buffer en inp inn ckp ckn smp smn latp latn vdd vss
* --- enable footers
Nfoot va en vss vss nmos_rvt nfin=4           $ first-stage footer: 4 fins drop under 10 mV at the 5 uA crossbar current
Nfoot2 vq en vss vss nmos_rvt nfin=2          $ reference footer, separate so the first stages' current cannot move ob_kns*vdd
* --- first stage: AC-coupled, self-biased inverters
Cc_p inp gp {ob_cc*cfac}                      $ AC coupling from the ring (ob_cc)
Rf_p xp gp {ob_rf*rfac}                       $ self-bias at the trip point (ob_rf)
NI1p xp gp vdd vdd pmos_rvt nfin=2            $ rvt, equal fins: trip 0.35 V = vdd/2, gain about 30
NI1n xp gp va vss nmos_rvt nfin=2             $ 2 fins: 0.3 fF gate keeps the ring load small, enough drive for B
Cc_n inn gn {ob_cc*cfac}                      $ AC coupling, inn side
Rf_n xn gn {ob_rf*rfac}                       $ self-bias, inn side
NI2p xn gn vdd vdd pmos_rvt nfin=2            $ as NI1p, inn side
NI2n xn gn va vss nmos_rvt nfin=2             $ as NI1n, inn side
* --- y: full-swing squares (clock drivers, tap steering, switched capacitor)
NBp yp xp vdd vdd pmos_lvt nfin=8             $ drives about 4 fF (D, E, steering and switch gates); P:N 8:6 evens the edges
NBn yp xp vss vss nmos_lvt nfin=6             $ B pull-down
NBp2 yn xn vdd vdd pmos_lvt nfin=8            $ as NBp, inn side
NBn2 yn xn vss vss nmos_lvt nfin=6            $ as NBn, inn side
* --- clock drivers
NDp ckn yp vdd vdd pmos_lvt nfin=12           $ 20 fF plus wires in about 12 ps; P:N 12:10 for equal edges
NDn ckn yp vss vss nmos_lvt nfin=10           $ ckn pull-down
NDp2 ckp yn vdd vdd pmos_lvt nfin=12          $ as NDp: ckp from the inn chain is in phase with inp
NDn2 ckp yn vss vss nmos_lvt nfin=10          $ ckp pull-down
* --- latch tap: one clock delay after y, so its edges meet the triangle's crossing
NEp latp ckn vdd vdd pmos_lvt nfin=3          $ 3 fF of latch inputs in about 10 ps
NEn latp ckn vss vss nmos_lvt nfin=2          $ latp pull-down
NEp2 latn ckp vdd vdd pmos_lvt nfin=3         $ as NEp
NEn2 latn ckp vss vss nmos_lvt nfin=2         $ as NEn
* --- sampler tap: steered tail into two leaky integrators
Ntc1 tm vbp vdd vdd pmos_slvt nfin=56         $ tail, 2-stack, 4x the master (56:14), about 75 uA; 56 fins keep it saturated at 0.22 V (ss)
Ntc2 tl vbp tm vdd pmos_slvt nfin=56          $ tail, upper device
Nsp smp yn tl vdd pmos_slvt nfin=16           $ steering switch: on while inp is high, 16 fins drop about 50 mV
Nsn smn yp tl vdd pmos_slvt nfin=16           $ steering switch, other side
Cip smp vss {ob_cint*cfac}                    $ tap integrating capacitor (ob_cint)
Cin smn vss {ob_cint*cfac}                    $ tap integrating capacitor, other side
Rcp smp vc {ob_rl*rfac}                       $ common-mode sense and leak (ob_rl)
Rcn smn vc {ob_rl*rfac}                       $ common-mode sense and leak, other side
Nkp smp vc vss vss nmos_lvt nfin=12           $ sink of I/2, gate at the common mode: 12 fins set it at 0.27-0.32 V
Nkn smn vc vss vss nmos_lvt nfin=12           $ sink, other side
* --- period-referenced current: master, switched capacitor, OTA
Nmc1 mm vbp vdd vdd pmos_slvt nfin=14         $ master, same 2-stack as the tail, 1/4 of it
Nmc2 ns vbp mm vdd pmos_slvt nfin=14          $ master, upper device; drain at ns near the tail's drain voltage
Cf ns vss {ob_cfilt*cfac}                     $ switched-capacitor ripple filter (ob_cfilt)
Nw1 cs yp ns vdd pmos_slvt nfin=10            $ switch to ns while yp low: 10 fins settle Csw to 0.5 % in a half period
Nw2 cs yp vss vss nmos_rvt nfin=6             $ dump to ground while yp high; rvt so it opens before Nw1 closes
Csw cs vss {ob_csw*cfac}                      $ the period reference (ob_csw)
Rr1 vdd rf {(1-ob_kns)*1000k*rfac}            $ reference ob_kns*vdd: 1 Mohm string, 0.7 uA
Rr2 rf vq {ob_kns*1000k*rfac}                 $ reference, lower leg
Rot ot vq {40k*rfac}                          $ OTA tail: about 6 uA, slews vbp at 0.2 V/ns into ob_ccomp
Non1 m1 ns ot vss nmos_slvt nfin=2            $ OTA input, ns side; slvt so the pair works at 0.45 V inputs
Non2 vbp rf ot vss nmos_slvt nfin=2           $ OTA input, reference side; ns above rf lifts vbp (less current)
Nom1 m1 m1 vdd vdd pmos_rvt nfin=2            $ OTA mirror, diode
Nom2 vbp m1 vdd vdd pmos_rvt nfin=2           $ OTA mirror, output to vbp
Ccomp vbp vdd {ob_ccomp*cfac}                 $ OTA output pole (ob_ccomp), to vdd like the tail's gate-source
Nenp vbp en vdd vdd pmos_rvt nfin=1           $ en low: vbp to vdd, tail and master off
* --- wire loads of the local nets
Cw_va va vss {cw}  $ local wire load
Cw_vq vq vss {cw}  $ local wire load
Cw_gp gp vss {cw}  $ local wire load
Cw_gn gn vss {cw}  $ local wire load
Cw_xp xp vss {cw}  $ local wire load
Cw_xn xn vss {cw}  $ local wire load
Cw_yp yp vss {cw}  $ local wire load
Cw_yn yn vss {cw}  $ local wire load
Cw_tm tm vss {cw}  $ local wire load
Cw_tl tl vss {cw}  $ local wire load
Cw_vc vc vss {cw}  $ local wire load
Cw_mm mm vss {cw}  $ local wire load
Cw_ns ns vss {cw}  $ local wire load
Cw_cs cs vss {cw}  $ local wire load
Cw_rf rf vss {cw}  $ local wire load
Cw_ot ot vss {cw}  $ local wire load
Cw_m1 m1 vss {cw}  $ local wire load
Cw_vbp vbp vss {cw}  $ local wire load
.ends out_buffer
