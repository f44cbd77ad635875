* sa_latch: StrongARM sense amplifier with a NOR SR stage, for the frequency-tracking loop.
* At the rising edge of clk, q takes (inp > inn) and holds it until the next rising edge of clk.
* The inputs are out_buffer's latch tap: complementary CMOS copies (0 to vdd, about 25 ps edges)
* of the 4.8-5.6 GHz ring, shared by three instances; the latch sub-samples them (aliases).
* Ports (flaxlock architecture, Blocks):
*   clk  in   0/vdd, 375, 400 or 425 MHz; sampling on its rising edge
*   inp  in   latch tap, true phase, 0/vdd
*   inn  in   latch tap, complement, 0/vdd
*   q    out  0/vdd, 1 when inp > inn at the last rising clk edge; drives one counter flop
*   vdd  supply (0.665-0.735 V)
*   vss  ground
* Budget (flaxlock architecture, Blocks): aperture <= 5 ps, offset 3 sigma <= 30 mV with
* 20 mV/sqrt(nfin) threshold sigma per device, resolves a 1 mV input within a 375 MHz cycle
* (2.67 ns), small kickback onto the shared tap, about 20 devices.
* Bench: blk_sa_latch; in the loop: ftlread.
* 27 devices: clock buffer 4, StrongARM core 11, output inverters 4, NOR SR stage 8. The inverters
* keep the core's load independent of the stored bit (failure note on the SR stage's hysteresis);
* the buffer gives the tail the same edge whatever drives clk.
*
* Offsets: the instance parameters sal_dvt_* (volts, default 0) add a threshold shift (BSIM-CMG
* delvtrand) to each device that takes part in the decision, for mismatch benches that place
* parallel copies. The clock buffer and the tail are common to both halves and the SR stage acts
* after the decision, so they carry none.
.subckt sa_latch clk inp inn q vdd vss
+ sal_dvt_in1=0 sal_dvt_in2=0 sal_dvt_xn1=0 sal_dvt_xn2=0 sal_dvt_xp1=0 sal_dvt_xp2=0
+ sal_dvt_pr1=0 sal_dvt_pr2=0 sal_dvt_pi1=0 sal_dvt_pi2=0
* Clock: the precharge devices take clk itself, the tail takes it two inverters later (cki), so
* precharge is released before the tail starts and its mismatch cannot steer the decision.
NPb1 ckb clk vdd vdd pmos_lvt nfin=3    $ first buffer stage: 3 fins lvt, fan-out 2.7 into the second
Nb1 ckb clk vss vss nmos_lvt nfin=3     $ first buffer stage
NPb2 cki ckb vdd vdd pmos_lvt nfin=8    $ second stage, drives only the tail gate (24 fins): fan-out 3
Nb2 cki ckb vss vss nmos_lvt nfin=8     $ second stage: its rising edge sets how fast the tail turns on
* StrongARM core
N0 tail cki vss vss nmos_lvt nfin=24                            $ tail: 24 fins, short integration window: aperture 3.6 ps at ss_cold (12 fins: 4.6 ps)
N1 di1 inp tail vss nmos_slvt nfin=20 delvtrand={sal_dvt_in1}    $ input pair: 20 fins -> 4.5 mV each, 6.3 mV pair sigma; slvt for gm at the vdd/2 crossing
N2 di2 inn tail vss nmos_slvt nfin=20 delvtrand={sal_dvt_in2}    $ input pair, matched to N1
N3 o1 o2 di1 vss nmos_lvt nfin=4 delvtrand={sal_dvt_xn1}         $ NMOS cross pair: 4 fins, its mismatch reaches the input at 0.26 V/V
N4 o2 o1 di2 vss nmos_lvt nfin=4 delvtrand={sal_dvt_xn2}         $ NMOS cross pair
NP5 o1 o2 vdd vdd pmos_lvt nfin=4 delvtrand={sal_dvt_xp1}        $ PMOS cross pair: restores the high output; reaches the input at 0.05 V/V
NP6 o2 o1 vdd vdd pmos_lvt nfin=4 delvtrand={sal_dvt_xp2}        $ PMOS cross pair
NP7 o1 clk vdd vdd pmos_rvt nfin=2 delvtrand={sal_dvt_pr1}       $ output precharge: 2 fins reset o1 within the low clock phase
NP8 o2 clk vdd vdd pmos_rvt nfin=2 delvtrand={sal_dvt_pr2}       $ output precharge
NP9 di1 clk vdd vdd pmos_rvt nfin=2 delvtrand={sal_dvt_pi1}      $ inner precharge: no memory of the last decision in di1
NP10 di2 clk vdd vdd pmos_rvt nfin=2 delvtrand={sal_dvt_pi2}     $ inner precharge
* Output inverters: o1 and o2 see the same load whatever state the SR stage holds
NPs s o1 vdd vdd pmos_rvt nfin=2        $ s rises when o1 falls (inp > inn)
Ns s o1 vss vss nmos_rvt nfin=2         $ 2 fins: drives one NOR input
NPr r o2 vdd vdd pmos_rvt nfin=2        $ r rises when o2 falls (inp < inn)
Nr r o2 vss vss nmos_rvt nfin=2         $ mirror of the s inverter
* NOR SR stage: s high sets q, r high clears it; both low (precharge) hold
NPq1 pq r vdd vdd pmos_rvt nfin=2       $ NOR for q: series pull-up
NPq2 q qb pq vdd pmos_rvt nfin=2        $ series pull-up, drives the counter flop
Nq1 q r vss vss nmos_rvt nfin=2         $ pull-down by r
Nq2 q qb vss vss nmos_rvt nfin=2        $ hold feedback
NPb3 pb s vdd vdd pmos_rvt nfin=2       $ NOR for qb: series pull-up
NPb4 qb q pb vdd pmos_rvt nfin=2        $ series pull-up
Nb3 qb s vss vss nmos_rvt nfin=2        $ pull-down by s
Nb4 qb q vss vss nmos_rvt nfin=2        $ hold feedback
Cw_ckb ckb vss {cw}    $ local wire load
Cw_cki cki vss {cw}    $ local wire load
Cw_tail tail vss {cw}  $ local wire load
Cw_di1 di1 vss {cw}    $ local wire load
Cw_di2 di2 vss {cw}    $ local wire load
Cw_o1 o1 vss {cw}      $ local wire load
Cw_o2 o2 vss {cw}      $ local wire load
Cw_s s vss {cw}        $ local wire load
Cw_r r vss {cw}        $ local wire load
Cw_qb qb vss {cw}      $ local wire load
Cw_pq pq vss {cw}      $ local wire load
Cw_pb pb vss {cw}      $ local wire load
.ends sa_latch
