* cp_pfd: three-state phase-frequency detector of two kit flip-flops with asynchronous reset. ref25
* sets UP, the divider output sets DN; when both are set, a NOR and two inverters (the reset delay,
* which keeps both pump switches fully on for a short time so that there is no dead zone) clear both
* flip-flops. en low holds both in reset (no pump current).
* Ports: en (in, 0/vdd)  ref (in, ref25, 0/vdd)  div (in, from cp_div, 0/vdd)
*        upb (out, 0/vdd, low while UP is active: the kit flip-flop's QN)
*        dnb (out, 0/vdd, low while DN is active)  vdd vss
* Budget (flaxlock architecture, Blocks: cp_mult): both pulses of equal width in lock, about the reset
* delay (100-150 ps over corners), with no dead zone. Bench: benches/blocks/cp_mult.sp.
.subckt cp_pfd en ref div upb dnb vdd vss
Xu vss vdd ref vdd rstn vdd upb DFFASRHQNx1_ASAP7_75t_R   $ UP flip-flop: D tied high, SETN unused (high)
Xd vss vdd div vdd rstn vdd dnb DFFASRHQNx1_ASAP7_75t_R   $ DN flip-flop
Nr1 r1 upb vdd vdd pmos_rvt nfin=1     $ r = NOR(upb, dnb): high once both UP and DN are active
Nr2 r dnb r1 vdd pmos_rvt nfin=1       $ NOR, series PMOS
Nr3 r upb vss vss nmos_rvt nfin=1      $ NOR, NMOS
Nr4 r dnb vss vss nmos_rvt nfin=1      $ NOR, NMOS
Nd1 d1 r vdd vdd pmos_rvt nfin=1       $ reset delay, first inverter (minimum size: slow on purpose)
Nd2 d1 r vss vss nmos_rvt nfin=1       $ reset delay, first inverter
Nd3 d2 d1 vdd vdd pmos_rvt nfin=1      $ reset delay, second inverter
Nd4 d2 d1 vss vss nmos_rvt nfin=1      $ reset delay, second inverter
Ne1 enb en vdd vdd pmos_rvt nfin=1     $ enable inverter
Ne2 enb en vss vss nmos_rvt nfin=1     $ enable inverter
Nq1 q1 d2 vdd vdd pmos_rvt nfin=2      $ rstn = NOR(d2, enb); 2-fin PMOS stack releases the reset promptly
Nq2 rstn enb q1 vdd pmos_rvt nfin=2    $ rstn NOR, series PMOS
Nq3 rstn d2 vss vss nmos_rvt nfin=1    $ rstn NOR, NMOS: drives both RESETN pins
Nq4 rstn enb vss vss nmos_rvt nfin=1   $ rstn NOR, NMOS (en low: reset held)
Cw_r r vss {cw}       $ local wire load
Cw_r1 r1 vss {cw}     $ local wire load
Cw_d1 d1 vss {cw}     $ local wire load
Cw_d2 d2 vss {cw}     $ local wire load
Cw_enb enb vss {cw}   $ local wire load
Cw_q1 q1 vss {cw}     $ local wire load
Cw_rstn rstn vss {cw} $ local wire load
.ends cp_pfd
