centring deck: vctrl centred by gm_pump's assist and vc_monitor from 0 V, on the real loop filter
* Measures the cold start's centring (flaxlock architecture, Logic: down to vc_lo, up to vc_hi
* counting T_up, down for T_up/2; design review C1 and W9) at the corner that signoff sets (vdd,
* temperature, models, rfac, cfac). The blocks: the real cgm_bias (ib_pump into gm_pump, vth_lo and
* vth_hi into vc_monitor), gm_pump with its output gate off (en low: the detector is not on yet;
* vsp = vsn = 0.28 V, pump_pulse low, N = 14), loop_filter on vctrl, vc_monitor clocked by ref25 (an
* ideal 25 MHz clock, 0 to vdd, 20 ps edges, rising at 20 ns and every 40 ns). The other bias
* outputs end in 30 kohm as in the loop bench. The controller is ideal: it switches fll_up and
* fll_dn (0 to vdd, 20 ps edges) at the instants the first run measured. vctrl and C1 start at 0 V.
* Block deck: no row reads it; the review's case W9 reads t_hi_us at ss_cold (<= 3.7 us).
*
* Runs (each from the operating point with vctrl = 0 V; tran 0.2 ns, at most 1 ns a step, and the
* step restarts small after every clock edge: flaxlock failure note on the vc_monitor time step):
*  1. fll_up high from 0 until the end (5 us): t_lo, the first vc_lo fall (vctrl passed vth_lo at
*     that clock edge), and t_hi, the first vc_hi rise.
*  2. the same, with fll_up low from t_hi and fll_dn high from t_hi for (t_hi - t_lo)/2, then both
*     low for 1 us: where vctrl comes to rest.
* Figures (unit in the name):
*  t_lo_us, t_hi_us   the first vc_lo fall and vc_hi rise after fll_up rises at 0 V (t_hi_us is the
*                     review's 0 V to vc_hi, W9); t_up_us = t_hi_us - t_lo_us (the counted T_up)
*  up_avg_ua          the mean up current over T_up: C x the rise of C1's voltage over T_up, with C
*                     the filter's C1 + C2 (i.e. loop_filter's values at this corner)
*  v_end_v            vctrl 1 us after the down assist ended (C1 and vctrl agree by then)
*  v_mid_v            (vth_lo + vth_hi) / 2 from the real cgm_bias: the window's middle
*  centre_err_mv      v_end_v - v_mid_v; the logic's 40 ns clock adds up to one clock of assist (about
*                     7 mV at ss_cold) to this in either direction
*  up_r1_mv           up_avg_ua x R1 (loop_filter's R1 at this corner): vc_monitor sees vctrl, which
*                     runs I x R1 above C1 while the assist flows, at both thresholds; so T_up spans
*                     vth_hi - vth_lo on C1 and the final T_up/2 ends that far below the middle on C1
*                     (flaxlock failure note 081). centre_err_mv near -up_r1_mv is that, not mismatch.

Xb en ib_pump ib_sspd ib_ldo ib_buf ib_mult ib_lat vref vth_lo vth_hi vdd 0 cgm_bias
Rsspd ib_sspd 0 30k
Rldo ib_ldo 0 30k
Rbuf ib_buf 0 30k
Rmult ib_mult 0 30k
Rlat ib_lat 0 30k
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Voff off 0 dc 0
Vs1 nsel1 0 dc {vdd}
Vcm cm 0 dc 0.28
.param tsw1=10u tsw2=10u
Vfu fll_up 0 PWL(0 {vdd} {tsw1} {vdd} {tsw1+20p} 0)
Vfd fll_dn 0 PWL(0 0 {tsw1} 0 {tsw1+20p} {vdd} {tsw2} {vdd} {tsw2+20p} 0)
* step control at the controller's edges as at the clock's: corners 5 to 165 ps after each
Vbk4 bk4 0 PWL(0 0 {tsw1+25p} 0 {tsw1+30p} 1 {tsw1+45p} 1 {tsw1+55p} 0 {tsw1+85p} 0 {tsw1+105p} 1 {tsw1+185p} 1
+ {tsw2+25p} 1 {tsw2+30p} 0 {tsw2+45p} 0 {tsw2+55p} 1 {tsw2+85p} 1 {tsw2+105p} 0 {tsw2+185p} 0)
Rbk4 bk4 0 1k
Xp off nsel1 off ib_pump cm cm off fll_up fll_dn vctrl vdd 0 gm_pump
Xlf vctrl 0 loop_filter
Vclk clk 0 pulse(0 {vdd} 20n 20p 20p 19.98n 40n)
Xm clk vctrl vth_lo vth_hi vc_lo vc_hi vdd 0 vc_monitor
Clo vc_lo 0 1f   $ wire and flop input in flaxlock_ctrl
Chi vc_hi 0 1f
Cw_vctrl vctrl 0 {cw}
* step control (as blk_vc_monitor): pulse corners 5 to 165 ps after every clk edge; no device sees them
Vbk1 bk1 0 pulse(0 1 20.025n 5p 5p 5p 20n)
Vbk2 bk2 0 pulse(0 1 20.045n 10p 10p 10p 20n)
Vbk3 bk3 0 pulse(0 1 20.085n 20p 20p 20p 20n)
Rbk1 bk1 0 1k
Rbk2 bk2 0 1k
Rbk3 bk3 0 1k
* C1 + C2 of the filter at this corner, read back from the control section
Ccx cx 0 {(lf_c1 + lf_c2) * cfac}
Rrx rx 0 {lf_r1 * rfac}
.ic v(vctrl)=0 v(xlf.nz)=0
* rshunt as blk_vc_monitor: the SR stages' operating points converge
.options method=trap rshunt=1e14

.control
set num_threads=1
let vh = 0
let tlo = 0
let thi = 0
let c = 0
let vm = 0
let v0 = 0
let t0 = 0
* ---- run 1: up from 0 V
tran 0.2n 5u 0 1n
let vh = v(vdd)[0] / 2
let c = @ccx[capacitance]
meas tran tlo_s when v(vc_lo)=$&vh fall=1 from=21n
meas tran thi_s when v(vc_hi)=$&vh rise=1 from=21n
meas tran vlo_v find v(xlf.nz) at=tlo_s
meas tran vhi_v find v(xlf.nz) at=thi_s
meas tran vthl_v find v(vth_lo) at=thi_s
meas tran vthh_v find v(vth_hi) at=thi_s
let tlo = tlo_s
let thi = thi_s
let vm = (vthl_v + vthh_v) / 2
let t0 = tlo * 1e6
echo "t_lo_us = $&t0"
let t0 = thi * 1e6
echo "t_hi_us = $&t0"
let t0 = (thi - tlo) * 1e6
echo "t_up_us = $&t0"
let t0 = c * (vhi_v - vlo_v) / (thi - tlo) * 1e6
echo "up_avg_ua = $&t0"
let t0 = t0 * @rrx[resistance] * 1e-3
echo "up_r1_mv = $&t0"
echo "v_mid_v = $&vm"
destroy all
* ---- run 2: up, then down for T_up/2, then hold
let t0 = thi + (thi - tlo) / 2
alterparam tsw1 = $&thi
alterparam tsw2 = $&t0
reset
let t0 = t0 + 1u
tran 0.2n $&t0 0 1n
meas tran vend_v find v(vctrl) at=$&t0
echo "v_end_v = $&vend_v"
let t0 = (vend_v - vm) * 1000
echo "centre_err_mv = $&t0"
destroy all
.endc
.end
