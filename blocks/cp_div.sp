* cp_div: divides the VCO clock by 15 (ratio17 low) or 17 (ratio17 high). Nine inverting TSPC
* flip-flops in a chain (s2..s9: each the inverse of the one before, one clock later) and one complex
* gate that computes the first flip-flop's input:
*   d1 = not( s8 and ( (not s6) and (not ratio17) and s9  or  (s6 or ratio17) and (not s9) ) )
* In the chain's true-polarity variables q(i) = s(i) for odd i and not s(i) for even i, this is the
* shift-register feedback q1' = not q8 and not q9 (a 17-state twisted ring) with ratio17 high, and
* q1' = not q8 and (q6 xnor q9) (15 states) with ratio17 low. Both have a single cycle over all 512
* states (self-starting: any state enters it within 50 clocks) and every tap has one rising edge per
* cycle, so div = not s9 is a clean divided clock. en low forces s1..s9 low (a defined state before
* the first clock edge). The TSPC nodes carry their wire load only: each stage's precharged node b
* must discharge within a few picoseconds of the clock edge, before the output dip of a stage that
* holds a 1 (q pulled down until b falls) reaches the feedback gate and d1; with 0.5 fF more on each
* node that dip drove d1 high during the first stage's evaluation and the divider lost its count
* (docs/failures/100).
* Ports: en (in, 0/vdd)  clk (in, VCO clock 0/vdd)  ratio17 (in, 0/vdd, static)
*        div (out, 0/vdd, clk/15 or clk/17, duty 6/15 or 8/17)  vdd vss
* Budget (flaxlock architecture, Blocks: cp_mult): works to 700 MHz at ss_cold (above the VCO's
* range), a few uW. Bench: benches/blocks/cp_mult.sp (the deck's ratio checks).
.subckt cpd_tspc d clk q vdd vss
* inverting true-single-phase-clock flip-flop: q takes not d at the rising edge of clk
Np1 a1 d vdd vdd pmos_rvt nfin=1     $ stage 1 (transparent while clk is low): minimum size, light clock load
Np2 a clk a1 vdd pmos_rvt nfin=1     $ stage 1 clocked PMOS
Nn1 a d vss vss nmos_rvt nfin=1      $ stage 1 pull-down
Np3 b clk vdd vdd pmos_rvt nfin=1    $ stage 2 precharge while clk is low
Nn2 b a b1 vss nmos_rvt nfin=1       $ stage 2 evaluate
Nn3 b1 clk vss vss nmos_rvt nfin=1   $ stage 2 clocked foot
Np4 q b vdd vdd pmos_rvt nfin=1      $ stage 3 pull-up
Nn4 q clk q1 vss nmos_rvt nfin=1     $ stage 3 clocked NMOS
Nn5 q1 b vss vss nmos_rvt nfin=1     $ stage 3 pull-down
Cw_a1 a1 vss {cw}   $ local wire load
Cw_a a vss {cw}     $ local wire load
Cw_b b vss {cw}     $ local wire load
Cw_b1 b1 vss {cw}   $ local wire load
Cw_q1 q1 vss {cw}   $ local wire load
.ends cpd_tspc
.subckt cp_div en clk ratio17 div vdd vss
X1 d1 clk s1 vdd vss cpd_tspc    $ chain stage 1
X2 s1 clk s2 vdd vss cpd_tspc    $ chain stage 2
X3 s2 clk s3 vdd vss cpd_tspc    $ chain stage 3
X4 s3 clk s4 vdd vss cpd_tspc    $ chain stage 4
X5 s4 clk s5 vdd vss cpd_tspc    $ chain stage 5
X6 s5 clk s6 vdd vss cpd_tspc    $ chain stage 6
X7 s6 clk s7 vdd vss cpd_tspc    $ chain stage 7
X8 s7 clk s8 vdd vss cpd_tspc    $ chain stage 8
X9 s8 clk s9 vdd vss cpd_tspc    $ chain stage 9
Ni1 s6b s6 vdd vdd pmos_rvt nfin=1      $ not s6 for the feedback gate
Ni2 s6b s6 vss vss nmos_rvt nfin=1      $ not s6
Ni3 div s9 vdd vdd pmos_rvt nfin=2      $ div = not s9: drives the kit flip-flop's clock and the feedback gate
Ni4 div s9 vss vss nmos_rvt nfin=2      $ div = not s9
Ni5 rb ratio17 vdd vdd pmos_rvt nfin=1  $ not ratio17
Ni6 rb ratio17 vss vss nmos_rvt nfin=1  $ not ratio17
Ng1 d1 s8 gx vss nmos_rvt nfin=1        $ feedback gate pull-down: s8 in series with the two branches
Ng2 gx s6b gy1 vss nmos_rvt nfin=1      $ branch A: not s6
Ng3 gy1 rb gy2 vss nmos_rvt nfin=1      $ branch A: not ratio17
Ng4 gy2 s9 vss vss nmos_rvt nfin=1      $ branch A: s9 (stack of 4 NMOS: 1 fin is enough at 2.35 ns a cycle)
Ng5 gx s6 gz vss nmos_rvt nfin=1        $ branch B: s6
Ng6 gx ratio17 gz vss nmos_rvt nfin=1   $ branch B: ratio17 (parallel with s6)
Ng7 gz div vss vss nmos_rvt nfin=1      $ branch B: not s9
Ng8 d1 s8 vdd vdd pmos_rvt nfin=1       $ pull-up (dual network): s8
Ng9 gw s6b vdd vdd pmos_rvt nfin=1      $ pull-up, dual of branch A: not s6
Ng10 gw rb vdd vdd pmos_rvt nfin=1      $ pull-up, dual of branch A: not ratio17
Ng11 gw s9 vdd vdd pmos_rvt nfin=1      $ pull-up, dual of branch A: s9
Ng12 gv s6 gw vdd pmos_rvt nfin=1       $ pull-up, dual of branch B: s6 in series with ratio17
Ng13 d1 ratio17 gv vdd pmos_rvt nfin=1  $ pull-up, dual of branch B: ratio17
Ng14 d1 div gw vdd pmos_rvt nfin=1      $ pull-up, dual of branch B: not s9
Ne1 enb en vdd vdd pmos_rvt nfin=1      $ enable inverter
Ne2 enb en vss vss nmos_rvt nfin=1      $ enable inverter
Nz1 s1 enb vss vss nmos_rvt nfin=1      $ clears s1 while en is low (clk is then held low)
Nz2 s2 enb vss vss nmos_rvt nfin=1      $ clears s2
Nz3 s3 enb vss vss nmos_rvt nfin=1      $ clears s3
Nz4 s4 enb vss vss nmos_rvt nfin=1      $ clears s4
Nz5 s5 enb vss vss nmos_rvt nfin=1      $ clears s5
Nz6 s6 enb vss vss nmos_rvt nfin=1      $ clears s6
Nz7 s7 enb vss vss nmos_rvt nfin=1      $ clears s7
Nz8 s8 enb vss vss nmos_rvt nfin=1      $ clears s8
Nz9 s9 enb vss vss nmos_rvt nfin=1      $ clears s9
Cw_d1 d1 vss {cw}     $ local wire load
Cw_s1 s1 vss {cw}     $ local wire load
Cw_s2 s2 vss {cw}     $ local wire load
Cw_s3 s3 vss {cw}     $ local wire load
Cw_s4 s4 vss {cw}     $ local wire load
Cw_s5 s5 vss {cw}     $ local wire load
Cw_s6 s6 vss {cw}     $ local wire load
Cw_s7 s7 vss {cw}     $ local wire load
Cw_s8 s8 vss {cw}     $ local wire load
Cw_s9 s9 vss {cw}     $ local wire load
Cw_s6b s6b vss {cw}   $ local wire load
Cw_rb rb vss {cw}     $ local wire load
Cw_gx gx vss {cw}     $ local wire load
Cw_gy1 gy1 vss {cw}   $ local wire load
Cw_gy2 gy2 vss {cw}   $ local wire load
Cw_gz gz vss {cw}     $ local wire load
Cw_gw gw vss {cw}     $ local wire load
Cw_gv gv vss {cw}     $ local wire load
Cw_enb enb vss {cw}   $ local wire load
.ends cp_div
