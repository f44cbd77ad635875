* cp_filter: the multiplier's loop filter, R1 + C1 in parallel with C2 from vctrl to vss; ideal
* elements that spread with the corner (R by rfac, C by cfac, +-20 %).
* Ports: vctrl (in/out: the pump's current in, the VCO's control voltage out)  vss
* Budget (flaxlock architecture, Blocks: cp_mult): lock <= 4 us from cold, <= 3 ps rms. With Icp =
* 20 uA and the VCO's Kv (2.26 GHz/V typical, 1.75-2.54 over corners), the crossover is
* Icp*R1*Kv/(2*pi*N) = 2.9 MHz at N = 17 (fref/8.6): as high as the phase margin allows, since the
* VCO's noise is high-passed at the crossover. Zero 0.76 MHz, C2 pole 19 MHz: phase margin 46 degrees
* typical with the half-period sampling delay (a linear model, not simulated), about 36 at the worst
* Kv and R/C corner. Bench: benches/blocks/cp_mult.sp.
.param cp_filter_r1=7k    $ R1: sets the crossover with Icp and Kv
.param cp_filter_c1=30p   $ C1: zero at 1/(2 pi R1 C1) = 0.76 MHz, a quarter of the crossover
.param cp_filter_c2=1.2p  $ C2: pole at 1/(2 pi R1 C2) = 19 MHz, smooths the pump pulses
.subckt cp_filter vctrl vss
R1 vctrl nz {cp_filter_r1*rfac}    $ zero resistor
C1 nz vss {cp_filter_c1*cfac}      $ integrating capacitor
C2 vctrl vss {cp_filter_c2*cfac}   $ ripple capacitor
Cw_nz nz vss {cw}                  $ local wire load
.ends cp_filter
