sa_latch block bench: decision time, aperture, offset over mismatch seeds, kickback, input load, power
* Measures the sa_latch block at the corner that signoff sets (vdd, temperature, models), with
* ideal inputs around the tap's crossing (common mode vdd/2) and an ideal clk (0 to vdd, 20 ps
* ramps, 50 % point 50 ps after the start of each run). Four copies of the latch, x1..x4, each with
* its own supply source, input sources and threshold-shift parameters. Block deck: no row reads it.
*
* Figures (unit in the name):
*  t_dec_1mv_ps, resolved_1mv  clk 50 % to q 50 % for a +1 mV and a -1 mV input (worst of the two);
*                              resolved_1mv = 1 when q is at its rail (10 % of vdd) one 375 MHz cycle
*                              (2.667 ns) after the clk edge, for both signs.
*  tau_regen_ps                regeneration time constant, from the decision times at 1 and 0.1 mV:
*                              (t(0.1 mV) - t(1 mV)) / ln 10; the counters' metastability figure.
*  aperture_ps                 10-90 % width of the latch's sampling function. The input is
*                              vid = vdc + A u(t - tau) (A = 20 mV, 1 ps ramp). The step counts in
*                              the decision with weight w(tau) (1 long before the edge, 0 after it),
*                              so vdc = -f A moves the decision at w(tau) = f. For f = 0.9, 0.5 and 0.1
*                              tau is found by bisection (12 steps, 0.02 ps); aperture = tau(0.1) -
*                              tau(0.9); t_sample_ps = tau(0.5), from the clk 50 % point.
*  offset_seedNN_mv            input offset of one mismatch sample, by bisection on the DC input
*                              (10 steps over +-64 mV, 0.13 mV). Each device of the decision (input
*                              pair, cross pairs, precharge) gets delvtrand = 20 mV/sqrt(nfin) times a
*                              standard normal, in the order of the subcircuit's sal_dvt_*
*                              parameters. The normals come from the deck's own generator (Park-Miller
*                              minimal standard, x0 = seed * 1000003, eight draws discarded, Box-Muller),
*                              so they are fixed and do not touch the run's own seed. Seeds 1..16.
*  offset_mean_mv, offset_sigma_mv, offset_3sigma_mv  over the 16 seeds (sample sigma, n-1).
*  kick_diff_fc, kick_cm_fc    charge drawn from the ideal input sources from the clk rising edge to
*                              100 ps after it, inputs at vdd/2 +- 10 mV: difference inp - inn and
*                              mean of the two (the disturbance the other two latches on the tap see).
*  kick_diff_mv                peak differential disturbance at the latch pins with 1 kohm source
*                              resistance in each input (an assumed tap driver), same edge.
*  cin_ff                      charge into inp for a 0-to-vdd step during precharge, over vdd.
*  cclk_ff                     charge drawn from the clk source over its rising edge, per latch, over vdd.
*  p_425mhz_uw                 mean supply power of one latch, clk at 425 MHz, inputs a 5.206 GHz
*                              complementary square, 0 to vdd, 25 ps 10-90 % edges (the ring tap),
*                              over 15 clk cycles.
*  alias_errors                samples of that run where q differs from the sign of the ideal input
*                              at the clk edge plus t_sample (16 samples; the ring is 12.25 clk
*                              periods, so the samples step a quarter ring period and fall 24 ps from
*                              the crossings: the 106 MHz alias, q = 1 1 0 0 ...).
* Fin counts below must follow the sa_latch block: input pair 20, cross pairs 4, precharge 2.

.param sal_a=0.02          $ aperture step amplitude, V differential
.param sal_rs=1             $ input series resistance, ohm (1 kohm in the kickback-voltage copy)
.param d1_in1=0 d1_in2=0 d1_xn1=0 d1_xn2=0 d1_xp1=0 d1_xp2=0 d1_pr1=0 d1_pr2=0 d1_pi1=0 d1_pi2=0
.param d2_in1=0 d2_in2=0 d2_xn1=0 d2_xn2=0 d2_xp1=0 d2_xp2=0 d2_pr1=0 d2_pr2=0 d2_pi1=0 d2_pi2=0
.param d3_in1=0 d3_in2=0 d3_xn1=0 d3_xn2=0 d3_xp1=0 d3_xp2=0 d3_pr1=0 d3_pr2=0 d3_pi1=0 d3_pi2=0
.param d4_in1=0 d4_in2=0 d4_xn1=0 d4_xn2=0 d4_xp1=0 d4_xp2=0 d4_pr1=0 d4_pr2=0 d4_pi1=0 d4_pi2=0
.param rs2=1

vclk clk 0 pulse(0 {vdd} 40p 20p 20p 1n 10n)
vcm cm 0 {vdd/2}
* ring tap shape, +-1: 5206.25 MHz (12.25 x 425 MHz), 31 ps 0-100 % ramps (25 ps 10-90 %), rising
* crossing 15.5 ps after the delay; the power run sets the delay so that the samples fall an
* eighth of a ring period from the crossings
vring ring 0 pulse(-1 1 0 31p 31p 65.04p 192.077p)

* per copy k: dc input (vdc), step amplitude (va), step time (vt, in volts = seconds), ring weight (vr)
vdc1 dc1 0 0
va1 a1 0 0
vt1 t1 0 1
vr1 r1 0 0
bp1 ip1 0 v = v(cm) + 0.5*(v(dc1) + v(a1)*min(max((time - v(t1))*1e12 + 0.5, 0), 1) + v(r1)*v(ring))
bn1 in1 0 v = v(cm) - 0.5*(v(dc1) + v(a1)*min(max((time - v(t1))*1e12 + 0.5, 0), 1) + v(r1)*v(ring))
vmp1 ip1 jp1 0
vmn1 in1 jn1 0
rsp1 jp1 inp1 {sal_rs}
rsn1 jn1 inn1 {sal_rs}
vdd1 vdd1 0 {vdd}
x1 clk inp1 inn1 q1 vdd1 0 sa_latch sal_dvt_in1={d1_in1} sal_dvt_in2={d1_in2} sal_dvt_xn1={d1_xn1}
+ sal_dvt_xn2={d1_xn2} sal_dvt_xp1={d1_xp1} sal_dvt_xp2={d1_xp2} sal_dvt_pr1={d1_pr1}
+ sal_dvt_pr2={d1_pr2} sal_dvt_pi1={d1_pi1} sal_dvt_pi2={d1_pi2}
cq1 q1 0 1f   $ counter flop input and wire

vdc2 dc2 0 0
va2 a2 0 0
vt2 t2 0 1
vr2 r2 0 0
bp2 ip2 0 v = v(cm) + 0.5*(v(dc2) + v(a2)*min(max((time - v(t2))*1e12 + 0.5, 0), 1) + v(r2)*v(ring))
bn2 in2 0 v = v(cm) - 0.5*(v(dc2) + v(a2)*min(max((time - v(t2))*1e12 + 0.5, 0), 1) + v(r2)*v(ring))
vmp2 ip2 jp2 0
vmn2 in2 jn2 0
rsp2 jp2 inp2 {rs2}
rsn2 jn2 inn2 {rs2}
vdd2 vdd2 0 {vdd}
x2 clk inp2 inn2 q2 vdd2 0 sa_latch sal_dvt_in1={d2_in1} sal_dvt_in2={d2_in2} sal_dvt_xn1={d2_xn1}
+ sal_dvt_xn2={d2_xn2} sal_dvt_xp1={d2_xp1} sal_dvt_xp2={d2_xp2} sal_dvt_pr1={d2_pr1}
+ sal_dvt_pr2={d2_pr2} sal_dvt_pi1={d2_pi1} sal_dvt_pi2={d2_pi2}
cq2 q2 0 1f

vdc3 dc3 0 0
va3 a3 0 0
vt3 t3 0 1
vr3 r3 0 0
bp3 ip3 0 v = v(cm) + 0.5*(v(dc3) + v(a3)*min(max((time - v(t3))*1e12 + 0.5, 0), 1) + v(r3)*v(ring))
bn3 in3 0 v = v(cm) - 0.5*(v(dc3) + v(a3)*min(max((time - v(t3))*1e12 + 0.5, 0), 1) + v(r3)*v(ring))
vmp3 ip3 jp3 0
vmn3 in3 jn3 0
rsp3 jp3 inp3 {sal_rs}
rsn3 jn3 inn3 {sal_rs}
vdd3 vdd3 0 {vdd}
x3 clk inp3 inn3 q3 vdd3 0 sa_latch sal_dvt_in1={d3_in1} sal_dvt_in2={d3_in2} sal_dvt_xn1={d3_xn1}
+ sal_dvt_xn2={d3_xn2} sal_dvt_xp1={d3_xp1} sal_dvt_xp2={d3_xp2} sal_dvt_pr1={d3_pr1}
+ sal_dvt_pr2={d3_pr2} sal_dvt_pi1={d3_pi1} sal_dvt_pi2={d3_pi2}
cq3 q3 0 1f

vdc4 dc4 0 0
va4 a4 0 0
vt4 t4 0 1
vr4 r4 0 0
bp4 ip4 0 v = v(cm) + 0.5*(v(dc4) + v(a4)*min(max((time - v(t4))*1e12 + 0.5, 0), 1) + v(r4)*v(ring))
bn4 in4 0 v = v(cm) - 0.5*(v(dc4) + v(a4)*min(max((time - v(t4))*1e12 + 0.5, 0), 1) + v(r4)*v(ring))
vmp4 ip4 jp4 0
vmn4 in4 jn4 0
rsp4 jp4 inp4 {sal_rs}
rsn4 jn4 inn4 {sal_rs}
vdd4 vdd4 0 {vdd}
x4 clk inp4 inn4 q4 vdd4 0 sa_latch sal_dvt_in1={d4_in1} sal_dvt_in2={d4_in2} sal_dvt_xn1={d4_xn1}
+ sal_dvt_xn2={d4_xn2} sal_dvt_xp1={d4_xp1} sal_dvt_xp2={d4_xp2} sal_dvt_pr1={d4_pr1}
+ sal_dvt_pr2={d4_pr2} sal_dvt_pi1={d4_pi1} sal_dvt_pi2={d4_pi2}
cq4 q4 0 1f

* q of copies 1 and 3 starts low, of 2 and 4 high, so that each decision-time copy makes a transition
.ic v(q1)=0 v(q2)={vdd} v(q3)=0 v(q4)={vdd}
.options method=trap

.control
set num_threads=1
* every value kept across analyses is made here, in the constant plot, before any analysis
let vdd = 0
let tclk = 50e-12
let tcyc = 1/375e6
let nseed = 16
let os = vector(16)*0
let sfin = vector(10)*0 + 2
let sfin[0] = 20
let sfin[1] = 20
let sfin[2] = 4
let sfin[3] = 4
let sfin[4] = 4
let sfin[5] = 4
let pm = 2147483647
let batch = 0
let seed = 0
let x = 0
let j = 0
let u1 = 0
let u2 = 0
let dv = vector(10)*0
let t0 = 0
let t1 = 0
let kk = 0
let vin = vector(4)*0
let stp = 0
let it = 0
let i = 0
let tlo = vector(3)*0
let thi = vector(3)*0
let tm = vector(3)*0
let tsp = 0
let tp = 1/425e6
let nsmp = 16
let nerr = 0
let n = 0
op
let vdd = v(vdd1)
destroy all

* ---------------- offset over mismatch seeds (4 seeds a batch, one per copy) ----------------
let batch = 0
while batch < 4
  foreach k 1 2 3 4
    let seed = batch*4 + $k
    * seeded normal deviates: Park-Miller generator from x0 = seed * 1000003, eight draws
    * discarded, then Box-Muller on pairs of draws
    let x = seed * 1000003
    let x = x - pm * floor(x / pm)
    let j = 0
    while j < 8
      let x = 16807 * x
      let x = x - pm * floor(x / pm)
      let j = j + 1
    end
    let j = 0
    while j < 10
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
    alterparam d{$k}_in1 = $&t0
    let t0 = dv[1]
    alterparam d{$k}_in2 = $&t0
    let t0 = dv[2]
    alterparam d{$k}_xn1 = $&t0
    let t0 = dv[3]
    alterparam d{$k}_xn2 = $&t0
    let t0 = dv[4]
    alterparam d{$k}_xp1 = $&t0
    let t0 = dv[5]
    alterparam d{$k}_xp2 = $&t0
    let t0 = dv[6]
    alterparam d{$k}_pr1 = $&t0
    let t0 = dv[7]
    alterparam d{$k}_pr2 = $&t0
    let t0 = dv[8]
    alterparam d{$k}_pi1 = $&t0
    let t0 = dv[9]
    alterparam d{$k}_pi2 = $&t0
  end
  reset
  let vin = vector(4)*0
  let stp = 0.032
  let it = 0
  while it < 10
    foreach k 1 2 3 4
      let kk = $k - 1
      let t0 = vin[kk]
      alter vdc$k dc = $&t0
    end
    tran 0.5p 150p
    let last = length(time) - 1
    let dq = vector(4)*0
    let dq[0] = v(x1.o2)[last] - v(x1.o1)[last]
    let dq[1] = v(x2.o2)[last] - v(x2.o1)[last]
    let dq[2] = v(x3.o2)[last] - v(x3.o1)[last]
    let dq[3] = v(x4.o2)[last] - v(x4.o1)[last]
    * decision 1 (o1 low, dq > 0): the input is above the offset, step it down
    let vin = vin - stp * (2*(dq gt 0) - 1)
    let stp = stp / 2
    let it = it + 1
    destroy all
  end
  foreach k 1 2 3 4
    let kk = $k - 1
    let seed = batch*4 + $k
    let os[seed - 1] = vin[kk]
  end
  let batch = batch + 1
end
let i = 0
while i < nseed
  let seed = i + 1
  let t0 = os[i] * 1000
  if seed < 10
    echo "offset_seed0{$&seed}_mv = $&t0"
  else
    echo "offset_seed{$&seed}_mv = $&t0"
  end
  let i = i + 1
end
let t0 = mean(os) * 1000
let t1 = sqrt(mean((os - mean(os))^2) * nseed / (nseed - 1)) * 1000
echo "offset_mean_mv = $&t0"
echo "offset_sigma_mv = $&t1"
let t1 = 3 * t1
echo "offset_3sigma_mv = $&t1"

* back to the nominal latch for every figure below
foreach k 1 2 3 4
  alterparam d{$k}_in1 = 0
  alterparam d{$k}_in2 = 0
  alterparam d{$k}_xn1 = 0
  alterparam d{$k}_xn2 = 0
  alterparam d{$k}_xp1 = 0
  alterparam d{$k}_xp2 = 0
  alterparam d{$k}_pr1 = 0
  alterparam d{$k}_pr2 = 0
  alterparam d{$k}_pi1 = 0
  alterparam d{$k}_pi2 = 0
end
reset

* ---------------- decision time and regeneration ----------------
alter vdc1 dc = 1e-3
alter vdc2 dc = -1e-3
alter vdc3 dc = 1e-4
alter vdc4 dc = -1e-4
tran 1p 2.8n
let vh = vdd / 2
meas tran tq1 when v(q1)=$&vh rise=1
meas tran tq2 when v(q2)=$&vh fall=1
meas tran tq3 when v(q3)=$&vh rise=1
meas tran tq4 when v(q4)=$&vh fall=1
let tend = tclk + tcyc
meas tran qe1 find v(q1) at=$&tend
meas tran qe2 find v(q2) at=$&tend
let td1 = (tq1 - tclk) * 1e12
let td2 = (tq2 - tclk) * 1e12
let td = td1
if td2 > td1
  let td = td2
end
let tdr = ((tq3 - tq1) + (tq4 - tq2)) / 2 / ln(10) * 1e12
let res = 0
if qe1 > 0.9*vdd
  if qe2 < 0.1*vdd
    if td < tcyc*1e12
      let res = 1
    end
  end
end
echo "t_dec_1mv_ps = $&td"
echo "resolved_1mv = $&res"
echo "tau_regen_ps = $&tdr"
destroy all

* ---------------- aperture (copies 1..3: f = 0.9, 0.5, 0.1) ----------------
alter vdc1 dc = -0.018
alter vdc2 dc = -0.010
alter vdc3 dc = -0.002
alter vdc4 dc = 0.02
alter va1 dc = 0.02
alter va2 dc = 0.02
alter va3 dc = 0.02
let tlo = vector(3)*0 - 20e-12
let thi = vector(3)*0 + 60e-12
let it = 0
while it < 12
  let tm = (tlo + thi) / 2
  let t0 = tm[0] + tclk
  alter vt1 dc = $&t0
  let t0 = tm[1] + tclk
  alter vt2 dc = $&t0
  let t0 = tm[2] + tclk
  alter vt3 dc = $&t0
  tran 0.25p 160p
  let last = length(time) - 1
  let dq = vector(3)*0
  let dq[0] = v(x1.o2)[last] - v(x1.o1)[last]
  let dq[1] = v(x2.o2)[last] - v(x2.o1)[last]
  let dq[2] = v(x3.o2)[last] - v(x3.o1)[last]
  * decision 1 (dq > 0): the step still counts in full enough, tau is early: move tlo up
  let up = dq gt 0
  let tlo = up * tm + (1 - up) * tlo
  let thi = up * thi + (1 - up) * tm
  let it = it + 1
  destroy all
end
let tm = (tlo + thi) / 2 * 1e12
let t0 = tm[2] - tm[0]
let tsp = tm[1]
echo "aperture_ps = $&t0"
echo "t_sample_ps = $&tsp"
alter va1 dc = 0
alter va2 dc = 0
alter va3 dc = 0
alter vt1 dc = 1
alter vt2 dc = 1
alter vt3 dc = 1

* ---------------- kickback and input load ----------------
* copy 1: ideal sources, inputs vdd/2 +- 10 mV; copy 2: 1 kohm each side; copy 3: inp steps from
* 0 to vdd at 800 ps, in precharge (clk high 50-460 ps, low after 480 ps)
alterparam rs2 = 1000
reset
alter @vclk[pulse] = [ 0 $&vdd 40p 20p 20p 400p 10n ]
alter vdc1 dc = 0.02
alter vdc2 dc = 0.02
let t0 = -2*vdd
alter vdc3 dc = $&t0
let t0 = 2*vdd
alter va3 dc = $&t0
alter vt3 dc = 800e-12
alter vdc4 dc = 0.02
tran 0.25p 1n
let t0 = tclk - 20e-12
let t1 = tclk + 100e-12
meas tran qp1 integ i(vmp1) from=$&t0 to=$&t1
meas tran qn1 integ i(vmn1) from=$&t0 to=$&t1
let kd = (qp1 - qn1) * 1e15
let kc = (qp1 + qn1) / 2 * 1e15
let vd2 = v(inp2) - v(inn2) - 0.02
meas tran vkmax max vd2 from=$&t0 to=$&t1
meas tran vkmin min vd2 from=$&t0 to=$&t1
let kv = vkmax * 1e3
if -vkmin > vkmax
  let kv = -vkmin * 1e3
end
meas tran qc3 integ i(vmp3) from=790p to=900p
let cin = qc3 / vdd * 1e15
meas tran qck integ i(vclk) from=30p to=70p
let ccl = -qck / 4 / vdd * 1e15
echo "kick_diff_fc = $&kd"
echo "kick_cm_fc = $&kc"
echo "kick_diff_mv = $&kv"
echo "cin_ff = $&cin"
echo "cclk_ff = $&ccl"
destroy all

* ---------------- power at 425 MHz on the ring tap, and alias check ----------------
alterparam rs2 = 1
reset
let t0 = tp/2 - 20e-12
alter @vclk[pulse] = [ 0 $&vdd 40p 20p 20p $&t0 $&tp ]
let t1 = tclk + tsp*1e-12 - 192.077e-12/8 - 15.5e-12 + 192.077e-12
alter @vring[pulse] = [ -1 1 $&t1 31p 31p 65.04p 192.077p ]
alter vr1 dc = $&vdd
alter vdc2 dc = 0.02
alter vdc3 dc = 0.02
alter vdc4 dc = 0.02
let t1 = tclk + nsmp*tp + 0.5*tp
tran 1p $&t1
let t0 = tclk + tp - 10e-12
let t1 = t0 + (nsmp - 1)*tp
meas tran ivdd avg i(vdd1) from=$&t0 to=$&t1
let pw = -ivdd * vdd * 1e6
echo "p_425mhz_uw = $&pw"
let nerr = 0
let n = 0
while n < nsmp
  let t0 = tclk + n*tp + tsp*1e-12
  let t1 = tclk + n*tp + 0.45*tp
  meas tran rsm find v(ring) at=$&t0
  meas tran qsm find v(q1) at=$&t1
  let want = rsm gt 0
  let got = qsm gt vdd/2
  if want <> got
    let nerr = nerr + 1
  end
  let n = n + 1
end
echo "alias_errors = $&nerr"
.endc
.end
