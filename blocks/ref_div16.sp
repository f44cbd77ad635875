* ref_div16: divides the 400 MHz reference by 16 to the 25 MHz ref25 that both cp_mult multipliers
* lock to. A ripple chain of four kit toggle flip-flops (each QN fed back to its D), the first clocked
* by ref, each next one by the QN of the one before; a kit inverter buffers the last stage.
* Ports: ref (in, 400 MHz, 0 to vdd)  ref25 (out, 25 MHz, 0 to vdd, duty 50 %)  vdd vss
* Budget (flaxlock architecture, Blocks; "logic at 400 MHz" power line): a few uW; ref25 50 % duty.
* Bench: benches/blocks/ref_div16.sp (blk_ref_div16); in the tracking loop: ftlread.
.subckt ref_div16 ref ref25 vdd vss
X1 vss vdd ref q1b q1b DFFHQNx1_ASAP7_75t_R   $ /2: the kit's smallest flip-flop toggles at 400 MHz with margin
X2 vss vdd q1b q2b q2b DFFHQNx1_ASAP7_75t_R   $ /4: clocked by the rising QN of stage 1
X3 vss vdd q2b q3b q3b DFFHQNx1_ASAP7_75t_R   $ /8
X4 vss vdd q3b q4b q4b DFFHQNx1_ASAP7_75t_R   $ /16: its QN is ref25 inverted
X5 vss vdd q4b ref25 INVx2_ASAP7_75t_R         $ buffer: keeps the two multipliers' PFD load off stage 4's feedback
Cw_q1b q1b vss {cw}  $ local wire load
Cw_q2b q2b vss {cw}  $ local wire load
Cw_q3b q3b vss {cw}  $ local wire load
Cw_q4b q4b vss {cw}  $ local wire load
.ends ref_div16
