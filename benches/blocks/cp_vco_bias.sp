cp_vco on the real bias: both multipliers' VCOs and pumps fed by the transistor cgm_bias
* Each multiplier has its own cgm_bias pin (design review L1): ib_m375 for the x15 instance, ib_m425
* for the x17. Each pin ends in a cp_pump (its stacked ib diode, as cp_mult wires it) and feeds that
* multiplier's cp_vco (bias mirror and start-up replica on the same ib node). The pumps' outputs and
* the VCOs' vctrl are held by sources here (cp_mult joins them at its filter). The other four current
* pins end in diode-connected nmos_rvt as in blk_cgm_bias (ib_pump 40 fins, the others 4).
* Prints, at the corner that signoff sets (signoff sim CONFIG blk_cp_vco_bias --corner C):
*  ib_m375_ua, ib_m425_ua   each pin's current into its multiplier (operating point, every en high)
*  i_up_ua, i_dn_ua         the x17 pump's UP and DN current at vctrl = 0.30 V (the x15 pump's are
*                           i_up_m375_ua, i_dn_m375_ua); i_up_015_ua ... i_dn_050_ua: the x17 pump at
*                           0.15 and 0.50 V; updn_worst_pct: the largest |UP/DN - 1| of both pumps
*                           over 0.15-0.50 V in 50 mV steps; each the mean over the last 4 ns of a
*                           10 ns step in the start-up run (below), from 30 ns after mult_en
*  f_low_mhz, f_high_mhz    clk at vctrl = 0.10 V and 0.50 V (each the worse of the two VCOs: the
*                           higher at 0.10 V, the lower at 0.50 V; 300-550 MHz must lie between;
*                           f_low_m375_mhz ... f_high_m425_mhz each VCO's), frequency over the first 8
*                           cycles after 100 ns of a run that starts from the operating point with the
*                           ring kicked (.ic on a ring node), as blk_cp_vco; the low point runs to
*                           300 ns, the others to 150 ns (rings down to 180 MHz)
*  f_015_mhz, f_020_mhz, f_025_mhz, kv_mhz_per_v   the x17 VCO at 0.15, 0.20, 0.25 V, its gain
*                           between 0.15 and 0.25 V
*  mult_on_mw               both multipliers' vdd pin in the 0.50 V run (100-150 ns): the source's
*                           85 x ib, pumps idle
*  start-up as rtl/seq.sv orders it: vdd up, the bias's en (bias_en) rises at 10 ns, both
*  multipliers' en (mult_en, state MULT) T_BIAS = 120 cycles of 2.5 ns = 300 ns later (tmen = 310 ns;
*  another with --at tmen=...); vctrl held at 0.50 V (the end where the ring takes all the source's
*  current, so a bias filter short of its value shows); the run ends 200 ns after mult_en:
*  ib_settle_ns             the last time after bias_en at which either pin's current is more than
*                           1 % from its final value (the operating point above)
*  precharge_ns             the last time after bias_en, before mult_en, at which either VCO's bias
*                           filter (vbf) is more than 2 mV from its final value (blocks/cp_vco.sp: the
*                           replica charges it while en is low, from the moment ib appears; 2 mV is
*                           the tolerance the block was sized for). If the filter is not there by
*                           mult_en, this reads up to mult_en and vbf_err_en_mv shows how far off
*  vbf_err_en_mv            the larger of the two filters' |vbf - final| at mult_en
*  f_start_mhz, f_start_pct the x17 VCO's clk over 8 cycles from 100 ns after mult_en, and its
*                           distance from f_high of the steady run (%): the ring starts on a held bias
*  timer run: bias_en at 10 ns, both mult_en kept low (LOCKED and STBY: multipliers off, bias on), 2 us:
*  t_cut_ns                 the replica's timer ('done' rising) after bias_en, the earlier of the two
*  precharge_off_ns         as precharge_ns, with nothing cutting the replica but the timer
*  vbf_cut_err_mv           the larger of the filters' |vbf - final| at 2 us
*  mult_off_uw, standby_uw  1.9-2 us: both multipliers' vdd pin; the whole deck's vdd (cgm_bias with
*                           its six pins included)
* Conditions: the corner's vdd, temperature, models, rfac, cfac; ideal vdd; clk loads 10 fF. KLU;
* each run from a reset (docs/failures/172).
* Row: none (block deck).
.include ../../blocks/cgm_bias.sp
.include ../../blocks/cp_pump.sp
.include ../../blocks/cp_vco.sp
.param en0=1           $ 1: every en high from t = 0 (operating points, f runs); 0: the start-up order
.param vcv=0.50        $ the VCOs' vctrl (0.50 V in the start-up runs)
.param tmen=310n       $ mult_en's rise: T_BIAS after bias_en (--at tmen=... for another T_BIAS); 5 us in the timer run
Vtm ntm 0 dc {tmen}    $ tmen as a node, for the control section
vdd vdd 0 {vdd}
Vben ben 0 dc {vdd} pwl(0 {en0*vdd} 10n {en0*vdd} 10.02n {vdd})
Vmen men 0 dc {vdd} pwl(0 {en0*vdd} {tmen} {en0*vdd} {tmen+20p} {vdd})
* --- bias: the transistor cgm_bias, each multiplier's pin through a 0 V ammeter
Xb ben p1 p2 p3 p4 ib_m375 ib_m425 vref vth_lo vth_hi vdd 0 cgm_bias
Nd1 p1 p1 0 0 nmos_rvt nfin=40
Nd2 p2 p2 0 0 nmos_rvt nfin=4
Nd3 p3 p3 0 0 nmos_rvt nfin=4
Nd4 p4 p4 0 0 nmos_rvt nfin=4
Vm375 ib_m375 ib1 0
Vm425 ib_m425 ib2 0
* --- the multipliers' supply through a 0 V ammeter (their draw apart from cgm_bias's)
Vsm vdd vddm 0
* --- pump outputs: one source through an ammeter each
* the pumps' stimulus in the start-up run, from 30 ns after mult_en: vctrl at 0.15 to 0.50 V in
* 50 mV steps, at each UP alone for 10 ns, then DN alone for 10 ns (a DC operating point with UP or DN
* on from scratch failed at ff_cold: docs/failures/172); static (0.30 V, both off) before that
Vp vp 0 dc 0.30 pwl(0 0.30 {tmen+30n} 0.30 {tmen+30n+20p} 0.15 {tmen+50n} 0.15
+ {tmen+50n+20p} 0.20 {tmen+70n} 0.20 {tmen+70n+20p} 0.25 {tmen+90n} 0.25
+ {tmen+90n+20p} 0.30 {tmen+110n} 0.30 {tmen+110n+20p} 0.35 {tmen+130n} 0.35
+ {tmen+130n+20p} 0.40 {tmen+150n} 0.40 {tmen+150n+20p} 0.45 {tmen+170n} 0.45
+ {tmen+170n+20p} 0.50)
Va1 vp vcp1 0
Va2 vp vcp2 0
Vu upb 0 dc {vdd} pwl(0 {vdd} {tmen+30n} {vdd} {tmen+30n+20p} 0 {tmen+40n} 0
+ {tmen+40n+20p} {vdd} {tmen+50n} {vdd} {tmen+50n+20p} 0 {tmen+60n} 0
+ {tmen+60n+20p} {vdd} {tmen+70n} {vdd} {tmen+70n+20p} 0 {tmen+80n} 0
+ {tmen+80n+20p} {vdd} {tmen+90n} {vdd} {tmen+90n+20p} 0 {tmen+100n} 0
+ {tmen+100n+20p} {vdd} {tmen+110n} {vdd} {tmen+110n+20p} 0 {tmen+120n} 0
+ {tmen+120n+20p} {vdd} {tmen+130n} {vdd} {tmen+130n+20p} 0 {tmen+140n} 0
+ {tmen+140n+20p} {vdd} {tmen+150n} {vdd} {tmen+150n+20p} 0 {tmen+160n} 0
+ {tmen+160n+20p} {vdd} {tmen+170n} {vdd} {tmen+170n+20p} 0 {tmen+180n} 0
+ {tmen+180n+20p} {vdd})
Vd dnb 0 dc {vdd} pwl(0 {vdd} {tmen+40n} {vdd} {tmen+40n+20p} 0 {tmen+50n} 0
+ {tmen+50n+20p} {vdd} {tmen+60n} {vdd} {tmen+60n+20p} 0 {tmen+70n} 0
+ {tmen+70n+20p} {vdd} {tmen+80n} {vdd} {tmen+80n+20p} 0 {tmen+90n} 0
+ {tmen+90n+20p} {vdd} {tmen+100n} {vdd} {tmen+100n+20p} 0 {tmen+110n} 0
+ {tmen+110n+20p} {vdd} {tmen+120n} {vdd} {tmen+120n+20p} 0 {tmen+130n} 0
+ {tmen+130n+20p} {vdd} {tmen+140n} {vdd} {tmen+140n+20p} 0 {tmen+150n} 0
+ {tmen+150n+20p} {vdd} {tmen+160n} {vdd} {tmen+160n+20p} 0 {tmen+170n} 0
+ {tmen+170n+20p} {vdd} {tmen+180n} {vdd} {tmen+180n+20p} 0 {tmen+190n} 0
+ {tmen+190n+20p} {vdd})
Vc vc 0 dc {vcv}
* --- x15 multiplier's bias users: cp_pump (ib diode, pump) and cp_vco on ib1, as cp_mult wires them
Xcp1 men upb dnb ib1 vcp1 vddm 0 cp_pump
Xv1 men vc ib1 clk1 vddm 0 cp_vco
Cl1 clk1 0 10f
* --- x17 multiplier's: the same on ib2
Xcp2 men upb dnb ib2 vcp2 vddm 0 cp_pump
Xv2 men vc ib2 clk2 vddm 0 cp_vco
Cl2 clk2 0 10f
.ic v(xv1.r1)=0 v(xv2.r1)=0
* rshunt: 10 Gohm from every node to ground. The start-up runs begin with the bias off, and cgm_bias's
* stacked mirrors, off, leave their inner nodes no other DC path: that operating point failed at
* ss_cold and ff_cold without it (failure note 320). At tt, without and with it: f_high_mhz 704.3
* and 705.0, precharge_ns 199 and 204 (scratch run of this deck without it).
.options klu method=gear reltol=1e-3 abstol=1e-9 chgtol=1e-16 trtol=1 rshunt=1e10
.control
set num_threads=1
save v(ntm) v(clk1) v(clk2) v(vdd) i(vdd) i(vsm) i(vm375) i(vm425) i(va1) i(va2) v(xv1.vbf) v(xv2.vbf) v(xv1.vbd) v(xv2.vbd) v(xv1.done) v(xv2.done)
* --- operating point, every en high: the pins' currents
op
let i1 = i(vm375)*1e6
let i2 = i(vm425)*1e6
echo "ib_m375_ua = $&i1"
echo "ib_m425_ua = $&i2"
set i1s = "$&i1"
set i2s = "$&i2"
let vf1 = v(xv1.vbf)
let vf2 = v(xv2.vbf)
set vf1s = "$&vf1"
set vf2s = "$&vf2"
let vddv = v(vdd)
set vdds = "$&vddv"
let tme = v(ntm)
set tmes = "$&tme"
let tend = tme + 200e-9
set tends = "$&tend"
let tf0 = tme + 100e-9
set tf0s = "$&tf0"
* --- range: vctrl 0.10 V (to 300 ns), 0.50 V (to 150 ns), both VCOs, every en high
alterparam vcv=0.10
reset
tran 1p 300n 0 50p
let vh = $vdds/2
meas tran ta1_s when v(clk1)=$&vh rise=1 td=100e-9
meas tran tb1_s when v(clk1)=$&vh rise=9 td=100e-9
meas tran ta2_s when v(clk2)=$&vh rise=1 td=100e-9
meas tran tb2_s when v(clk2)=$&vh rise=9 td=100e-9
let fl1 = 8/(tb1_s - ta1_s)/1e6
let fl2 = 8/(tb2_s - ta2_s)/1e6
echo "f_low_m375_mhz = $&fl1"
echo "f_low_m425_mhz = $&fl2"
let f_low_mhz = (fl1 + fl2 + abs(fl1 - fl2))/2
print f_low_mhz
alterparam vcv=0.50
reset
tran 1p 150n 0 50p
let vh = $vdds/2
meas tran ta1_s when v(clk1)=$&vh rise=1 td=100e-9
meas tran tb1_s when v(clk1)=$&vh rise=9 td=100e-9
meas tran ta2_s when v(clk2)=$&vh rise=1 td=100e-9
meas tran tb2_s when v(clk2)=$&vh rise=9 td=100e-9
let fh1 = 8/(tb1_s - ta1_s)/1e6
let fh2 = 8/(tb2_s - ta2_s)/1e6
echo "f_high_m375_mhz = $&fh1"
echo "f_high_m425_mhz = $&fh2"
let f_high_mhz = (fh1 + fh2 - abs(fh1 - fh2))/2
print f_high_mhz
let pw = i(vsm)*v(vdd)
meas tran pavg_w avg pw from=100e-9 to=150e-9
let mult_on_mw = pavg_w*1e3
print mult_on_mw
set fh2s = "$&fh2"
* the x17 VCO at 0.15, 0.20, 0.25 V (around the lock points), and its gain between 0.15 and 0.25 V
alterparam vcv=0.15
reset
tran 1p 150n 0 50p
let vh = $vdds/2
meas tran tc1_s when v(clk2)=$&vh rise=1 td=100e-9
meas tran tc2_s when v(clk2)=$&vh rise=9 td=100e-9
let f_015_mhz = 8/(tc2_s - tc1_s)/1e6
print f_015_mhz
set f015s = "$&f_015_mhz"
alterparam vcv=0.20
reset
tran 1p 150n 0 50p
let vh = $vdds/2
meas tran tc1_s when v(clk2)=$&vh rise=1 td=100e-9
meas tran tc2_s when v(clk2)=$&vh rise=9 td=100e-9
let f_020_mhz = 8/(tc2_s - tc1_s)/1e6
print f_020_mhz
alterparam vcv=0.25
reset
tran 1p 150n 0 50p
let vh = $vdds/2
meas tran tc1_s when v(clk2)=$&vh rise=1 td=100e-9
meas tran tc2_s when v(clk2)=$&vh rise=9 td=100e-9
let f_025_mhz = 8/(tc2_s - tc1_s)/1e6
print f_025_mhz
let kv_mhz_per_v = (f_025_mhz - $f015s)/0.1
print kv_mhz_per_v
alterparam vcv=0.50
* --- start-up in the sequencer's order: bias_en at 10 ns, mult_en at tmen (310 ns), vctrl 0.50 V
alterparam en0=0
reset
tran 1p $tends 0 50p
let e1 = abs(i(vm375)*1e6/$i1s - 1)
let e2 = abs(i(vm425)*1e6/$i2s - 1)
let bad = (e1 gt 0.01) or (e2 gt 0.01)
let ib_settle_ns = (vecmax(bad*time) - 10e-9)*1e9
print ib_settle_ns
let g1 = abs(v(xv1.vbf) - $vf1s)
let g2 = abs(v(xv2.vbf) - $vf2s)
let badf = ((g1 gt 2e-3) or (g2 gt 2e-3)) and (time lt $tmes)
let precharge_ns = (vecmax(badf*time) - 10e-9)*1e9
print precharge_ns
meas tran ge1_v find g1 at=$tmes
meas tran ge2_v find g2 at=$tmes
let vbf_err_en_mv = 1e3*(ge1_v + ge2_v + abs(ge1_v - ge2_v))/2
print vbf_err_en_mv
let vh = $vdds/2
meas tran ts1_s when v(clk2)=$&vh rise=1 td=$tf0s
meas tran ts2_s when v(clk2)=$&vh rise=9 td=$tf0s
let f_start_mhz = 8/(ts2_s - ts1_s)/1e6
print f_start_mhz
let f_start_pct = (f_start_mhz/$fh2s - 1)*100
print f_start_pct
* pumps: the mean current over the last 4 ns of each 10 ns step (UP into vctrl, DN out of it)
let up1 = vector(8)
let dn1 = vector(8)
let up2 = vector(8)
let dn2 = vector(8)
let k = 0
while k < 8
  let tu = $tmes + 30e-9 + 20e-9*k + 6e-9
  let tue = tu + 4e-9
  let td = tu + 10e-9
  let tde = td + 4e-9
  set tus = "$&tu"
  set tues = "$&tue"
  set tds = "$&td"
  set tdes = "$&tde"
  meas tran pu1_a avg i(va1) from=$tus to=$tues
  meas tran pu2_a avg i(va2) from=$tus to=$tues
  meas tran pd1_a avg i(va1) from=$tds to=$tdes
  meas tran pd2_a avg i(va2) from=$tds to=$tdes
  let up1[k] = -pu1_a*1e6
  let up2[k] = -pu2_a*1e6
  let dn1[k] = pd1_a*1e6
  let dn2[k] = pd2_a*1e6
  let k = k + 1
end
let iu375 = up1[3]
let id375 = dn1[3]
let iu425 = up2[3]
let id425 = dn2[3]
echo "i_up_m375_ua = $&iu375"
echo "i_dn_m375_ua = $&id375"
echo "i_up_ua = $&iu425"
echo "i_dn_ua = $&id425"
let iu015 = up2[0]
let id015 = dn2[0]
let iu050 = up2[7]
let id050 = dn2[7]
echo "i_up_015_ua = $&iu015"
echo "i_dn_015_ua = $&id015"
echo "i_up_050_ua = $&iu050"
echo "i_dn_050_ua = $&id050"
let r1 = vecmax(abs(up1/dn1 - 1))
let r2 = vecmax(abs(up2/dn2 - 1))
let updn_worst_pct = 100*(r1 + r2 + abs(r1 - r2))/2
print updn_worst_pct
* --- the replica's timer and the standby draw: bias_en at 10 ns, the multipliers kept off, 2 us
alterparam tmen=5u
reset
tran 1p 2u 0 50p
let vh = $vdds/2
meas tran tcut1_s when v(xv1.done)=$&vh rise=1
meas tran tcut2_s when v(xv2.done)=$&vh rise=1
let t_cut_ns = ((tcut1_s + tcut2_s - abs(tcut1_s - tcut2_s))/2 - 10e-9)*1e9
print t_cut_ns
let g1 = abs(v(xv1.vbf) - $vf1s)
let g2 = abs(v(xv2.vbf) - $vf2s)
let badf = (g1 gt 2e-3) or (g2 gt 2e-3)
let precharge_off_ns = (vecmax(badf*time) - 10e-9)*1e9
print precharge_off_ns
meas tran gc1_v find g1 at=2e-6
meas tran gc2_v find g2 at=2e-6
let vbf_cut_err_mv = 1e3*(gc1_v + gc2_v + abs(gc1_v - gc2_v))/2
print vbf_cut_err_mv
let pm = i(vsm)*v(vdd)
meas tran pm_w avg pm from=1.9e-6 to=2e-6
let mult_off_uw = pm_w*1e6
print mult_off_uw
let ps = -i(vdd)*v(vdd)
meas tran ps_w avg ps from=1.9e-6 to=2e-6
let standby_uw = ps_w*1e6
print standby_uw
.endc
.end
