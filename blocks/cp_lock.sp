* cp_lock: the multiplier's lock detector (flaxlock design review, R6). lock rises when the PFD's
* pulses have stayed narrower than its reset delay + 50 ps for 32 consecutive reference cycles, and
* falls at the first wider one. The pulse of UP xor DN is the part of a PFD pulse beyond the reset
* delay (both flip-flops reset together), i.e. the phase error; it is "wide" when it outlasts a copy of
* itself delayed by 50 ps. A wide pulse sets an SR latch, which clears the counter and lock and stays
* set until just after that PFD event ends, so the event's own end does not count. Each PFD event's end
* (upb and dnb both high again) clocks a 5-stage ripple counter; the 32nd clears stage 4 and clocks
* the lock flip-flop (D = 0 into an inverting flip-flop: lock set). 32 consecutive narrow pulses bound
* the frequency error to about 50 ps / 32 cycles of 40 ns = 40 ppm. en low holds lock low.
* The counter's flip-flops are inverting TSPC stages of low-leakage (sram) devices with explicit hold
* capacitors: their dynamic nodes hold for up to 640 ns at 100 C in the ff corner (2 fF: about 30 mV
* of droop from the 0.2 nA PMOS leakage).
* Ports: en (in, 0/vdd)  upb dnb (in, from cp_pfd, active low)  lock (out, 0/vdd)  vdd vss
* Budget (flaxlock architecture, Blocks: cp_mult): window 50 ps, count 32, lock at most one PFD event
* after the 32nd narrow pulse. Bench: benches/blocks/cp_mult.sp (lock rise time).
.subckt cpl_tff clk rst rstb q qb vdd vss
* inverting TSPC flip-flop with d = q (a toggle on each rising clk); rst forces a low, b high, q low
Np1 a1 q vdd vdd pmos_sram nfin=1   $ stage 1: sram devices for low leakage (slow stages hold up to 640 ns)
Np2 a clk a1 vdd pmos_sram nfin=1   $ stage 1 clocked PMOS
Nn1 a q vss vss nmos_sram nfin=1    $ stage 1 pull-down
Nra a rst vss vss nmos_sram nfin=2  $ reset: a low (2 fins beat the 1-fin PMOS stack), so no toggle on release
Np3 b clk vdd vdd pmos_sram nfin=1  $ stage 2 precharge
Nrb b rstb vdd vdd pmos_sram nfin=1 $ reset: b high
Nn2 b a b1 vss nmos_sram nfin=1     $ stage 2 evaluate
Nn3 b1 clk vss vss nmos_sram nfin=1 $ stage 2 clocked foot
Np4 q b vdd vdd pmos_sram nfin=1    $ stage 3 pull-up
Nn4 q clk q1 vss nmos_sram nfin=1   $ stage 3 clocked NMOS
Nn5 q1 b vss vss nmos_sram nfin=1   $ stage 3 pull-down
Nrq q rst vss vss nmos_sram nfin=1  $ reset: q low
Ni1 qb q vdd vdd pmos_sram nfin=1   $ qb = not q: the next stage's clock (the counter counts up)
Ni2 qb q vss vss nmos_sram nfin=1   $ qb
Ch q vss {2f*cfac}                  $ hold capacitor on q (floats while clk is low)
Cha a vss {2f*cfac}                 $ hold capacitor on a (floats while clk is high after a reset)
Cw_a1 a1 vss {cw}   $ local wire load
Cw_a a vss {cw}     $ local wire load
Cw_b b vss {cw}     $ local wire load
Cw_b1 b1 vss {cw}   $ local wire load
Cw_q1 q1 vss {cw}   $ local wire load
.ends cpl_tff
.subckt cpl_inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=1      $ minimum inverter
Nn y a vss vss nmos_rvt nfin=1      $ minimum inverter
.ends cpl_inv
.subckt cp_lock en upb dnb lock vdd vss
Xi1 upb up vdd vss cpl_inv          $ up = not upb (for the xor's transmission gates)
Xi2 dnb dn vdd vss cpl_inv          $ dn = not dnb
Na1 e upb dn vss nmos_rvt nfin=1    $ e = upb xor dnb: passes dn while upb is high
Na2 e up dn vdd pmos_rvt nfin=1     $ xor transmission gate A, PMOS half
Nb1 e up dnb vss nmos_rvt nfin=1    $ xor: passes dnb while upb is low
Nb2 e upb dnb vdd pmos_rvt nfin=1   $ xor transmission gate B, PMOS half
Xw1 e w1 vdd vss cpl_inv            $ 50 ps window, first inverter
Xw2 w1 w2 vdd vss cpl_inv           $ 50 ps window, second inverter
Cwin1 w1 vss {0.8f*cfac}            $ window delay capacitor: 50 ps at typical with Cwin2
Cwin2 w2 vss {0.8f*cfac}            $ window delay capacitor
Nc1 badb e vdd vdd pmos_rvt nfin=1  $ badb = NAND(e, w2): low while the phase error outlasts the window
Nc2 badb w2 vdd vdd pmos_rvt nfin=1 $ badb NAND
Nc3 badb e c1 vss nmos_rvt nfin=1   $ badb NAND
Nc4 c1 w2 vss vss nmos_rvt nfin=1   $ badb NAND
Nk1 k0b upb vdd vdd pmos_rvt nfin=1 $ k0b = NAND(upb, dnb): high during a PFD event
Nk2 k0b dnb vdd vdd pmos_rvt nfin=1 $ k0b NAND
Nk3 k0b upb k1 vss nmos_rvt nfin=1  $ k0b NAND
Nk4 k1 dnb vss vss nmos_rvt nfin=1  $ k0b NAND
Xk k0b k0 vdd vss cpl_inv           $ k0: rises at the end of each PFD event (the counter clock)
Xc k0 clrb vdd vss cpl_inv          $ clrb: latch clear, low while k0 is high, one gate later
Cclr clrb vss {0.5f*cfac}           $ delays the clear so that the counter sees rst across k0's rising edge
Nl1 lq badb vdd vdd pmos_rvt nfin=1 $ SR latch (NAND pair): set by badb
Nl2 lq lqb vdd vdd pmos_rvt nfin=1  $ SR latch
Nl3 lq badb l1 vss nmos_rvt nfin=1  $ SR latch
Nl4 l1 lqb vss vss nmos_rvt nfin=1  $ SR latch
Nl5 lqb clrb vdd vdd pmos_rvt nfin=1  $ SR latch: cleared by clrb
Nl6 lqb lq vdd vdd pmos_rvt nfin=1  $ SR latch
Nl7 lqb clrb l2 vss nmos_rvt nfin=1 $ SR latch
Nl8 l2 lq vss vss nmos_rvt nfin=1   $ SR latch
Nr1 rst lqb vdd vdd pmos_rvt nfin=1 $ rst = NAND(lqb, en): latch set or en low
Nr2 rst en vdd vdd pmos_rvt nfin=1  $ rst NAND
Nr3 rst lqb r1 vss nmos_rvt nfin=1  $ rst NAND
Nr4 r1 en vss vss nmos_rvt nfin=1   $ rst NAND
Xr rst rstb vdd vss cpl_inv         $ rstb
X0 k0 rst rstb q0 q0b vdd vss cpl_tff    $ counter stage 0, clocked by k0
X1 q0b rst rstb q1 q1b vdd vss cpl_tff   $ counter stage 1
X2 q1b rst rstb q2 q2b vdd vss cpl_tff   $ counter stage 2
X3 q2b rst rstb q3 q3b vdd vss cpl_tff   $ counter stage 3
X4 q3b rst rstb q4 q4b vdd vss cpl_tff   $ counter stage 4: q4 falls at the 32nd count
Nlp1 la1 vss vdd vdd pmos_sram nfin=1    $ lock flip-flop (inverting TSPC, d = 0), stage 1, clocked by q4b
Nlp2 la q4b la1 vdd pmos_sram nfin=1     $ lock stage 1 clocked PMOS
Nlra la rst vss vss nmos_sram nfin=2     $ reset: la low
Nlp3 lb q4b vdd vdd pmos_sram nfin=1     $ lock stage 2 precharge
Nlrb lb rstb vdd vdd pmos_sram nfin=1    $ reset: lb high
Nln2 lb la lb1 vss nmos_sram nfin=1      $ lock stage 2 evaluate
Nln3 lb1 q4b vss vss nmos_sram nfin=1    $ lock stage 2 clocked foot
Nlp4 lk lb vdd vdd pmos_sram nfin=1      $ lock stage 3 pull-up
Nln4 lk q4b lk1 vss nmos_sram nfin=1     $ lock stage 3 clocked NMOS
Nln5 lk1 lb vss vss nmos_sram nfin=1     $ lock stage 3 pull-down
Nlrq lk rst vss vss nmos_sram nfin=1     $ reset: lk low
Chl lk vss {5f*cfac}                     $ hold capacitor: lk floats up to 640 ns between refreshes
Chla la vss {3f*cfac}                    $ hold capacitor: la floats while q4b is high after a reset
Xo1 lk lkb vdd vss cpl_inv               $ static buffer, first inverter
Xo2 lkb lock vdd vss cpl_inv             $ static buffer: lock
Cw_up up vss {cw}       $ local wire load
Cw_dn dn vss {cw}       $ local wire load
Cw_e e vss {cw}         $ local wire load
Cw_w1 w1 vss {cw}       $ local wire load
Cw_w2 w2 vss {cw}       $ local wire load
Cw_badb badb vss {cw}   $ local wire load
Cw_c1 c1 vss {cw}       $ local wire load
Cw_k0b k0b vss {cw}     $ local wire load
Cw_k1 k1 vss {cw}       $ local wire load
Cw_k0 k0 vss {cw}       $ local wire load
Cw_clrb clrb vss {cw}   $ local wire load
Cw_lq lq vss {cw}       $ local wire load
Cw_lqb lqb vss {cw}     $ local wire load
Cw_l1 l1 vss {cw}       $ local wire load
Cw_l2 l2 vss {cw}       $ local wire load
Cw_rst rst vss {cw}     $ local wire load
Cw_r1 r1 vss {cw}       $ local wire load
Cw_rstb rstb vss {cw}   $ local wire load
Cw_q0 q0 vss {cw}       $ local wire load
Cw_q1 q1 vss {cw}       $ local wire load
Cw_q2 q2 vss {cw}       $ local wire load
Cw_q3 q3 vss {cw}       $ local wire load
Cw_q4 q4 vss {cw}       $ local wire load
Cw_q0b q0b vss {cw}     $ local wire load
Cw_q1b q1b vss {cw}     $ local wire load
Cw_q2b q2b vss {cw}     $ local wire load
Cw_q3b q3b vss {cw}     $ local wire load
Cw_q4b q4b vss {cw}     $ local wire load
Cw_la1 la1 vss {cw}     $ local wire load
Cw_la la vss {cw}       $ local wire load
Cw_lb lb vss {cw}       $ local wire load
Cw_lb1 lb1 vss {cw}     $ local wire load
Cw_lk lk vss {cw}       $ local wire load
Cw_lk1 lk1 vss {cw}     $ local wire load
Cw_lkb lkb vss {cw}     $ local wire load
.ends cp_lock
