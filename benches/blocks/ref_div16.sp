ref_div16 block bench: 400 MHz reference in, 25 MHz out
* Measures ref25's frequency in MHz (over eight periods), its duty in % (average of v(ref25)/vdd over
* the same eight periods, which are whole ref25 cycles), and the average vdd power in uW, with ref a
* 400 MHz square wave 0 to vdd with 20 ps edges and ref25 loaded by 4 fF (two cp_mult PFD clock
* inputs and wire), after 60 ns of start-up. vdd rises from 0 as 1 - exp(-t/0.5 ns), so that the
* operating point is the all-zero one and the counter powers up in whatever state it finds: at
* ss_cold Newton found no operating point at full vdd (docs/failures/058). Runs at the corner that
* signoff sets. Row: none.
* Solver: KLU, trap, ngspice's default tolerances except chgtol = 1e-19 C: below the default 1e-14 C
* the truncation-error test never limited the step on the kit flip-flops' nodes (0.01-1 fF, charges
* of 1e-17-1e-15 C), and a Newton failure across a whole clock edge stopped the run with "timestep
* too small" (docs/failures/056, 057). Maximum step 50 ps: 50 points a reference cycle between edges.
vdd vdd 0 exp(0 {vdd} 0 0.5n 1 1)        $ supply from 0 V; the second time constant is never reached
vref ref 0 pulse(0 {vdd} 5.5n 20p 20p 1.23n 2.5n)
x1 ref ref25 vdd 0 ref_div16
cl ref25 0 4f
.options klu chgtol=1e-19
.tran 1p 400n 0 50p
.meas tran t1 when v(ref25)='vdd/2' rise=2
.meas tran t2 when v(ref25)='vdd/2' rise=10
.meas tran ref25_mhz param='8/(t2-t1)/1e6'
.meas tran vavg avg v(ref25) from=75.5n to=395.5n
.meas tran duty_pct param='100*vavg/vdd'
.meas tran iavg avg i(vdd) from=75.5n to=395.5n
.meas tran power_uw param='-iavg*vdd*1e6'
.end
