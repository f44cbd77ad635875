cgm_bias block bench: bias currents, constant-gm property, reference, thresholds, start-up, power
* Measures, at the corner's vdd, temperature and rfac/cfac (run at tt, ss_hot, ss_cold, ff_hot,
* ff_cold):
* - ib_*_ua: each output's current into a diode-connected nmos_rvt (ib_pump into 40 fins, the
*   reference density 0.25 uA/fin; the others into 4 fins, pin near 0.36 V), en high.
* - ib_min_ua / ib_max_ua and comp_pct: the six outputs forced to 0.2, 0.35 and 0.5 V (the
*   consumers' diode range) on a second copy; comp_pct is the largest change from 0.2 to 0.5 V in %
*   of the current at 0.35 V.
* - gm_rb: gm of an nmos_rvt at the reference density (40 fins at ib_pump, drain at its gate
*   voltage) times Rb = cgm_rb*rfac. Constant-gm means this figure does not move with the corner.
* - vref_v, vref_err_pct (against 0.53 V), vth_lo_v, vth_hi_v.
* - power_uw: the block's supply power, its six output currents included.
* - off_ib_na, off_vref_mv: en low, 3.9 us after it fell (over 1 us) from the running state (largest
*   output current, vref).
* - start-up: vdd and en ramp together from 0 in 100 ns (transient from zero state):
*   t_ib_us (ib_pump within 1 % of its final value), t_vref_us (vref within 1 % of its final
*   value), vref_pp_uv (vref peak-to-peak over the last 0.5 us: no oscillation).
* - temperature (design review W2; the ldo copies vref, so this is vreg's slope less the ldo's own):
*   vref_slope_mv_per_c, from operating points at the corner's temperature -5 and +5 C
*   (temp_span_c: the simulator's own temperature at the second less the first, 10 when it moved);
*   vref_25c_v and vref_25c_err_pct, at the corner's process and vdd but 25 C (flaxlock
*   architecture, Main loop: vreg 0.53 V +-3 % at 25 C with the slope); ptat_mv, the PTAT part of
*   vref (A * v(nt), the amplifier's gain A = vraw / fb times the Rb tap on the sram input's gate);
*   ib_pump_slope_pct_per_c, the bias current's own temperature coefficient (ideal Rb: about
*   1/T, PTAT). The ngspice option temp is changed for these operating points only, after the
*   other analyses.
* Row: none (block deck); the figures feed the datasheet and the loop's Gm*R1 budget.
*
* --- device under test: outputs through 0 V ammeters into diode-connected NMOS
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Ven en 0 dc {vdd} pwl(0 0 100n {vdd})
X1 en p1 p2 p3 p4 p5 p6 vref vth_lo vth_hi vdd 0 cgm_bias
Vm1 p1 d1 0
Vm2 p2 d2 0
Vm3 p3 d3 0
Vm4 p4 d4 0
Vm5 p5 d5 0
Vm6 p6 d6 0
Nd1 d1 d1 0 0 nmos_rvt nfin=40
Nd2 d2 d2 0 0 nmos_rvt nfin=4
Nd3 d3 d3 0 0 nmos_rvt nfin=4
Nd4 d4 d4 0 0 nmos_rvt nfin=4
Nd5 d5 d5 0 0 nmos_rvt nfin=4
Nd6 d6 d6 0 0 nmos_rvt nfin=4
* --- gm replica: nmos_rvt at the reference density, gate and drain at the ib_pump pin voltage
Eg gr 0 d1 0 1
Vac ga gr dc 0 ac 1
Ed dr 0 d1 0 1
Vmr dr drr 0
Nr drr ga 0 0 nmos_rvt nfin=40
Vrb rb 0 {cgm_rb*rfac}
* --- the simulator's temperature as a node voltage, to step it by +-5 C in the control section
Btemp tmp 0 v=temper
Rtemp tmp 0 1k
* --- compliance copy: every output forced to the same pin voltage vp
Vdd2 vdd2 0 dc {vdd} pwl(0 0 100n {vdd})
X2 vdd2 q1 q2 q3 q4 q5 q6 vref2 vl2 vh2 vdd2 0 cgm_bias
Vq1 q1 vp 0
Vq2 q2 vp 0
Vq3 q3 vp 0
Vq4 q4 vp 0
Vq5 q5 vp 0
Vq6 q6 vp 0
Vp vp 0 dc 0.35
.options method=trap
.control
set num_threads=1
* operating point, en high
op
let ib1 = i(vm1)*1e6
let ib2 = i(vm2)*1e6
let ib3 = i(vm3)*1e6
let ib4 = i(vm4)*1e6
let ib5 = i(vm5)*1e6
let ib6 = i(vm6)*1e6
let vpin = v(d1)
let vr = v(vref)
let vrerr = (v(vref)/0.53-1)*100
let vlo = v(vth_lo)
let vhi = v(vth_hi)
let pw = -i(vdd)*v(vdd)*1e6
let rbv = v(rb)
set rbs = "$&rbv"
let vdd0 = v(vdd)
set vdds = "$&vdd0"
echo "ib_pump_ua = $&ib1"
echo "ib_sspd_ua = $&ib2"
echo "ib_ldo_ua = $&ib3"
echo "ib_buf_ua = $&ib4"
echo "ib_m375_ua = $&ib5"
echo "ib_m425_ua = $&ib6"
echo "pin_pump_v = $&vpin"
echo "vref_v = $&vr"
echo "vref_err_pct = $&vrerr"
echo "vth_lo_v = $&vlo"
echo "vth_hi_v = $&vhi"
echo "power_uw = $&pw"
* constant-gm property
ac lin 1 1k 1k
let gmr = abs(real(i(vmr)))
let gmrb = gmr*$rbs
let gmus = gmr*1e6
echo "gm_ref_us = $&gmus"
echo "gm_rb = $&gmrb"
* compliance: forced pin voltage 0.2, 0.35, 0.5 V
dc vp 0.2 0.5 0.15
let c1 = abs(i(vq1)[0]-i(vq1)[2])/i(vq1)[1]
let c2 = abs(i(vq2)[0]-i(vq2)[2])/i(vq2)[1]
let c3 = abs(i(vq3)[0]-i(vq3)[2])/i(vq3)[1]
let c4 = abs(i(vq4)[0]-i(vq4)[2])/i(vq4)[1]
let c5 = abs(i(vq5)[0]-i(vq5)[2])/i(vq5)[1]
let c6 = abs(i(vq6)[0]-i(vq6)[2])/i(vq6)[1]
let m12 = (c1+c2+abs(c1-c2))/2
let m34 = (c3+c4+abs(c3-c4))/2
let m56 = (c5+c6+abs(c5-c6))/2
let m14 = (m12+m34+abs(m12-m34))/2
let cmax = 100*(m14+m56+abs(m14-m56))/2
let imin = vecmin(i(vq1))
let imin = (imin+vecmin(i(vq2))-abs(imin-vecmin(i(vq2))))/2
let imin = (imin+vecmin(i(vq3))-abs(imin-vecmin(i(vq3))))/2
let imin = (imin+vecmin(i(vq4))-abs(imin-vecmin(i(vq4))))/2
let imin = (imin+vecmin(i(vq5))-abs(imin-vecmin(i(vq5))))/2
let imin = (imin+vecmin(i(vq6))-abs(imin-vecmin(i(vq6))))/2
let imax = vecmax(i(vq1))
let imax = (imax+vecmax(i(vq2))+abs(imax-vecmax(i(vq2))))/2
let imax = (imax+vecmax(i(vq3))+abs(imax-vecmax(i(vq3))))/2
let imax = (imax+vecmax(i(vq4))+abs(imax-vecmax(i(vq4))))/2
let imax = (imax+vecmax(i(vq5))+abs(imax-vecmax(i(vq5))))/2
let imax = (imax+vecmax(i(vq6))+abs(imax-vecmax(i(vq6))))/2
let iminu = imin*1e6
let imaxu = imax*1e6
let ip02 = i(vq1)[0]*1e6
let ip05 = i(vq1)[2]*1e6
echo "ib_min_ua = $&iminu"
echo "ib_max_ua = $&imaxu"
echo "ib_pump_0v2_ua = $&ip02"
echo "ib_pump_0v5_ua = $&ip05"
echo "comp_pct = $&cmax"
* en low: a transient from the running state, en falling from 0.1 to 1.1 us, read at 5 us. An
* operating point with en low fails at the cold corners (every stacked mirror is off, and the nodes
* inside its stacks have no path but the off devices' leakage), and so did a 10 ns fall at tt (trap)
* or ss_cold (gear); failure note 320. The supplies stay at vdd in this run (their ramps belong to
* the start-up run below: from the operating point a ramp from 0 V was a step down at t = 0, so
* the run was a start-up; failure note 321).
alter @vdd[pwl] = [ 0 $vdds 1 $vdds ]
alter @vdd2[pwl] = [ 0 $vdds 1 $vdds ]
alter @ven[pwl] = [ 0 $vdds 100n $vdds 1100n 0 ]
tran 1n 5u
meas tran ioff1 find i(vm1) at=5u
meas tran ioff2 find i(vm2) at=5u
meas tran ioff3 find i(vm3) at=5u
meas tran ioff4 find i(vm4) at=5u
meas tran ioff5 find i(vm5) at=5u
meas tran ioff6 find i(vm6) at=5u
meas tran vroff find v(vref) at=5u
let ioff = abs(ioff1)
let ioff = (ioff+abs(ioff2)+abs(ioff-abs(ioff2)))/2
let ioff = (ioff+abs(ioff3)+abs(ioff-abs(ioff3)))/2
let ioff = (ioff+abs(ioff4)+abs(ioff-abs(ioff4)))/2
let ioff = (ioff+abs(ioff5)+abs(ioff-abs(ioff5)))/2
let ioff = (ioff+abs(ioff6)+abs(ioff-abs(ioff6)))/2
let ioff = ioff*1e9
let vroffm = vroff*1e3
echo "off_ib_na = $&ioff"
echo "off_vref_mv = $&vroffm"
alter @vdd[pwl] = [ 0 0 100n $vdds ]
alter @vdd2[pwl] = [ 0 0 100n $vdds ]
alter @ven[pwl] = [ 0 0 100n $vdds ]
* start-up from the zero state, vdd and en ramped together over 100 ns
tran 0.2n 2u 0 0.2n uic
let ip = i(vm1)
meas tran ipf find ip at=2u
meas tran vrf find v(vref) at=2u
let ipl = 0.99*ipf
let vrl = 0.99*vrf
meas tran tib when ip=ipl cross=last
meas tran tvr when v(vref)=vrl cross=last
meas tran vmax max v(vref) from=1.5u to=2u
meas tran vmin min v(vref) from=1.5u to=2u
let tibu = tib*1e6
let tvru = tvr*1e6
let vpp = (vmax-vmin)*1e6
echo "t_ib_us = $&tibu"
echo "t_vref_us = $&tvru"
echo "vref_pp_uv = $&vpp"
* temperature: operating points at T-5, T+5 and 25 C (same process, vdd, rfac, cfac); each op is
* a new plot, so values are carried as variables
op
let tcor = v(tmp)
let ptat = v(vref)*v(x1.nt)/v(x1.fb)*1000
echo "ptat_mv = $&ptat"
let tlo = tcor-5
let thi = tcor+5
set tlos = "$&tlo"
set this = "$&thi"
option temp=$tlos
op
let vrlo = v(vref)
let iblo = i(vm1)
set vrlos = "$&vrlo"
set iblos = "$&iblo"
let tmlo = v(tmp)
set tmlos = "$&tmlo"
option temp=$this
op
let span = v(tmp)-$tmlos
echo "temp_span_c = $&span"
let vslope = (v(vref)-$vrlos)/10*1000
let islope = (i(vm1)-$iblos)/10/((i(vm1)+$iblos)/2)*100
echo "vref_slope_mv_per_c = $&vslope"
echo "ib_pump_slope_pct_per_c = $&islope"
option temp=25
op
let vr25 = v(vref)
let vr25e = (v(vref)/0.53-1)*100
echo "vref_25c_v = $&vr25"
echo "vref_25c_err_pct = $&vr25e"
.endc
.end
