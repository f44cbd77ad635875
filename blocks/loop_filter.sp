* loop_filter: the main loop's passive filter, R1 + C1 in parallel with C2, ideal elements that
* spread with the corner (R by {rfac}, C by {cfac}, +-20 %).
* Ports: vctrl (in/out, the gm_pump's output current in, the ring's control voltage out)  vss
* Budget (architecture, Main loop): zero at f_c/4, C2 pole at 4 f_c, f_c = 6.1 MHz with the gain
* product of docs/loop.md. Bench: benches/blocks/loop_filter.sp; in the loop: loop.
* The values are set from the loop equations in docs/loop.md; a bench may change them through these
* parameters.
.param lf_r1=4.65k   $ R1: with Gm sets Gm*R1, the gain product's only passive part (rfac cancels in Gm*R1);
*                     4.65k centres the model's -3 dB point over the five corners on the measured
*                     gain (was 5k: 7.74-13.56 MHz; failure note 251)
.param lf_c1=21p     $ C1: zero at f_c/4, 1/(2 pi R1 C1) = 1.5 MHz
.param lf_c2=1.3p    $ C2: pole at 4 f_c, 1/(2 pi R1 C2) = 24 MHz
.subckt loop_filter vctrl vss
R1 vctrl nz {lf_r1*rfac}    $ zero resistor
C1 nz vss {lf_c1*cfac}      $ integrating capacitor
C2 vctrl vss {lf_c2*cfac}   $ ripple capacitor, pole at 4 f_c
Cw1 nz vss {cw}             $ local wire load
.ends loop_filter
