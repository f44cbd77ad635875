out_buffer block bench: clock duty, sampler tap characteristic and slope, latch tap timing, power, supply sensitivity
* Measures blocks/out_buffer.sp at the corner that signoff sets (models, temperature, vdd, rfac,
* cfac). Design review R8, R9 (duty and the sampler characteristic v(dt) at each corner); the
* flaxlock architecture, Main loop (out_buffer budget). Block deck: no row reads it.
* Input: the real ring (blocks/ring.sp) on an ideal vreg of 0.53 V, vctrl 0.325 V, trk 0 (all twelve cells and trk_fast low). A 3 ns
* run at band 19 measures the ring's frequency; the band is then set to bring it near 5.6 GHz
* (about 2 % a band) before the main run. S is proportional to f by design, so s_5g6_v_per_ns
* scales S to 5.6 GHz for comparing corners.
* Loads: ckp and ckn 20 fF plus two wire loads each; smp and smn 3 fF each (ss_sampler's switches
* and hold capacitors); latp and latn 3 fF each (three sa_latch inputs).
* Main transient of 21.5 ns: the first-stage bias and the tap's current reference settle within
* about 12 ns (15 ns at ss_cold); everything but the supply figures is measured from 15 ns on. At
* 18 ns vdd steps up by 10 mV (in 20 ps; vreg and the ring's pins stay put): the clock edge is
* timed 2 to 3 ring cycles later (first-stage bias not yet moved: the fast sensitivity) and at
* 21 ns (bias settled: the slow one). Then: an operating point with en low (off current), and .noise at the
* operating point, ring stopped, for the first stage's jitter.
*
* Figures (unit in the name):
*  band_code, f_ring_ghz   band used and the ring's frequency during the main run
*  duty_ckp_pct, duty_ckn_pct, duty_latp_pct, duty_latn_pct   high time / period at vdd/2 (cycles 1 and 4 of 4)
*  ck_skew_ps            ckp rising minus ckn falling (complementarity)
*  ck_delay_ps           inp rising (0.265 V) to ckp rising (vdd/2)
*  v_m90ps_mv ... v_p90ps_mv   v(dt) = smp - smn at dt from its rising zero crossing
*  s_v_per_ns            slope of smp - smn at that crossing; s_5g6_v_per_ns, the same * 5.6 GHz / f
*  peak_over_slope_rad   (largest smp - smn within half a period after the crossing) / S * 2 pi f
*  tap_peak_mv, tap_cm_mv      differential peak (half the peak-to-peak) and common mode of the tap
*  tap_lag_ps            rising crossing of smp - smn after that of inp - inn
*  lat_edge_ps           latp rising edge minus the rising crossing of smp - smn
*  i_vdd_ua, power_mw    supply current and power before the step (tail, clocks and loads)
*  sens_fast_ps_per_mv, sens_slow_ps_per_mv   ckp edge delay change per mV of vdd
*  c_in_ff               charge drawn from outp over its high half period / its swing (inp's load)
*  i_off_ua              supply current with en low
*  jitter_first_fs       first stage: rms noise at xn (operating point with the ring stopped,
*                        1 MHz - 100 GHz) over the mid-band gain from inn, divided by the slope of
*                        inn at its crossing in the run

.param code=19
Vrg vreg 0 dc 0.53
Vct vctrl 0 dc 0.325
Venr enr 0 dc {vdd}
Vb4 b4 0 {vdd*floor(code/16)}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vtk tk 0 dc 0
X0 enr vctrl b4 b3 b2 b1 b0 tk tk tk tk tk tk tk tk tk tk tk tk tk outp outn vreg 0 ring   $ trk11..0 and trk_fast at 0
Vmp outp inp dc 0
Vmn outn inn dc 0 ac 1
Vdd vdd 0 pwl(0 {vdd} 18n {vdd} 18.02n {vdd+0.01} 30n {vdd+0.01})
Ven en 0 dc {vdd}
X1 en inp inn ckp ckn smp smn latp latn vdd 0 out_buffer
Cckp ckp 0 20f
Cckn ckn 0 20f
Cwkp ckp 0 {2*cw}
Cwkn ckn 0 {2*cw}
Csmp smp 0 3f
Csmn smn 0 3f
Clp latp 0 3f
Cln latn 0 3f
.ic v(outp)=0 v(outn)=0.5
.options method=trap

.control
set num_threads=1
let vs = 0
let vh = 0
let vsh = 0
op
let vs = v(vdd)
let vh = vs / 2
let vsh = (vs + 0.01) / 2
destroy all
* --- band for about 5.6 GHz: 3 ns at band 19, then about 2 % a band
tran 1p 3n
meas tran tp1 when v(inp)=0.265 rise=2 td=1n
meas tran tp2 when v(inp)=0.265 rise=6 td=1n
let fp = 4 / (tp2 - tp1)
let cb = floor(19 + ln(5.6e9 / fp) / ln(1.0204) + 0.5)
if cb > 31
  let cb = 31
end
if cb < 0
  let cb = 0
end
echo "band_code = $&cb"
set cbs = "$&cb"
alterparam code = $cbs
reset
destroy all
* --- main run: settled from 15 ns, vdd steps up 10 mV at 18 ns
tran 0.5p 21.5n
meas tran ti1 when v(inp)=0.265 rise=1 td=15n
meas tran ti5 when v(inp)=0.265 rise=5 td=15n
let fr = 4 / (ti5 - ti1)
let x = fr / 1e9
echo "f_ring_ghz = $&x"
* --- clock and latch duty: cycles 1 and 4 of the four from 15 ns
meas tran kr1 when v(ckp)=$&vh rise=1 td=15n
meas tran kr4 when v(ckp)=$&vh rise=4 td=15n
meas tran kr5 when v(ckp)=$&vh rise=5 td=15n
meas tran kf1 when v(ckp)=$&vh fall=1 td=$&kr1
meas tran kf4 when v(ckp)=$&vh fall=4 td=$&kr1
let x = ((kf1 - kr1) + (kf4 - kr4)) / 2 / ((kr5 - kr1) / 4) * 100
echo "duty_ckp_pct = $&x"
meas tran nr1 when v(ckn)=$&vh rise=1 td=15n
meas tran nr4 when v(ckn)=$&vh rise=4 td=15n
meas tran nr5 when v(ckn)=$&vh rise=5 td=15n
meas tran nf1 when v(ckn)=$&vh fall=1 td=$&nr1
meas tran nf4 when v(ckn)=$&vh fall=4 td=$&nr1
let x = ((nf1 - nr1) + (nf4 - nr4)) / 2 / ((nr5 - nr1) / 4) * 100
echo "duty_ckn_pct = $&x"
meas tran nfa when v(ckn)=$&vh fall=1 td=15n
meas tran kra when v(ckp)=$&vh rise=1 td=$&nfa
let x = (kra - nfa) * 1e12
if x > 0.5e12 / fr
  let x = x - 1e12 / fr
end
echo "ck_skew_ps = $&x"
meas tran lr1 when v(latp)=$&vh rise=1 td=15n
meas tran lr4 when v(latp)=$&vh rise=4 td=15n
meas tran lr5 when v(latp)=$&vh rise=5 td=15n
meas tran lf1 when v(latp)=$&vh fall=1 td=$&lr1
meas tran lf4 when v(latp)=$&vh fall=4 td=$&lr1
let x = ((lf1 - lr1) + (lf4 - lr4)) / 2 / ((lr5 - lr1) / 4) * 100
echo "duty_latp_pct = $&x"
meas tran mr1 when v(latn)=$&vh rise=1 td=15n
meas tran mr4 when v(latn)=$&vh rise=4 td=15n
meas tran mr5 when v(latn)=$&vh rise=5 td=15n
meas tran mf1 when v(latn)=$&vh fall=1 td=$&mr1
meas tran mf4 when v(latn)=$&vh fall=4 td=$&mr1
let x = ((mf1 - mr1) + (mf4 - mr4)) / 2 / ((mr5 - mr1) / 4) * 100
echo "duty_latn_pct = $&x"
* --- sampler tap: rising crossing of smp - smn and v(dt) around it
let vtap = v(smp) - v(smn)
let vin = v(inp) - v(inn)
let td0 = ti1 + 1 / fr
meas tran tc when vtap=0 rise=1 td=$&td0
let tq = tc - 90p
meas tran vm90 find vtap at=$&tq
let tq = tc - 60p
meas tran vm60 find vtap at=$&tq
let tq = tc - 30p
meas tran vm30 find vtap at=$&tq
let tq = tc - 15p
meas tran vm15 find vtap at=$&tq
let tq = tc + 15p
meas tran vp15 find vtap at=$&tq
let tq = tc + 30p
meas tran vp30 find vtap at=$&tq
let tq = tc + 60p
meas tran vp60 find vtap at=$&tq
let tq = tc + 90p
meas tran vp90 find vtap at=$&tq
let x = vm90 * 1000
echo "v_m90ps_mv = $&x"
let x = vm60 * 1000
echo "v_m60ps_mv = $&x"
let x = vm30 * 1000
echo "v_m30ps_mv = $&x"
let x = vm15 * 1000
echo "v_m15ps_mv = $&x"
echo "v_0ps_mv = 0"
let x = vp15 * 1000
echo "v_p15ps_mv = $&x"
let x = vp30 * 1000
echo "v_p30ps_mv = $&x"
let x = vp60 * 1000
echo "v_p60ps_mv = $&x"
let x = vp90 * 1000
echo "v_p90ps_mv = $&x"
let tq = tc - 2p
meas tran va find vtap at=$&tq
let tq = tc + 2p
meas tran vb find vtap at=$&tq
let s = (vb - va) / 4p
let x = s / 1e9
echo "s_v_per_ns = $&x"
let x = s / 1e9 * 5.6e9 / fr
echo "s_5g6_v_per_ns = $&x"
let tq = tc + 0.5 / fr
meas tran pk max vtap from=$&tc to=$&tq
let x = pk / s * 2 * pi * fr
echo "peak_over_slope_rad = $&x"
let tq = tc + 1 / fr
meas tran pmin min vtap from=$&tc to=$&tq
meas tran pmax max vtap from=$&tc to=$&tq
let x = (pmax - pmin) / 2 * 1000
echo "tap_peak_mv = $&x"
meas tran cmp avg v(smp) from=$&ti1 to=$&ti5
meas tran cmn avg v(smn) from=$&ti1 to=$&ti5
let x = (cmp + cmn) / 2 * 1000
echo "tap_cm_mv = $&x"
let tq = tc - 0.5 / fr
meas tran dc1 when vin=0 rise=1 td=$&tq
if dc1 > tc
  let dc1 = dc1 - 1 / fr
end
let x = (tc - dc1) * 1e12
echo "tap_lag_ps = $&x"
let tq = tc - 40p
meas tran tl1 when v(latp)=$&vh rise=1 td=$&tq
let x = (tl1 - tc) * 1e12
echo "lat_edge_ps = $&x"
* --- supply current and power before the step
meas tran iv avg i(vdd) from=$&ti1 to=$&ti5
let x = -iv * 1e6
echo "i_vdd_ua = $&x"
let x = -iv * vs * 1e3
echo "power_mw = $&x"
* --- charge drawn from outp over its high half period (the buffer's input load on the ring)
meas tran ih when v(inp)=0.265 rise=1 td=$&ti5
meas tran vlo min v(inp) from=$&ti1 to=$&ti5
meas tran vhi max v(inp) from=$&ti1 to=$&ti5
let tq = ih - 0.25 / fr
let tq2 = ih + 0.25 / fr
meas tran qin integ i(vmp) from=$&tq to=$&tq2
let x = abs(qin) / (vhi - vlo) * 1e15
echo "c_in_ff = $&x"
* --- slope of inn at its falling crossing (for the jitter figure below)
meas tran tn1 when v(inn)=0.265 fall=1 td=$&ti1
let tq = tn1 - 2p
meas tran na find v(inn) at=$&tq
let tq = tn1 + 2p
meas tran nb find v(inn) at=$&tq
let sin = abs(nb - na) / 4p
* --- clock edge against vdd: before the step, 2 cycles after, and settled
meas tran d0i when v(inp)=0.265 rise=1 td=17.5n
meas tran d0k when v(ckp)=$&vh rise=1 td=$&d0i
meas tran d1i when v(inp)=0.265 rise=3 td=18n
meas tran d1k when v(ckp)=$&vsh rise=1 td=$&d1i
meas tran d2i when v(inp)=0.265 rise=1 td=21n
meas tran d2k when v(ckp)=$&vsh rise=1 td=$&d2i
let x = (d0k - d0i) * 1e12
echo "ck_delay_ps = $&x"
let x = ((d1k - d1i) - (d0k - d0i)) * 1e12 / 10
echo "sens_fast_ps_per_mv = $&x"
let x = ((d2k - d2i) - (d0k - d0i)) * 1e12 / 10
echo "sens_slow_ps_per_mv = $&x"
set sins = "$&sin"
destroy all
* --- off current: en low at the operating point
alter ven dc = 0
op
let x = -i(vdd) * 1e6
echo "i_off_ua = $&x"
destroy all
alter ven dc = $&vs
* --- first-stage jitter: ring stopped (its nodes rest at vreg), noise at xn over the mid-band
*     gain from inn, divided by the slope of inn at its crossing in the run
alter venr dc = 0
noise v(x1.xn) vmn dec 20 1meg 100g
ac lin 1 1g 1g
let x = noise2.onoise_total / abs(v(x1.xn)) / $sins * 1e15
echo "jitter_first_fs = $&x"
.endc
.end
