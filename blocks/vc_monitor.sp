* vc_monitor: two clocked comparators on the loop's control voltage, for drift tracking.
* At the rising edge of clk, vc_lo takes (vctrl < vth_lo) and vc_hi takes (vctrl > vth_hi); both
* hold until the next rising edge.
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Tracking loop front end):
*   clk     in   0/vdd, ref25 (25 MHz); sampling on its rising edge
*   vctrl   in   loop control voltage, usable 0.15-0.50 V; C2 = 1.3 pF behind it, Kv about 0.6 GHz/V
*   vth_lo  in   0.185 V from cgm_bias (10 % of the usable range)
*   vth_hi  in   0.465 V from cgm_bias (90 % of the usable range)
*   vc_lo   out  0/vdd, 1 when vctrl < vth_lo at the last rising clk edge
*   vc_hi   out  0/vdd, 1 when vctrl > vth_hi at the last rising clk edge
*   vdd     supply (0.665-0.735 V)
*   vss     ground
* Budget (flaxlock architecture, Main loop and Blocks): kickback onto vctrl a few aC per clock edge
* (the reference spur budget), offset 3 sigma small against the 35 mV margin to the usable range,
* power inside the 0.7 mW of cgm_bias, vc_monitor and logic. No hysteresis (the logic waits 8 windows).
* Bench: blk_vc_monitor.
* 74 devices: bias and reference 4, two comparators 20, clock buffer 4, two latches 2 x 23.
*
* Structure and why. Each comparator is a continuous two-stage amplifier (differential pair with a
* current-mirror load, then a common-source stage with a current-source load, about 600 V/V) whose
* rail-to-rail output is sampled on the rising clk edge by a small StrongARM latch against a
* mid-rail reference, with a NOR SR stage holding the result. The clock reaches only the latches,
* never the input pairs, so the charge a clock edge puts on vctrl has to pass the second stage and
* the first stage before it gets there; and vctrl drives the pair device whose drain is the
* mirror's diode, a node that hardly moves. Input stages by common mode: vth_lo = 0.185 V needs a
* PMOS pair (an NMOS pair would have under 0.19 V of gate drive and tail together); vth_hi =
* 0.465 V on a 0.665 V supply leaves too little room for a PMOS pair and its tail, and suits an
* NMOS pair. Either comparator still decides correctly over the whole 0.15-0.50 V range: the far
* input simply cuts its pair device off.
* Bias: a self-biased PMOS/NMOS diode pair (about 2 uA at tt), mirrored 2:1 into the tails and
* 1:1 into the second-stage sources, so that at balance the second stage carries the current
* density of the mirror and has no systematic offset. The latches' reference is a second such
* pair (about vdd/2); its error, and the latches' own offset, count divided by the 600 V/V.
* Why latches and not a flip-flop behind an inverter: with an inverter on the second-stage output
* the transient stopped (timestep too small) whenever the comparator crossed; the latch only acts
* at the clk edge (flaxlock failure note on the vc_monitor time step).
*
* Simulation: the time step must restart small at each clk edge (a bench's breakpoints 5-165 ps
* after the edges, or a maximum step of 10 ps around them).
*
* Offsets: the instance parameters vcm_dvt_* (volts, default 0) add a threshold shift (BSIM-CMG
* delvtrand) to the devices that set the offset (input pairs, mirror loads, second-stage
* devices), for mismatch benches. Bias, sources and latches act in common or after the gain.
.subckt vc_monitor clk vctrl vth_lo vth_hi vc_lo vc_hi vdd vss
+ vcm_dvt_li1=0 vcm_dvt_li2=0 vcm_dvt_ll1a=0 vcm_dvt_ll1b=0 vcm_dvt_ll2a=0 vcm_dvt_ll2b=0
+ vcm_dvt_lca=0 vcm_dvt_lcb=0
+ vcm_dvt_hi1=0 vcm_dvt_hi2=0 vcm_dvt_hl1a=0 vcm_dvt_hl1b=0 vcm_dvt_hl2a=0 vcm_dvt_hl2b=0
+ vcm_dvt_hca=0 vcm_dvt_hcb=0
* ---- bias and latch reference
NPbias nb nb vdd vdd pmos_rvt nfin=1    $ diode pair at its own trip point: about 2 uA at tt, 1 fin
Nbias nb nb vss vss nmos_rvt nfin=1     $ each, both mirror references in one node
NPref vr vr vdd vdd pmos_rvt nfin=1     $ latch reference, about vdd/2: a separate pair, so latch kick
Nref vr vr vss vss nmos_rvt nfin=1      $ does not reach the bias line
* ---- low comparator: PMOS pair, NMOS mirror load (vctrl < vth_lo -> s2l high)
NPtl tl nb vdd vdd pmos_rvt nfin=2                                 $ tail: 2 x bias current, so the second stage balances at half
NPil1 d1l vctrl tl vdd pmos_rvt nfin=48 delvtrand={vcm_dvt_li1}    $ input, vctrl side, drain on the diode: 48 fins, 2.9 mV sigma
NPil2 ol vth_lo tl vdd pmos_rvt nfin=48 delvtrand={vcm_dvt_li2}    $ input, threshold side, matched to NPil1
Nll1a d1l d1l xl1 vss nmos_rvt nfin=24 delvtrand={vcm_dvt_ll1a}    $ mirror diode, 2-stack of 24: longer channel, 2.9 mV sigma for the pair of devices
Nll1b xl1 d1l vss vss nmos_rvt nfin=24 delvtrand={vcm_dvt_ll1b}    $ mirror diode, lower device
Nll2a ol d1l xl2 vss nmos_rvt nfin=24 delvtrand={vcm_dvt_ll2a}     $ mirror output, copy of the diode stack
Nll2b xl2 d1l vss vss nmos_rvt nfin=24 delvtrand={vcm_dvt_ll2b}    $ mirror output, lower device
Nlca s2l ol xlc vss nmos_rvt nfin=24 delvtrand={vcm_dvt_lca}       $ second stage: copy of the mirror stack, same current density at balance
Nlcb xlc ol vss vss nmos_rvt nfin=24 delvtrand={vcm_dvt_lcb}       $ second stage, lower device
NPls s2l nb vdd vdd pmos_rvt nfin=1                                $ second-stage source: 1 x bias current = half the tail
* ---- high comparator: NMOS pair, PMOS mirror load (vctrl > vth_hi -> s2h low)
Nth th nb vss vss nmos_rvt nfin=2                                  $ tail: 2 x bias current
Nih1 d1h vctrl th vss nmos_rvt nfin=48 delvtrand={vcm_dvt_hi1}     $ input, vctrl side, drain on the diode: 48 fins, 2.9 mV sigma
Nih2 oh vth_hi th vss nmos_rvt nfin=48 delvtrand={vcm_dvt_hi2}     $ input, threshold side, matched to Nih1
NPhl1a d1h d1h xh1 vdd pmos_rvt nfin=24 delvtrand={vcm_dvt_hl1a}   $ mirror diode, 2-stack of 24
NPhl1b xh1 d1h vdd vdd pmos_rvt nfin=24 delvtrand={vcm_dvt_hl1b}   $ mirror diode, upper device
NPhl2a oh d1h xh2 vdd pmos_rvt nfin=24 delvtrand={vcm_dvt_hl2a}    $ mirror output, copy of the diode stack
NPhl2b xh2 d1h vdd vdd pmos_rvt nfin=24 delvtrand={vcm_dvt_hl2b}   $ mirror output, upper device
NPhca s2h oh xhc vdd pmos_rvt nfin=24 delvtrand={vcm_dvt_hca}      $ second stage: copy of the mirror stack
NPhcb xhc oh vdd vdd pmos_rvt nfin=24 delvtrand={vcm_dvt_hcb}      $ second stage, upper device
Nhs s2h nb vss vss nmos_rvt nfin=1                                 $ second-stage source: half the tail
* ---- clock buffer, shared by both latches: the tails take cki, two inverters after clk
NPc1 ckb clk vdd vdd pmos_rvt nfin=1    $ 1 fin: 25 MHz, light clk load
Nc1 ckb clk vss vss nmos_rvt nfin=1     $ first clock inverter
NPc2 cki ckb vdd vdd pmos_rvt nfin=1    $ drives the two 2-fin tails
Nc2 cki ckb vss vss nmos_rvt nfin=1     $ second clock inverter: cki follows clk
* ---- latch for vc_lo: s2l (high when vctrl < vth_lo) against vr
NPkl7 klo1 clk vdd vdd pmos_rvt nfin=1    $ output precharge (clk itself: released before the tail starts)
NPkl8 klo2 clk vdd vdd pmos_rvt nfin=1    $ output precharge
NPkl9 kld1 clk vdd vdd pmos_rvt nfin=1    $ inner precharge: no memory of the last decision
NPkl10 kld2 clk vdd vdd pmos_rvt nfin=1   $ inner precharge
Nkl0 klt cki vss vss nmos_rvt nfin=2       $ tail: 25 MHz needs no speed; 2 fins keep the kick into s2l small
Nkl1 kld1 s2l klt vss nmos_slvt nfin=2   $ input: 2 fins; its offset counts divided by 600
Nkl2 kld2 vr klt vss nmos_slvt nfin=2   $ input, matched
Nkl3 klo1 klo2 kld1 vss nmos_rvt nfin=2   $ NMOS cross pair
Nkl4 klo2 klo1 kld2 vss nmos_rvt nfin=2   $ NMOS cross pair
NPkl5 klo1 klo2 vdd vdd pmos_rvt nfin=2   $ PMOS cross pair
NPkl6 klo2 klo1 vdd vdd pmos_rvt nfin=2   $ PMOS cross pair
NPkls kls klo1 vdd vdd pmos_rvt nfin=1    $ inverter: s rises when o1 falls (s2l > vr)
Nkls kls klo1 vss vss nmos_rvt nfin=1   $ inverter: equal loads on klo1 and klo2 whatever the SR holds
NPklr klr klo2 vdd vdd pmos_rvt nfin=1    $ inverter: r rises when o2 falls
Nklr klr klo2 vss vss nmos_rvt nfin=1   $ inverter, mirror of kls
NPklq1 klpq klr vdd vdd pmos_rvt nfin=2   $ NOR for vc_lo: series pull-up
NPklq2 vc_lo klqb klpq vdd pmos_rvt nfin=2   $ series pull-up, drives the wire to flaxlock_ctrl
Nklq1 vc_lo klr vss vss nmos_rvt nfin=1       $ pull-down by r
Nklq2 vc_lo klqb vss vss nmos_rvt nfin=1      $ hold feedback
NPklb1 klpb kls vdd vdd pmos_rvt nfin=1   $ NOR for the complement: series pull-up
NPklb2 klqb vc_lo klpb vdd pmos_rvt nfin=1   $ series pull-up
Nklb1 klqb kls vss vss nmos_rvt nfin=1     $ pull-down by s
Nklb2 klqb vc_lo vss vss nmos_rvt nfin=1      $ hold feedback
* ---- latch for vc_hi: vr against s2h (low when vctrl > vth_hi)
NPkh7 kho1 clk vdd vdd pmos_rvt nfin=1    $ output precharge (clk itself: released before the tail starts)
NPkh8 kho2 clk vdd vdd pmos_rvt nfin=1    $ output precharge
NPkh9 khd1 clk vdd vdd pmos_rvt nfin=1    $ inner precharge: no memory of the last decision
NPkh10 khd2 clk vdd vdd pmos_rvt nfin=1   $ inner precharge
Nkh0 kht cki vss vss nmos_rvt nfin=2       $ tail: 25 MHz needs no speed; 2 fins keep the kick into s2h small
Nkh1 khd1 vr kht vss nmos_slvt nfin=2   $ input: 2 fins; its offset counts divided by 600
Nkh2 khd2 s2h kht vss nmos_slvt nfin=2   $ input, matched
Nkh3 kho1 kho2 khd1 vss nmos_rvt nfin=2   $ NMOS cross pair
Nkh4 kho2 kho1 khd2 vss nmos_rvt nfin=2   $ NMOS cross pair
NPkh5 kho1 kho2 vdd vdd pmos_rvt nfin=2   $ PMOS cross pair
NPkh6 kho2 kho1 vdd vdd pmos_rvt nfin=2   $ PMOS cross pair
NPkhs khs kho1 vdd vdd pmos_rvt nfin=1    $ inverter: s rises when o1 falls (vr > s2h)
Nkhs khs kho1 vss vss nmos_rvt nfin=1   $ inverter: equal loads on kho1 and kho2 whatever the SR holds
NPkhr khr kho2 vdd vdd pmos_rvt nfin=1    $ inverter: r rises when o2 falls
Nkhr khr kho2 vss vss nmos_rvt nfin=1   $ inverter, mirror of khs
NPkhq1 khpq khr vdd vdd pmos_rvt nfin=2   $ NOR for vc_hi: series pull-up
NPkhq2 vc_hi khqb khpq vdd pmos_rvt nfin=2   $ series pull-up, drives the wire to flaxlock_ctrl
Nkhq1 vc_hi khr vss vss nmos_rvt nfin=1       $ pull-down by r
Nkhq2 vc_hi khqb vss vss nmos_rvt nfin=1      $ hold feedback
NPkhb1 khpb khs vdd vdd pmos_rvt nfin=1   $ NOR for the complement: series pull-up
NPkhb2 khqb vc_hi khpb vdd pmos_rvt nfin=1   $ series pull-up
Nkhb1 khqb khs vss vss nmos_rvt nfin=1     $ pull-down by s
Nkhb2 khqb vc_hi vss vss nmos_rvt nfin=1      $ hold feedback
Cw_ckb ckb vss {cw}   $ local wire load
Cw_cki cki vss {cw}   $ local wire load
Cw_d1h d1h vss {cw}   $ local wire load
Cw_d1l d1l vss {cw}   $ local wire load
Cw_khd1 khd1 vss {cw}  $ local wire load
Cw_khd2 khd2 vss {cw}  $ local wire load
Cw_kho1 kho1 vss {cw}  $ local wire load
Cw_kho2 kho2 vss {cw}  $ local wire load
Cw_khpb khpb vss {cw}  $ local wire load
Cw_khpq khpq vss {cw}  $ local wire load
Cw_khqb khqb vss {cw}  $ local wire load
Cw_khr khr vss {cw}   $ local wire load
Cw_khs khs vss {cw}   $ local wire load
Cw_kht kht vss {cw}   $ local wire load
Cw_kld1 kld1 vss {cw}  $ local wire load
Cw_kld2 kld2 vss {cw}  $ local wire load
Cw_klo1 klo1 vss {cw}  $ local wire load
Cw_klo2 klo2 vss {cw}  $ local wire load
Cw_klpb klpb vss {cw}  $ local wire load
Cw_klpq klpq vss {cw}  $ local wire load
Cw_klqb klqb vss {cw}  $ local wire load
Cw_klr klr vss {cw}   $ local wire load
Cw_kls kls vss {cw}   $ local wire load
Cw_klt klt vss {cw}   $ local wire load
Cw_nb nb vss {cw}    $ local wire load
Cw_oh oh vss {cw}    $ local wire load
Cw_ol ol vss {cw}    $ local wire load
Cw_s2h s2h vss {cw}   $ local wire load
Cw_s2l s2l vss {cw}   $ local wire load
Cw_th th vss {cw}    $ local wire load
Cw_tl tl vss {cw}    $ local wire load
Cw_vr vr vss {cw}    $ local wire load
Cw_xh1 xh1 vss {cw}   $ local wire load
Cw_xh2 xh2 vss {cw}   $ local wire load
Cw_xhc xhc vss {cw}   $ local wire load
Cw_xl1 xl1 vss {cw}   $ local wire load
Cw_xl2 xl2 vss {cw}   $ local wire load
Cw_xlc xlc vss {cw}   $ local wire load
.ends vc_monitor
