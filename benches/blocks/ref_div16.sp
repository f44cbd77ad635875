ref_div16 block bench: 400 MHz reference in, 25 MHz out
* Measures ref25's frequency in MHz (over eight periods), its duty in % (average of v(ref25)/vdd over
* the same eight periods, which are whole ref25 cycles), and the average vdd power in uW, with ref a
* 400 MHz square wave 0 to vdd with 20 ps edges and ref25 loaded by 4 fF (two cp_mult PFD clock
* inputs and wire), after 60 ns of start-up. vdd ramps up from 0 in 2 ns, so that the operating point
* is the trivial all-zero one (at ss_cold the kit flip-flops' loops gave no DC solution) and the
* counter powers up in whatever state it finds. Runs at the corner that signoff sets. Row: none.
* Solver: gear with a tight truncation tolerance; the kit flip-flops' extracted netlists stop the
* default settings with "timestep too small" (see the failure notes on the multiplier's simulation).
vdd vdd 0 pwl(0 0 2n {vdd})
vref ref 0 pulse(0 {vdd} 5.5n 20p 20p 1.23n 2.5n)
x1 ref ref25 vdd 0 ref_div16
cl ref25 0 4f
.options method=gear reltol=1e-3 abstol=1e-9 chgtol=1e-16 trtol=1
.tran 1p 400n 0 50p
.meas tran t1 when v(ref25)='vdd/2' rise=2
.meas tran t2 when v(ref25)='vdd/2' rise=10
.meas tran ref25_mhz param='8/(t2-t1)/1e6'
.meas tran vavg avg v(ref25) from=75.5n to=395.5n
.meas tran duty_pct param='100*vavg/vdd'
.meas tran iavg avg i(vdd) from=75.5n to=395.5n
.meas tran power_uw param='-iavg*vdd*1e6'
.end
