cp_mult block bench: cold-start lock at 425 MHz (ratio17 = 1) or 375 MHz (ratio17 = 0)
* One cp_mult, one cold start a run: the operating point is taken with en low (filter discharged, VCO
* stopped, divider cleared), en rises at 5 ns, ref25 is a 25 MHz square wave 0 to vdd with 20 ps edges
* from 20 ns, ib is 10 uA from a separate source (its power is cgm_bias's), clk drives 10 fF (one
* sa_latch clock input and wire). The ratio is the parameter ratio17 (1: N = 17, 0: N = 15); run both
* with  signoff sim signoff/flaxlock.toml blk_cp_mult --corner C --at ratio17=0,1 -j 2.  It prints:
*   lock_rise_us   time from en rising to lock rising (budget <= 4 us)
*   settle_us      time from en rising to the last PFD pulse wider than the reset delay + 50 ps (the
*                  settled phase: the lock detector's SR latch sets on such a pulse)
*   fclk_mhz       clk frequency over the last 0.4 us of the run, ferr_ppm its error against N x 25 MHz
*   phase_ps       ref25 rising edge to the nearest div rising edge, at the last ref25 edge
*   power_mw       average vdd power over the last 0.4 us (budget <= 0.8 mW)
* Conditions: the corner that signoff sets; a 4 us run (the lock budget; lock expected near 2.4 us at
* typical and 3.2 us at ss by the behavioural model), frequency and power over 3.6-4.0 us.
* Cost: over an hour a run at tt (failure note on the multiplier's simulation). Row: none.
* Solver: gear with a tight truncation tolerance (trtol=1, chgtol=1e-16) and abstol=1e-9: the kit
* flip-flops' extracted netlists and the TSPC stages stop the default settings with "timestep too
* small" (see the failure notes on the multiplier's simulation).
.param ratio17=1
.param nmult={15 + 2*ratio17}
.include ../../blocks/cp_mult.sp
vdd vdd 0 {vdd}
vib vibs 0 {vdd}
iib vibs ib 10u
ven en 0 pwl(0 0 5n 0 5.02n {vdd})
vref ref25 0 pulse(0 {vdd} 20n 20p 20p 19.98n 40n)
vr r17 0 {ratio17*vdd}
x1 en ref25 r17 ib clk lock vdd 0 cp_mult
cl clk 0 10f
vn nmult 0 {nmult}                $ the ratio as a node, for the control block
.options method=gear reltol=1e-3 abstol=1e-9 chgtol=1e-16 trtol=1
.control
save v(nmult) v(clk) v(lock) v(ref25) v(x1.div) v(x1.xlock.lq) v(vdd) i(vdd)
tran 1p 4u 0 50p
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
meas tran n_mult find v(nmult) at=1n
meas tran t_lock_s when v(lock)=$&vh rise=1
meas tran t_bad_s when v(x1.xlock.lq)=$&vh fall=last
meas tran t_c1_s when v(clk)=$&vh rise=1 td=3.6e-6
meas tran t_c2_s when v(clk)=$&vh rise=141 td=3.6e-6
meas tran t_ref_s when v(ref25)=$&vh rise=last
let tdw = t_ref_s - 20e-9
meas tran t_div_s when v(x1.div)=$&vh rise=1 td=$&tdw
meas tran i_avg_a avg i(vdd) from=3.6e-6 to=4e-6
let f = 140/(t_c2_s - t_c1_s)
let lock_rise_us = (t_lock_s - 5e-9)*1e6
let settle_us = (t_bad_s - 5e-9)*1e6
let fclk_mhz = f/1e6
let ferr_ppm = (f/(n_mult*25e6) - 1)*1e6
let phase_ps = (t_div_s - t_ref_s)*1e12
let power_mw = -i_avg_a*vdd_v*1e3
print lock_rise_us settle_us fclk_mhz ferr_ppm phase_ps power_mw
.endc
.end
