gm_pump block bench: Gm over nsel, charge per pulse, output current over vctrl, leakage, assist, power
* Measures blocks/gm_pump.sp at the corner that signoff sets (vdd, temperature, models, rfac, cfac),
* biased as in the loop: the real cgm_bias on the same {vdd} feeds every copy, one of its six equal
* output currents each (ib_pump to the main copy x1). The held inputs vsp, vsn are ideal sources at
* the sampler's common mode, 0.28 V (0.3 V tap less the sampler's pedestal). Block deck: no row reads
* it; the loop design takes Gm, tau_p and the charge figures into the loop design.
*
* Figures (unit in the name):
*  gm_n12_us, gm_n13_us, gm_n14_us  DC Gm (current into vctrl per volt of vsn - vsp) at nsel = 0, 1, 2,
*                 pump_pulse held high, vctrl held at 0.33 V, from +-10 mV about vsp = vsn.
*  gmn_spread_pct  (max - min) / mean of Gm*N over the three entries (the 14/N design table).
*  gm_r1_n14      Gm at N = 14 times R1 = 5 kohm * rfac: the loop-gain factor that must not move with
*                 the corner (flaxlock architecture, Main loop: Gm*R1 within 3 %).
*  gm_n14_vc015_us, gm_n14_vc050_us  the same Gm with vctrl held at 0.15 V and 0.50 V.
*  i_vc015_ua, i_vc033_ua, i_vc050_ua  DC current into vctrl at vsp = vsn, pump on, vctrl held there.
*  i_dv_m200_ua, i_dv_p200_ua  DC current at vsn - vsp = -0.2 V and +0.2 V (N = 14, vctrl 0.33 V);
*                 lin_m200_pct, lin_p200_pct: those over Gm * 0.2 V (100 = linear).
*  cin_ff         small-signal capacitance into vsp (pump on), at 100 MHz: part of the hold capacitor.
*  q_dv_*_fc      charge into vctrl over one reference cycle, pump_pulse from the real ss_pulser
*                 (boost low), for vsn - vsp = -0.2, -0.02, 0, +0.02, +0.2 V at vctrl = 0.33 V.
*  q0_vc015_fc, q0_vc050_fc  the charge at vsp = vsn with vctrl held at 0.15 V and 0.50 V.
*  tau_p_ps       the pulser's pump_pulse width in that run (vdd/2 to vdd/2).
*  gm_eff_us      (q(+0.02) - q(-0.02)) / 0.04 V / tau_p: Gm as the loop sees it.
*  qlin_p200_pct, qlin_m200_pct  q(+-0.2 V) over 10 q(+-0.02 V), offset removed (100 = linear).
*  leak_vc015_pa, leak_vc033_pa, leak_vc050_pa  current into vctrl in standby (en, pump_pulse,
*                 fll_up, fll_dn low; bias on, as the architecture's standby keeps it).
*  (the control section's meas lines also print tpr_s, tpf_s and q1_c..q7_c, their raw values)
*  fll_up_ua, fll_dn_ua  assist current into vctrl with fll_up (fll_dn) high, vctrl 0.33 V
*                 (pump_pulse low; the assist of design review W9).
*  fll_up_0_ua, fll_up_185_ua, fll_up_325_ua, fll_up_465_ua  the up current at vctrl 0, 0.185 (vth_lo),
*                 0.325 (the window's middle) and 0.465 V (vth_hi); fll_dn_185_ua, fll_dn_325_ua,
*                 fll_dn_465_ua, the down current (into vctrl, so negative) at the same points.
*  fll_min_ua     the least of |up| over 0-0.465 V and |down| over 0.185-0.465 V (>= 3 uA, W9).
*  fll_match_pct  (|down| - up) / their mean at 0.325 V, in % (within +-5 %, W9).
*  vn_in_1mhz_nv, vn_in_10mhz_nv  input-referred noise density (nV/sqrt(Hz)), pump on, N = 14.
*  pump_floor_dbc_hz  the pump's in-band phase-noise floor from that: the white input noise averaged
*                 over tau_p, over S = 7.04 V/ns, sampled at 400 MHz ((2 pi f0 sigma_t)^2 / f_ref).
*  power_uw       the pump's supply power (its vdd pin), idle, plus the ib it takes from cgm_bias.
*  ib_ua          that ib (cgm_bias's ib_pump at this corner).

.param vcm=0.28
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Venb enb 0 dc {vdd}
* en (x1 only) goes low for the standby figures; cgm_bias, the pulser and the copies stay on enb
* --- bias: the real cgm_bias; its six outputs are equal copies of the constant-gm current
Xb enb ib1o ib2 ib3 ib4 ib5 ib6 vref vth_lo vth_hi vdd 0 cgm_bias
Vmi ib1o ib1 0
* rfac, readable from the control section
Rrf rfp 0 {1k*rfac}
* --- main copy x1: every DC figure, and the charge at vsp = vsn
Vm1 vdd vdd1 0
Vs1 nsel1 0 dc {vdd}
Vs0 nsel0 0 dc 0
Vpp pp 0 dc {vdd}
Vfu fu 0 dc 0
Vfd fd 0 dc 0
Vdv dv 0 dc 0 ac 1
Ep1 vsp1 0 vol='vcm - v(dv)/2'
En1 vsn1 0 vol='vcm + v(dv)/2'
Vc1 vc1 0 dc 0.33
* a noiseless 100 ohm carries x1's output current for .noise (30 uA moves vctrl 3 mV)
Rn1 vc1 vc1p 100 noisy=0
X1 en nsel1 nsel0 ib1 vsp1 vsn1 pp fu fd vc1p vdd1 0 gm_pump
* --- charge copies x2..x6 (ib2..ib6 of cgm_bias), pump_pulse from the real ss_pulser; the pulser
*     only ends its ib in a diode, so it takes an ideal 10 uA here and leaves cgm_bias's six
*     outputs to the pumps
Vref ref 0 pulse(0 {vdd} 100p 20p 20p 1230p 2500p)
Vbst bst 0 dc 0
Ipb vdd ibpu 10u
Xp enb bst ref ibpu smpx pmp latx vdd 0 ss_pulser
Csx smpx 0 1.5f
Clx latx 0 3f
Vsp2 vsp2 0 dc {vcm+0.1}
Vsn2 vsn2 0 dc {vcm-0.1}
Vc2 vc2 0 dc 0.33
X2 enb nsel1 nsel0 ib2 vsp2 vsn2 pmp fu fd vc2 vdd 0 gm_pump
Vsp3 vsp3 0 dc {vcm+0.01}
Vsn3 vsn3 0 dc {vcm-0.01}
Vc3 vc3 0 dc 0.33
X3 enb nsel1 nsel0 ib3 vsp3 vsn3 pmp fu fd vc3 vdd 0 gm_pump
Vsp4 vsp4 0 dc {vcm}
Vsn4 vsn4 0 dc {vcm}
Vc4 vc4 0 dc 0.33
X4 enb nsel1 nsel0 ib4 vsp4 vsn4 pmp fu fd vc4 vdd 0 gm_pump
Vsp5 vsp5 0 dc {vcm-0.01}
Vsn5 vsn5 0 dc {vcm+0.01}
Vc5 vc5 0 dc 0.33
X5 enb nsel1 nsel0 ib5 vsp5 vsn5 pmp fu fd vc5 vdd 0 gm_pump
Vsp6 vsp6 0 dc {vcm-0.1}
Vsn6 vsn6 0 dc {vcm+0.1}
Vc6 vc6 0 dc 0.33
X6 enb nsel1 nsel0 ib6 vsp6 vsn6 pmp fu fd vc6 vdd 0 gm_pump
* rshunt: 1e14 ohm on every node (10 fA at 1 V, below every figure) lets the standby operating
* points converge at every corner; gmin 1e-13 S (30 fA at 0.3 V a junction) lets the N = 14 sweep's
* operating point converge at ss_cold with the assist's stacks (flaxlock failure note 084)
.options method=trap sparse rshunt=1e14 gmin=1e-13

.control
set num_threads=1
* values kept across analyses live in the constant plot, made before any analysis
let vsup = 0
let g = vector(3)*0
let ns = 0
let t0 = 0
let t1 = 0
let t2 = 0
let gm14 = 0
let q = vector(5)*0
let tau = 0
let vh = 0
let vn10 = 0
let fu325 = 0
op
let vsup = v(vdd)
let vh = vsup / 2
let t0 = (i(vm1) + i(vmi)) * vsup * 1e6
echo "power_uw = $&t0"
let t0 = i(vmi) * 1e6
echo "ib_ua = $&t0"
destroy all

* ---- noise referred to vsn - vsp (N = 14, pump on): the input source is Vdv
noise v(vc1p) vdv dec 5 1e5 1e9
let t0 = noise1.inoise_spectrum[5] * 1e9
echo "vn_in_1mhz_nv = $&t0"
let vn10 = noise1.inoise_spectrum[10]
let t0 = vn10 * 1e9
echo "vn_in_10mhz_nv = $&t0"
destroy all

* ---- Gm for nsel = 0, 1, 2 (x1, pump on, vctrl 0.33 V)
alter vs1 dc = 0
alter vs0 dc = 0
dc vdv -0.01 0.01 0.01
let g[0] = (i(vc1)[2] - i(vc1)[0]) / 0.02
let t2 = i(vc1)[1]
destroy all
alter vs0 dc = $&vsup
dc vdv -0.01 0.01 0.01
let g[1] = (i(vc1)[2] - i(vc1)[0]) / 0.02
destroy all
alter vs0 dc = 0
alter vs1 dc = $&vsup
dc vdv -0.01 0.01 0.01
let g[2] = (i(vc1)[2] - i(vc1)[0]) / 0.02
let gm14 = g[2]
let t2 = i(vc1)[1] * 1e6
echo "i_vc033_ua = $&t2"
destroy all
let t0 = g[0] * 1e6
echo "gm_n12_us = $&t0"
let t0 = g[1] * 1e6
echo "gm_n13_us = $&t0"
let t0 = g[2] * 1e6
echo "gm_n14_us = $&t0"
let t0 = vector(3)*0
let t0[0] = g[0] * 12
let t0[1] = g[1] * 13
let t0[2] = g[2] * 14
let t1 = 100 * (vecmax(t0) - vecmin(t0)) / mean(t0)
echo "gmn_spread_pct = $&t1"
let t1 = gm14 * 5 * @rrf[resistance]
echo "gm_r1_n14 = $&t1"
destroy all

* ---- linearity at +-0.2 V (N = 14)
dc vdv -0.2 0.2 0.2
let t0 = i(vc1)[0] * 1e6
let t1 = i(vc1)[2] * 1e6
let t2 = i(vc1)[1] * 1e6
echo "i_dv_m200_ua = $&t0"
echo "i_dv_p200_ua = $&t1"
let t0 = 100 * (t2 - t0) / (gm14 * 1e6 * 0.2)
let t1 = 100 * (t1 - t2) / (gm14 * 1e6 * 0.2)
echo "lin_m200_pct = $&t0"
echo "lin_p200_pct = $&t1"
destroy all

* ---- current and Gm at the ends of the vctrl range
alter vc1 dc = 0.15
dc vdv -0.01 0.01 0.01
let t0 = (i(vc1)[2] - i(vc1)[0]) / 0.02 * 1e6
let t1 = i(vc1)[1] * 1e6
echo "gm_n14_vc015_us = $&t0"
echo "i_vc015_ua = $&t1"
destroy all
alter vc1 dc = 0.5
dc vdv -0.01 0.01 0.01
let t0 = (i(vc1)[2] - i(vc1)[0]) / 0.02 * 1e6
let t1 = i(vc1)[1] * 1e6
echo "gm_n14_vc050_us = $&t0"
echo "i_vc050_ua = $&t1"
destroy all
alter vc1 dc = 0.33

* ---- input capacitance into vsp (pump on): the AC source drives vsp by -1/2 and vsn by +1/2;
*      the current drawn from Ep1 over its voltage gives C at 100 MHz
ac lin 1 100meg 100meg
let t0 = imag(i(ep1)) / (2 * pi * 100e6 * 0.5) * 1e15
echo "cin_ff = $&t0"
destroy all

* ---- assist currents (x1, pump_pulse low), vctrl swept 0-0.5 V in 5 mV steps
*      (index 37: 0.185 V, 65: 0.325 V, 66: 0.33 V, 93: 0.465 V)
alter vpp dc = 0
alter vfu dc = $&vsup
dc vc1 0 0.5 0.005
let iu = i(vc1) * 1e6
let t0 = iu[66]
echo "fll_up_ua = $&t0"
let t0 = iu[0]
echo "fll_up_0_ua = $&t0"
let t0 = iu[37]
echo "fll_up_185_ua = $&t0"
let fu325 = iu[65]
echo "fll_up_325_ua = $&fu325"
let t0 = iu[93]
echo "fll_up_465_ua = $&t0"
let t2 = vecmin(iu[0,93])
destroy all
alter vfu dc = 0
alter vfd dc = $&vsup
dc vc1 0 0.5 0.005
let id = i(vc1) * 1e6
let t0 = id[66]
echo "fll_dn_ua = $&t0"
let t0 = id[37]
echo "fll_dn_185_ua = $&t0"
let t1 = id[65]
echo "fll_dn_325_ua = $&t1"
let t0 = id[93]
echo "fll_dn_465_ua = $&t0"
let t0 = vecmin(-id[37,93])
if t0 < t2
  let t2 = t0
end
echo "fll_min_ua = $&t2"
let t0 = 100 * (-t1 - fu325) / ((-t1 + fu325) / 2)
echo "fll_match_pct = $&t0"
destroy all
alter vfd dc = 0

* ---- standby leakage: en low (output gate off), pump_pulse and assists low, bias on
alter ven dc = 0
foreach vc 0.15 0.33 0.5
  alter vc1 dc = $vc
  op
  let t0 = i(vc1) * 1e12
  if $vc = 0.15
    echo "leak_vc015_pa = $&t0"
  end
  if $vc = 0.33
    echo "leak_vc033_pa = $&t0"
  end
  if $vc = 0.5
    echo "leak_vc050_pa = $&t0"
  end
  destroy all
end
alter ven dc = $&vsup
alter vc1 dc = 0.33
alter vpp dc = $&vsup

* ---- charge per reference cycle from the real pulser (copies x2..x6), the third cycle
tran 0.5p 7600p
meas tran tpr_s when v(pmp)=$&vh rise=3
meas tran tpf_s when v(pmp)=$&vh fall=3
meas tran q1_c integ i(vc2) from=5050p to=7550p
meas tran q2_c integ i(vc3) from=5050p to=7550p
meas tran q3_c integ i(vc4) from=5050p to=7550p
meas tran q4_c integ i(vc5) from=5050p to=7550p
meas tran q5_c integ i(vc6) from=5050p to=7550p
let tau = tpf_s - tpr_s
let q[0] = q1_c
let q[1] = q2_c
let q[2] = q3_c
let q[3] = q4_c
let q[4] = q5_c
destroy all
let t0 = tau * 1e12
echo "tau_p_ps = $&t0"
let t0 = q[0] * 1e15
echo "q_dv_m200_fc = $&t0"
let t0 = q[1] * 1e15
echo "q_dv_m020_fc = $&t0"
let t0 = q[2] * 1e15
echo "q_dv_0_fc = $&t0"
let t0 = q[3] * 1e15
echo "q_dv_p020_fc = $&t0"
let t0 = q[4] * 1e15
echo "q_dv_p200_fc = $&t0"
let t0 = (q[3] - q[1]) / 0.04 / tau * 1e6
echo "gm_eff_us = $&t0"
* in-band floor of the pump alone: the white input noise averaged over tau_p, as a time error at
* S = 7.04 V/ns (5.6 GHz, 0.2 V peak), sampled at 400 MHz: (2 pi f0 sigma_t)^2 / f_ref
let t1 = vn10 / sqrt(2 * tau) / 7.04e9
let t0 = db((2 * pi * 5.6e9 * t1)^2 / 4e8) / 2
echo "pump_floor_dbc_hz = $&t0"
let t0 = 100 * (q[4] - q[2]) / (10 * (q[3] - q[2]))
let t1 = 100 * (q[0] - q[2]) / (10 * (q[1] - q[2]))
echo "qlin_p200_pct = $&t0"
echo "qlin_m200_pct = $&t1"

* ---- charge at vsp = vsn at the ends of the vctrl range (copy x4)
alter vc4 dc = 0.15
tran 0.5p 5100p
meas tran q6_c integ i(vc4) from=2550p to=5050p
let t0 = q6_c * 1e15
echo "q0_vc015_fc = $&t0"
destroy all
alter vc4 dc = 0.5
tran 0.5p 5100p
meas tran q7_c integ i(vc4) from=2550p to=5050p
let t0 = q7_c * 1e15
echo "q0_vc050_fc = $&t0"
destroy all
.endc
.end
