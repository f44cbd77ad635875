cp_vco leaf deck: tuning range and gain of the multiplier's VCO
* Measures clk frequency in MHz at vctrl = 0.10 V (f_low_mhz, must be <= 300 MHz) and 0.50 V
* (f_high_mhz, must be >= 550 MHz), the edges of the charge pump's compliance, and at 0.15, 0.20,
* 0.25 V; the gain kv_mhz_per_v between 0.15 and 0.25 V (around the lock points); and the vdd power in
* mW at 0.20 V. ibn comes from a copy of cp_pump's ib diode (8+8 fins) fed with 10 uA; clk drives
* 10 fF. Each point is a run with the ring kicked out of its DC state (.ic on a ring node); frequency
* over the first 8 cycles after 100 ns; the first rising edge may come up to a period after 100 ns,
* so a run must hold 9 periods after 100 ns. The runs at 0.15-0.50 V end at 150 ns (a ring down to
* 180 MHz); the low point runs to 300 ns (a ring down to 45 MHz), so that f_low_mhz is measured, not
* inferred from a failed window (docs/failures/102). A ring slower than that, or stopped,
* leaves the measure empty and the run fails. Conditions: the corner that signoff sets
* (signoff sim signoff/flaxlock.toml blk_cp_vco --corner C); cp_mult's deck measures the closed
* loop. Row: none.
.include ../../blocks/cp_vco.sp
vdd vdd 0 {vdd}
vib vibs 0 {vdd}
iib vibs ib 10u
Nib1 ib ib nib 0 nmos_rvt nfin=8
Nib2 nib ib 0 0 nmos_rvt nfin=8
Cib ib 0 0.5p
vc vctrl 0 0.1
ven en 0 {vdd}
xv en vctrl ib clk vdd 0 cp_vco
cl clk 0 10f
.ic v(xv.r1)=0
.options method=gear reltol=1e-3 abstol=1e-9 chgtol=1e-16 trtol=1
.control
save v(clk) v(vdd) i(vdd)
alter vc dc=0.10
tran 1p 300n 0 50p
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
meas tran tc1_s when v(clk)=$&vh rise=1 td=100e-9
meas tran tc2_s when v(clk)=$&vh rise=9 td=100e-9
let f_low_mhz = 8/(tc2_s - tc1_s)/1e6
print f_low_mhz
alter vc dc=0.15
tran 1p 150n 0 50p
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
meas tran tc1_s when v(clk)=$&vh rise=1 td=100e-9
meas tran tc2_s when v(clk)=$&vh rise=9 td=100e-9
let f_015_mhz = 8/(tc2_s - tc1_s)/1e6
print f_015_mhz
alter vc dc=0.20
tran 1p 150n 0 50p
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
meas tran tc1_s when v(clk)=$&vh rise=1 td=100e-9
meas tran tc2_s when v(clk)=$&vh rise=9 td=100e-9
let f_020_mhz = 8/(tc2_s - tc1_s)/1e6
print f_020_mhz
meas tran i_avg_a avg i(vdd) from=100e-9 to=150e-9
let power_mw_020 = -i_avg_a*vdd_v*1e3
print power_mw_020
alter vc dc=0.25
tran 1p 150n 0 50p
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
meas tran tc1_s when v(clk)=$&vh rise=1 td=100e-9
meas tran tc2_s when v(clk)=$&vh rise=9 td=100e-9
let f_025_mhz = 8/(tc2_s - tc1_s)/1e6
print f_025_mhz
let kv_mhz_per_v = (f_025_mhz - tran2.f_015_mhz)/0.1
print kv_mhz_per_v
alter vc dc=0.50
tran 1p 150n 0 50p
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
meas tran tc1_s when v(clk)=$&vh rise=1 td=100e-9
meas tran tc2_s when v(clk)=$&vh rise=9 td=100e-9
let f_high_mhz = 8/(tc2_s - tc1_s)/1e6
print f_high_mhz
.endc
.end
