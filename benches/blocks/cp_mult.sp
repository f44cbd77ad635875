cp_mult block bench: cold-start lock at 425 MHz (ratio17 = 1) or 375 MHz (ratio17 = 0)
* One cp_mult, one cold start a run: vdd rises from 0 with en low (filter discharged, VCO stopped,
* divider cleared, PFD and lock counter in reset), ib is 10 uA from a separate source from the start
* (its power is cgm_bias's), en rises at 0.3 us (the cold-start plan's bias and ldo start-up, flaxlock
* architecture, Logic), ref25 is a 25 MHz square wave 0 to vdd with 20 ps edges from 0.32 us, clk
* drives 10 fF (one sa_latch clock input and wire). The ratio is the parameter ratio17 (1: N = 17,
* 0: N = 15); run both with
*   signoff sim signoff/flaxlock.toml blk_cp_mult --corner C --at ratio17=0,1 -j 2.  It prints:
*   lock_rise_us   time from en rising to lock rising (budget <= 4 us)
*   settle_us      time from en rising to the last PFD pulse wider than the reset delay + 50 ps (the
*                  settled phase: the lock detector's SR latch sets on such a pulse)
*   fclk_mhz       clk frequency over 3.9-4.3 us (the last 0.4 us), ferr_ppm its error against N x 25 MHz
*   phase_ps       ref25 rising edge to the nearest div rising edge, at the last ref25 edge
*   power_mw       average vdd power over 3.9-4.3 us (budget <= 0.8 mW)
* Conditions: the corner that signoff sets; 4 us after en (the lock budget; lock expected near 2.4 us
* at typical and 3.2 us at ss by the behavioural model). vdd rises from 0 as 1 - exp(-t/0.5 ns),
* with en low, so that the operating point is the all-zero one: at ss_cold Newton found no operating
* point at full vdd (docs/failures/058).
* Cost: about an hour a run at tt on one core (failure note 057). Row: none.
* Solver: KLU, trap, ngspice's default tolerances except chgtol = 1e-19 C and trtol = 1: below the
* default 1e-14 C the truncation-error test never limited the step on this kit's nodes (0.01-1 fF,
* charges of 1e-17-1e-15 C), and a Newton failure across a whole edge stopped the run with "timestep
* too small" (docs/failures/057); with chgtol alone the whole multiplier still stopped at 0.35 us at
* tt, with trtol = 1 as well a 0.45 us scratch run went past that point (docs/failures/100). Maximum
* step 50 ps, about 47 points a 425 MHz cycle between edges.
.param ratio17=1
.param nmult={15 + 2*ratio17}
.include ../../blocks/cp_mult.sp
vdd vdd 0 exp(0 {vdd} 0 0.5n 1 1)   $ supply from 0 V; the second time constant is never reached
vib vibs 0 {vdd}
iib vibs ib 10u
ven en 0 pwl(0 0 300n 0 300.02n {vdd})
vref ref25 0 pulse(0 {vdd} 320n 20p 20p 19.98n 40n)
vr r17 0 exp(0 {ratio17*vdd} 0 0.5n 1 1)   $ ratio17 follows the supply
x1 en ref25 r17 ib clk lock vdd 0 cp_mult
cl clk 0 10f
vn nmult 0 {nmult}                $ the ratio as a node, for the control block
.options klu chgtol=1e-19 trtol=1
.control
save v(nmult) v(clk) v(lock) v(ref25) v(x1.div) v(x1.xlock.lq) v(vdd) i(vdd)
tran 1p 4.3u 0 50p
meas tran vdd_v find v(vdd) at=4.3u
let vh = vdd_v/2
meas tran n_mult find v(nmult) at=1n
meas tran t_lock_s when v(lock)=$&vh rise=1
meas tran t_bad_s when v(x1.xlock.lq)=$&vh fall=last
meas tran t_c1_s when v(clk)=$&vh rise=1 td=3.9e-6
meas tran t_c2_s when v(clk)=$&vh rise=141 td=3.9e-6
meas tran t_ref_s when v(ref25)=$&vh rise=last
let tdw = t_ref_s - 20e-9
meas tran t_div_s when v(x1.div)=$&vh rise=1 td=$&tdw
meas tran i_avg_a avg i(vdd) from=3.9e-6 to=4.3e-6
let f = 140/(t_c2_s - t_c1_s)
let lock_rise_us = (t_lock_s - 300e-9)*1e6
let settle_us = (t_bad_s - 300e-9)*1e6
let fclk_mhz = f/1e6
let ferr_ppm = (f/(n_mult*25e6) - 1)*1e6
let phase_ps = (t_div_s - t_ref_s)*1e12
let power_mw = -i_avg_a*vdd_v*1e3
print lock_rise_us settle_us fclk_mhz ferr_ppm phase_ps power_mw
.endc
.end
