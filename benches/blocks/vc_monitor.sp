vc_monitor block bench: trip points by slow ramp, offset over mismatch seeds, kickback on vctrl, power
* Measures the vc_monitor block at the corner that signoff sets (vdd, temperature, models).
* vth_lo = 0.185 V and vth_hi = 0.465 V from ideal sources (cgm_bias's nominal levels); clk is
* ref25, 25 MHz, 0 to vdd, 20 ps ramps, rising at 20 ns, then every 40 ns. One copy x1, its vctrl
* = dc source + ramp source, through a 0 V ammeter; the runs follow one another (operating points
* of several copies at once did not converge reliably here). Block deck: no row reads it.
*
* Figures (unit in the name):
*  trip_lo_v, trip_hi_v        trip points from a slow ramp of vctrl, 0.5 mV per clk period
*                              (0.170 -> 0.200 V for vc_lo, then 0.450 -> 0.480 V for vc_hi): the mean
*                              of vctrl at the last edge before the output changed and at the edge
*                              that changed it (+-0.25 mV). trip_lo_err_mv, trip_hi_err_mv: against
*                              vth_lo, vth_hi.
*  offset_lo_seedNN_mv, offset_hi_seedNN_mv  DC trip point minus threshold of one mismatch sample,
*                              by bisection on vctrl with operating points (12 steps, 0.03 mV),
*                              reading the second-stage output against the latch reference (the
*                              latches only sample it; their offset counts divided by 600). Each
*                              offset-setting device (input pairs, mirror stacks, second-stage stacks)
*                              gets delvtrand = 20 mV/sqrt(nfin) times a standard normal, in the order
*                              of the subcircuit's vcm_dvt_* parameters, from the deck's own generator
*                              (Park-Miller minimal standard, x0 = seed * 1000003, eight draws
*                              discarded, Box-Muller), so the draws are fixed and do not touch the
*                              run's seed. Seeds 1..16.
*  offset_lo_mean_mv, offset_lo_sigma_mv, offset_lo_3sigma_mv, and the same for hi (sample sigma).
*  ivctrl_pa                   DC current from vctrl into the block at 0.30 V (gate leakage), pA;
*                              negative: the block drives current into vctrl.
*  ivctrl_max_pa               its largest magnitude at vctrl = 0.15, 0.30, 0.50 V.
*  kick_mid_ac                 charge the clock edges put on vctrl, vctrl held by an ideal source at
*                              0.30 V (the locked loop's centre): over each edge (from 0.2 ns before to
*                              5 ns after it) the integral of the ammeter current less its DC value
*                              (gate leakage, taken over the 10 ns before the rising edge at 60 ns);
*                              the larger of the rising (60 ns) and the falling (40 ns) edge, in aC.
*  kick_lo_ac, kick_hi_ac      the same with vctrl at vth_lo and at vth_hi (that comparator balanced).
*  dv_vctrl_uv                 kick_mid_ac on C2 = 1.3 pF alone, in uV (upper bound: C1 is left out).
*  kick_cal_ac                 the same measurement at 0.30 V with a known 0.1 aF driven from a copy
*                              of clk into vctrl: it must read 0.1 aF x vdd (0.070 aC at tt) plus the
*                              block's own kick, which shows the resolution in every run.
*  p_uw                        mean supply power over a clk period, vctrl at 0.30 V.
* Fin counts below must follow the vc_monitor block: input pairs 48, stacks 24.

.param d_li1=0 d_li2=0 d_ll1a=0 d_ll1b=0 d_ll2a=0 d_ll2b=0 d_lca=0 d_lcb=0
.param d_hi1=0 d_hi2=0 d_hl1a=0 d_hl1b=0 d_hl2a=0 d_hl2b=0 d_hca=0 d_hcb=0

vclk clk 0 pulse(0 {vdd} 20n 20p 20p 19.98n 40n)
* step control: pulse sources whose corners fall 5 to 165 ps after every clk edge (every 20 ns),
* so that the time step restarts small while the latches switch; no device sees them (see the
* flaxlock failure note on the vc_monitor time step)
vbk1 bk1 0 pulse(0 1 20.025n 5p 5p 5p 20n)
vbk2 bk2 0 pulse(0 1 20.045n 10p 10p 10p 20n)
vbk3 bk3 0 pulse(0 1 20.085n 20p 20p 20p 20n)
rbk1 bk1 0 1k
rbk2 bk2 0 1k
rbk3 bk3 0 1k
vthl vth_lo 0 0.185
vthh vth_hi 0 0.465

vdc1 c1 0 0.3
vr1 c1 e1 0
vm1 e1 vctrl 0
vdd1 vdd1 0 {vdd}
x1 clk vctrl vth_lo vth_hi lo hi vdd1 0 vc_monitor
+ vcm_dvt_li1={d_li1} vcm_dvt_li2={d_li2} vcm_dvt_ll1a={d_ll1a} vcm_dvt_ll1b={d_ll1b}
+ vcm_dvt_ll2a={d_ll2a} vcm_dvt_ll2b={d_ll2b} vcm_dvt_lca={d_lca} vcm_dvt_lcb={d_lcb}
+ vcm_dvt_hi1={d_hi1} vcm_dvt_hi2={d_hi2} vcm_dvt_hl1a={d_hl1a} vcm_dvt_hl1b={d_hl1b}
+ vcm_dvt_hl2a={d_hl2a} vcm_dvt_hl2b={d_hl2b} vcm_dvt_hca={d_hca} vcm_dvt_hcb={d_hcb}
clo lo 0 1f   $ wire and flop input in flaxlock_ctrl
chi hi 0 1f
* calibration: a copy of clk (amplitude 0 except in the calibration run) drives 0.1 aF into vctrl
vclkc clkc 0 pulse(0 0 20n 20p 20p 19.98n 40n)
ccal clkc vctrl 1e-19

* rshunt: 1e14 ohm from each node to ground helps the operating points of the bistable SR stages
* converge (3 fA at 0.3 V, below every figure here). No .nodeset: with one, single operating points
* failed (NaN) at some seeds and corners; without, none of the runs recorded did.
.options method=trap rshunt=1e14

.control
set num_threads=1
* every value kept across analyses is made here, in the constant plot, before any analysis
let vdd = 0
let nseed = 16
let oslo = vector(16)*0
let oshi = vector(16)*0
let sfin = vector(16)*0 + 24
let sfin[0] = 48
let sfin[1] = 48
let sfin[8] = 48
let sfin[9] = 48
let pm = 2147483647
let seed = 0
let x = 0
let j = 0
let u1 = 0
let u2 = 0
let dv = vector(16)*0
let t0 = 0
let t1 = 0
let vlo = 0
let vhi = 0
let stp = 0
let it = 0
let i = 0
let ilk = vector(3)*0
let vtl = 0
let vth = 0
let km = 0
let kl = 0
let kh = 0
let kcal = 0
let pw = 0
op
let vdd = v(vdd1)
destroy all

* ---------------- offset over mismatch seeds ----------------
let seed = 1
while seed <= nseed
    let x = seed * 1000003
    let x = x - pm * floor(x / pm)
    let j = 0
    while j < 8
      let x = 16807 * x
      let x = x - pm * floor(x / pm)
      let j = j + 1
    end
    let j = 0
    while j < 16
      let x = 16807 * x
      let x = x - pm * floor(x / pm)
      let u1 = x / pm
      let x = 16807 * x
      let x = x - pm * floor(x / pm)
      let u2 = x / pm
      let dv[j] = 0.02 / sqrt(sfin[j]) * sqrt(-2 * ln(u1)) * cos(2 * pi * u2)
      let j = j + 1
    end
    let t0 = dv[0]
    alterparam d_li1 = $&t0
    let t0 = dv[1]
    alterparam d_li2 = $&t0
    let t0 = dv[2]
    alterparam d_ll1a = $&t0
    let t0 = dv[3]
    alterparam d_ll1b = $&t0
    let t0 = dv[4]
    alterparam d_ll2a = $&t0
    let t0 = dv[5]
    alterparam d_ll2b = $&t0
    let t0 = dv[6]
    alterparam d_lca = $&t0
    let t0 = dv[7]
    alterparam d_lcb = $&t0
    let t0 = dv[8]
    alterparam d_hi1 = $&t0
    let t0 = dv[9]
    alterparam d_hi2 = $&t0
    let t0 = dv[10]
    alterparam d_hl1a = $&t0
    let t0 = dv[11]
    alterparam d_hl1b = $&t0
    let t0 = dv[12]
    alterparam d_hl2a = $&t0
    let t0 = dv[13]
    alterparam d_hl2b = $&t0
    let t0 = dv[14]
    alterparam d_hca = $&t0
    let t0 = dv[15]
    alterparam d_hcb = $&t0
  reset
  * vc_lo side: bisection of vctrl around vth_lo; s2l above vr means vctrl is below the trip point
  let vlo = 0.185
  let stp = 0.032
  let it = 0
  while it < 12
    alter vdc1 dc = $&vlo
    op
    let t0 = v(x1.s2l) - v(x1.vr)
    if t0 > 0
      let vlo = vlo + stp
    else
      let vlo = vlo - stp
    end
    let stp = stp / 2
    let it = it + 1
    destroy all
  end
  * vc_hi side: s2h below vr means vctrl is above the trip point
  let vhi = 0.465
  let stp = 0.032
  let it = 0
  while it < 12
    alter vdc1 dc = $&vhi
    op
    let t0 = v(x1.s2h) - v(x1.vr)
    if t0 > 0
      let vhi = vhi + stp
    else
      let vhi = vhi - stp
    end
    let stp = stp / 2
    let it = it + 1
    destroy all
  end
  let oslo[seed - 1] = vlo - 0.185
  let oshi[seed - 1] = vhi - 0.465
  let t0 = oslo[seed - 1] * 1000
  let t1 = oshi[seed - 1] * 1000
  if seed < 10
    echo "offset_lo_seed0{$&seed}_mv = $&t0"
    echo "offset_hi_seed0{$&seed}_mv = $&t1"
  else
    echo "offset_lo_seed{$&seed}_mv = $&t0"
    echo "offset_hi_seed{$&seed}_mv = $&t1"
  end
  let seed = seed + 1
end
let t0 = mean(oslo) * 1000
echo "offset_lo_mean_mv = $&t0"
let t1 = sqrt(mean((oslo - mean(oslo))^2) * nseed / (nseed - 1)) * 1000
echo "offset_lo_sigma_mv = $&t1"
let t1 = 3 * t1
echo "offset_lo_3sigma_mv = $&t1"
let t0 = mean(oshi) * 1000
echo "offset_hi_mean_mv = $&t0"
let t1 = sqrt(mean((oshi - mean(oshi))^2) * nseed / (nseed - 1)) * 1000
echo "offset_hi_sigma_mv = $&t1"
let t1 = 3 * t1
echo "offset_hi_3sigma_mv = $&t1"

* ---------------- back to the nominal block for every figure below ----------------
alterparam d_li1 = 0
alterparam d_li2 = 0
alterparam d_ll1a = 0
alterparam d_ll1b = 0
alterparam d_ll2a = 0
alterparam d_ll2b = 0
alterparam d_lca = 0
alterparam d_lcb = 0
alterparam d_hi1 = 0
alterparam d_hi2 = 0
alterparam d_hl1a = 0
alterparam d_hl1b = 0
alterparam d_hl2a = 0
alterparam d_hl2b = 0
alterparam d_hca = 0
alterparam d_hcb = 0
reset

* ---------------- leakage into vctrl (operating points) ----------------
alter vdc1 dc = 0.15
op
let ilk[0] = abs(i(vm1))
destroy all
alter vdc1 dc = 0.50
op
let ilk[2] = abs(i(vm1))
destroy all
alter vdc1 dc = 0.30
op
let ilk[1] = abs(i(vm1))
let t0 = i(vm1) * 1e12
echo "ivctrl_pa = $&t0"
let t1 = vecmax(ilk) * 1e12
echo "ivctrl_max_pa = $&t1"
destroy all

* ---------------- trip points by slow ramp ----------------
* vc_lo: 0.170 -> 0.200 V over 2.4 us (0.5 mV per clk period); rising edges at 20 ns + n 40 ns
alter vdc1 dc = 0.170
alter @vr1[pulse] = [ 0 -0.03 0 2.4u 1n 1u 10u ]
tran 0.2n 2.42u 0 1n
let t1 = vdd / 2
meas tran tlo when v(lo)=$&t1 fall=last
let t0 = floor((tlo - 20e-9) / 40e-9) * 40e-9 + 20.01e-9
let t1 = t0 - 40e-9
let vtl = 0.170 + 0.03 * (t0 + t1) / 2 / 2.4e-6
destroy all
* vc_hi: 0.450 -> 0.480 V
alter vdc1 dc = 0.450
tran 0.2n 2.42u 0 1n
let t1 = vdd / 2
meas tran thi when v(hi)=$&t1 rise=last
let t0 = floor((thi - 20e-9) / 40e-9) * 40e-9 + 20.01e-9
let t1 = t0 - 40e-9
let vth = 0.450 + 0.03 * (t0 + t1) / 2 / 2.4e-6
destroy all
let t0 = (vtl - 0.185) * 1000
let t1 = (vth - 0.465) * 1000
echo "trip_lo_v = $&vtl"
echo "trip_hi_v = $&vth"
echo "trip_lo_err_mv = $&t0"
echo "trip_hi_err_mv = $&t1"
alter @vr1[pulse] = [ 0 0 0 1n 1n 1u 10u ]

* ---------------- kickback and power ----------------
* chgtol = 1e-20 C so that the step control sees charges of this size; reltol and abstol stay at
* their defaults (tighter ones do not converge here). clk rises at 20 ns, falls at 40 ns, rises at
* 60 ns.
option chgtol=1e-20
alter vdc1 dc = 0.30
alter @vclkc[pulse] = [ 0 0 20n 20p 20p 19.98n 40n ]
tran 2p 70n 0 50p
meas tran ia avg i(vm1) from=49.8n to=59.8n
meas tran qr integ i(vm1) from=59.8n to=65n
meas tran qf integ i(vm1) from=39.8n to=45n
let kr = abs(qr - ia * 5.2e-9) * 1e18
let kf = abs(qf - ia * 5.2e-9) * 1e18
let km = kr
if kf > kr
  let km = kf
end
meas tran ivdd avg i(vdd1) from=25n to=65n
let pw = -ivdd * vdd * 1e6
destroy all
alter vdc1 dc = 0.185
alter @vclkc[pulse] = [ 0 0 20n 20p 20p 19.98n 40n ]
tran 2p 70n 0 50p
meas tran ia avg i(vm1) from=49.8n to=59.8n
meas tran qr integ i(vm1) from=59.8n to=65n
meas tran qf integ i(vm1) from=39.8n to=45n
let kr = abs(qr - ia * 5.2e-9) * 1e18
let kf = abs(qf - ia * 5.2e-9) * 1e18
let kl = kr
if kf > kr
  let kl = kf
end
destroy all
alter vdc1 dc = 0.465
alter @vclkc[pulse] = [ 0 0 20n 20p 20p 19.98n 40n ]
tran 2p 70n 0 50p
meas tran ia avg i(vm1) from=49.8n to=59.8n
meas tran qr integ i(vm1) from=59.8n to=65n
meas tran qf integ i(vm1) from=39.8n to=45n
let kr = abs(qr - ia * 5.2e-9) * 1e18
let kf = abs(qf - ia * 5.2e-9) * 1e18
let kh = kr
if kf > kr
  let kh = kf
end
destroy all
alter vdc1 dc = 0.30
alter @vclkc[pulse] = [ 0 $&vdd 20n 20p 20p 19.98n 40n ]
tran 2p 70n 0 50p
meas tran ia avg i(vm1) from=49.8n to=59.8n
meas tran qr integ i(vm1) from=59.8n to=65n
meas tran qf integ i(vm1) from=39.8n to=45n
let kr = abs(qr - ia * 5.2e-9) * 1e18
let kf = abs(qf - ia * 5.2e-9) * 1e18
let kcal = kr
if kf > kr
  let kcal = kf
end
destroy all
let t0 = km * 1e-18 / 1.3e-12 * 1e6
echo "kick_mid_ac = $&km"
echo "kick_lo_ac = $&kl"
echo "kick_hi_ac = $&kh"
echo "dv_vctrl_uv = $&t0"
echo "kick_cal_ac = $&kcal"
echo "p_uw = $&pw"
.endc
.end
