ss_sampler block bench: held value against the input, sampled characteristic, droop, pedestal, kickback
* Measures blocks/ss_sampler.sp at the corner that signoff sets (vdd, temperature, models, rfac,
* cfac). The input is a 5.6 GHz differential sine, 0.2 V peak differential, 0.3 V common mode
* (inp = 0.3 + 0.1 sin, inn = 0.3 - 0.1 sin), coherent with the 400 MHz reference (14th harmonic),
* so every reference cycle samples the same phase. smp_pulse comes from the real ss_pulser (ref 0 to
* vdd, 20 ps edges; its ib an ideal 10 uA). That pulser drives the reference copy xr, whose hold
* nodes drive a real gm_pump (ideal 10 uA ib, vctrl held at 0.33 V, pump_pulse from the pulser),
* as in the loop. An ideal copy of the same pulse drives 15 more samplers, each with its own input
* phase and the pump's input capacitance (0.65 fF, gm_pump bench cin_ff) on each hold node: the
* sweep of the sampled characteristic. Copy k's input crosses zero (rising) dt after t0 = 146 ps
* (+ n 2.5 ns); the third cycle is read, 0.25 ps steps. Block deck: no row reads it.
*
* Figures (unit in the name):
*  t_sample_rel_ps   the sampling instant (smp_pulse falling through vdd/2) less t0: the input
*                    crossing of copy dt is dt - t_sample_rel_ps after the sampling instant.
*  h_<dt>ps_mv       held vsp - vsn 0.8 ns after the sampling instant, for dt = -90 ... +90 ps
*                    (m for minus, p for plus): the sampled characteristic v(dt).
*  aperture_ps       where the held characteristic crosses zero, as a time from the sampling
*                    instant (negative: the switches open before smp_pulse reaches vdd/2).
*  sample_gain       slope of the held characteristic at its zero, over the input's slope there
*                    (2 pi 5.6 GHz 0.2 V = 7.04 V/ns); s_held_v_per_ns, that slope.
*  peak_gain         largest |held| of the sweep over 0.2 V.
*  peak_over_slope_rad  largest |held| over the slope at zero, times 2 pi 5.6 GHz (1 for a sine).
*  sample_err_mv     held less the input at the sampling instant, copy dt = 0 (the aperture
*                    times the slope, mostly).
*  droop_mv          largest change of a held value from 0.8 ns to 3.05 ns after the sampling instant.
*  pedestal_cm_mv    held common mode less the input's 0.3 V (copy dt = 0).
*  held_xr_mv, droop_xr_mv   held value and droop of the reference copy (real pump as load, which
*                    pulses in that interval), dt = 0.
*  kick_cm_fc, kick_diff_fc  charge taken from inp and inn of the reference copy from 60 ps before
*                    to 40 ps after the sampling instant: mean and difference (what the tap feeds).

Vref ref 0 pulse(0 {vdd} 100p 20p 20p 1230p 2500p)
Ven en 0 dc {vdd}
Vz z 0 dc 0
Vib vib 0 dc {vdd}
Vdd vdd 0 dc {vdd}
I1 vib ibp 10u
X1 en z ref ibp smp pmp lat vdd 0 ss_pulser
Cl lat 0 1f
* --- reference copy, dt = 0, with the real pump as its load
Var ar 0 sin(0.3 0.1 5.6g 0 0 -294.3360)
Vbr br 0 sin(0.3 -0.1 5.6g 0 0 -294.3360)
Xr smp ar br pr nr vdd 0 ss_sampler
I2 vib ibq 10u
Vs1 s1 0 dc {vdd}
Vc vc 0 dc 0.33
Xp en s1 z ibq pr nr pmp z z vc vdd 0 gm_pump
* --- phase copies, driven by an ideal copy of smp_pulse
Ecp smpc 0 smp 0 1
* dt = -90 ps
Va0 a0 0 sin(0.3 0.1 5.6g 0 0 -112.8960)
Vb0 b0 0 sin(0.3 -0.1 5.6g 0 0 -112.8960)
Xs0 smpc a0 b0 p0 n0 vdd 0 ss_sampler
Cp0 p0 0 0.65f
Cn0 n0 0 0.65f
* dt = -60 ps
Va1 a1 0 sin(0.3 0.1 5.6g 0 0 -173.3760)
Vb1 b1 0 sin(0.3 -0.1 5.6g 0 0 -173.3760)
Xs1 smpc a1 b1 p1 n1 vdd 0 ss_sampler
Cp1 p1 0 0.65f
Cn1 n1 0 0.65f
* dt = -45 ps
Va2 a2 0 sin(0.3 0.1 5.6g 0 0 -203.6160)
Vb2 b2 0 sin(0.3 -0.1 5.6g 0 0 -203.6160)
Xs2 smpc a2 b2 p2 n2 vdd 0 ss_sampler
Cp2 p2 0 0.65f
Cn2 n2 0 0.65f
* dt = -30 ps
Va3 a3 0 sin(0.3 0.1 5.6g 0 0 -233.8560)
Vb3 b3 0 sin(0.3 -0.1 5.6g 0 0 -233.8560)
Xs3 smpc a3 b3 p3 n3 vdd 0 ss_sampler
Cp3 p3 0 0.65f
Cn3 n3 0 0.65f
* dt = -20 ps
Va4 a4 0 sin(0.3 0.1 5.6g 0 0 -254.0160)
Vb4 b4 0 sin(0.3 -0.1 5.6g 0 0 -254.0160)
Xs4 smpc a4 b4 p4 n4 vdd 0 ss_sampler
Cp4 p4 0 0.65f
Cn4 n4 0 0.65f
* dt = -10 ps
Va5 a5 0 sin(0.3 0.1 5.6g 0 0 -274.1760)
Vb5 b5 0 sin(0.3 -0.1 5.6g 0 0 -274.1760)
Xs5 smpc a5 b5 p5 n5 vdd 0 ss_sampler
Cp5 p5 0 0.65f
Cn5 n5 0 0.65f
* dt = -5 ps
Va6 a6 0 sin(0.3 0.1 5.6g 0 0 -284.2560)
Vb6 b6 0 sin(0.3 -0.1 5.6g 0 0 -284.2560)
Xs6 smpc a6 b6 p6 n6 vdd 0 ss_sampler
Cp6 p6 0 0.65f
Cn6 n6 0 0.65f
* dt = 0 ps
Va7 a7 0 sin(0.3 0.1 5.6g 0 0 -294.3360)
Vb7 b7 0 sin(0.3 -0.1 5.6g 0 0 -294.3360)
Xs7 smpc a7 b7 p7 n7 vdd 0 ss_sampler
Cp7 p7 0 0.65f
Cn7 n7 0 0.65f
* dt = 5 ps
Va8 a8 0 sin(0.3 0.1 5.6g 0 0 -304.4160)
Vb8 b8 0 sin(0.3 -0.1 5.6g 0 0 -304.4160)
Xs8 smpc a8 b8 p8 n8 vdd 0 ss_sampler
Cp8 p8 0 0.65f
Cn8 n8 0 0.65f
* dt = 10 ps
Va9 a9 0 sin(0.3 0.1 5.6g 0 0 -314.4960)
Vb9 b9 0 sin(0.3 -0.1 5.6g 0 0 -314.4960)
Xs9 smpc a9 b9 p9 n9 vdd 0 ss_sampler
Cp9 p9 0 0.65f
Cn9 n9 0 0.65f
* dt = 20 ps
Va10 a10 0 sin(0.3 0.1 5.6g 0 0 -334.6560)
Vb10 b10 0 sin(0.3 -0.1 5.6g 0 0 -334.6560)
Xs10 smpc a10 b10 p10 n10 vdd 0 ss_sampler
Cp10 p10 0 0.65f
Cn10 n10 0 0.65f
* dt = 30 ps
Va11 a11 0 sin(0.3 0.1 5.6g 0 0 -354.8160)
Vb11 b11 0 sin(0.3 -0.1 5.6g 0 0 -354.8160)
Xs11 smpc a11 b11 p11 n11 vdd 0 ss_sampler
Cp11 p11 0 0.65f
Cn11 n11 0 0.65f
* dt = 45 ps
Va12 a12 0 sin(0.3 0.1 5.6g 0 0 -385.0560)
Vb12 b12 0 sin(0.3 -0.1 5.6g 0 0 -385.0560)
Xs12 smpc a12 b12 p12 n12 vdd 0 ss_sampler
Cp12 p12 0 0.65f
Cn12 n12 0 0.65f
* dt = 60 ps
Va13 a13 0 sin(0.3 0.1 5.6g 0 0 -415.2960)
Vb13 b13 0 sin(0.3 -0.1 5.6g 0 0 -415.2960)
Xs13 smpc a13 b13 p13 n13 vdd 0 ss_sampler
Cp13 p13 0 0.65f
Cn13 n13 0 0.65f
* dt = 90 ps
Va14 a14 0 sin(0.3 0.1 5.6g 0 0 -475.7760)
Vb14 b14 0 sin(0.3 -0.1 5.6g 0 0 -475.7760)
Xs14 smpc a14 b14 p14 n14 vdd 0 ss_sampler
Cp14 p14 0 0.65f
Cn14 n14 0 0.65f
* the hold nodes start at the input common mode (their only DC path is an off switch)
.ic v(pr)=0.3 v(nr)=0.3 v(p0)=0.3 v(n0)=0.3 v(p1)=0.3 v(n1)=0.3 v(p2)=0.3 v(n2)=0.3 v(p3)=0.3 v(n3)=0.3 v(p4)=0.3 v(n4)=0.3 v(p5)=0.3 v(n5)=0.3 v(p6)=0.3 v(n6)=0.3 v(p7)=0.3 v(n7)=0.3 v(p8)=0.3 v(n8)=0.3 v(p9)=0.3 v(n9)=0.3 v(p10)=0.3 v(n10)=0.3 v(p11)=0.3 v(n11)=0.3 v(p12)=0.3 v(n12)=0.3 v(p13)=0.3 v(n13)=0.3 v(p14)=0.3 v(n14)=0.3
.options method=trap

.control
set num_threads=1
let vsup = 0
let vh = 0
let tsa = 0
let h = vector(15)*0
let d = vector(15)*0
let x = vector(15)*0
let c = vector(15)*0
let dts = vector(15)*0
let t0 = 0
let t1 = 0
let t2 = 0
let k = 0
let zc = 0
let sl = 0
let ts = 0
let dts[0] = -90
let dts[1] = -60
let dts[2] = -45
let dts[3] = -30
let dts[4] = -20
let dts[5] = -10
let dts[6] = -5
let dts[7] = 0
let dts[8] = 5
let dts[9] = 10
let dts[10] = 20
let dts[11] = 30
let dts[12] = 45
let dts[13] = 60
let dts[14] = 90
tran 0.25p 7600p
let vsup = v(vdd)[0]
let vh = vsup / 2
meas tran ts_s when v(smp)=$&vh fall=3
let tsa = ts_s
let ts = (ts_s - 5e-9 - 146e-12) * 1e12
let dh0 = v(p0) - v(n0)
let dx0 = v(a0) - v(b0)
let dc0 = (v(p0) + v(n0)) / 2
meas tran h0_v find dh0 at=5300p
meas tran d0_v find dh0 at=7550p
meas tran x0_v find dx0 at=$&tsa
meas tran c0_v find dc0 at=5300p
let h[0] = h0_v
let d[0] = d0_v - h0_v
let x[0] = x0_v
let c[0] = c0_v
let dh1 = v(p1) - v(n1)
let dx1 = v(a1) - v(b1)
let dc1 = (v(p1) + v(n1)) / 2
meas tran h1_v find dh1 at=5300p
meas tran d1_v find dh1 at=7550p
meas tran x1_v find dx1 at=$&tsa
meas tran c1_v find dc1 at=5300p
let h[1] = h1_v
let d[1] = d1_v - h1_v
let x[1] = x1_v
let c[1] = c1_v
let dh2 = v(p2) - v(n2)
let dx2 = v(a2) - v(b2)
let dc2 = (v(p2) + v(n2)) / 2
meas tran h2_v find dh2 at=5300p
meas tran d2_v find dh2 at=7550p
meas tran x2_v find dx2 at=$&tsa
meas tran c2_v find dc2 at=5300p
let h[2] = h2_v
let d[2] = d2_v - h2_v
let x[2] = x2_v
let c[2] = c2_v
let dh3 = v(p3) - v(n3)
let dx3 = v(a3) - v(b3)
let dc3 = (v(p3) + v(n3)) / 2
meas tran h3_v find dh3 at=5300p
meas tran d3_v find dh3 at=7550p
meas tran x3_v find dx3 at=$&tsa
meas tran c3_v find dc3 at=5300p
let h[3] = h3_v
let d[3] = d3_v - h3_v
let x[3] = x3_v
let c[3] = c3_v
let dh4 = v(p4) - v(n4)
let dx4 = v(a4) - v(b4)
let dc4 = (v(p4) + v(n4)) / 2
meas tran h4_v find dh4 at=5300p
meas tran d4_v find dh4 at=7550p
meas tran x4_v find dx4 at=$&tsa
meas tran c4_v find dc4 at=5300p
let h[4] = h4_v
let d[4] = d4_v - h4_v
let x[4] = x4_v
let c[4] = c4_v
let dh5 = v(p5) - v(n5)
let dx5 = v(a5) - v(b5)
let dc5 = (v(p5) + v(n5)) / 2
meas tran h5_v find dh5 at=5300p
meas tran d5_v find dh5 at=7550p
meas tran x5_v find dx5 at=$&tsa
meas tran c5_v find dc5 at=5300p
let h[5] = h5_v
let d[5] = d5_v - h5_v
let x[5] = x5_v
let c[5] = c5_v
let dh6 = v(p6) - v(n6)
let dx6 = v(a6) - v(b6)
let dc6 = (v(p6) + v(n6)) / 2
meas tran h6_v find dh6 at=5300p
meas tran d6_v find dh6 at=7550p
meas tran x6_v find dx6 at=$&tsa
meas tran c6_v find dc6 at=5300p
let h[6] = h6_v
let d[6] = d6_v - h6_v
let x[6] = x6_v
let c[6] = c6_v
let dh7 = v(p7) - v(n7)
let dx7 = v(a7) - v(b7)
let dc7 = (v(p7) + v(n7)) / 2
meas tran h7_v find dh7 at=5300p
meas tran d7_v find dh7 at=7550p
meas tran x7_v find dx7 at=$&tsa
meas tran c7_v find dc7 at=5300p
let h[7] = h7_v
let d[7] = d7_v - h7_v
let x[7] = x7_v
let c[7] = c7_v
let dh8 = v(p8) - v(n8)
let dx8 = v(a8) - v(b8)
let dc8 = (v(p8) + v(n8)) / 2
meas tran h8_v find dh8 at=5300p
meas tran d8_v find dh8 at=7550p
meas tran x8_v find dx8 at=$&tsa
meas tran c8_v find dc8 at=5300p
let h[8] = h8_v
let d[8] = d8_v - h8_v
let x[8] = x8_v
let c[8] = c8_v
let dh9 = v(p9) - v(n9)
let dx9 = v(a9) - v(b9)
let dc9 = (v(p9) + v(n9)) / 2
meas tran h9_v find dh9 at=5300p
meas tran d9_v find dh9 at=7550p
meas tran x9_v find dx9 at=$&tsa
meas tran c9_v find dc9 at=5300p
let h[9] = h9_v
let d[9] = d9_v - h9_v
let x[9] = x9_v
let c[9] = c9_v
let dh10 = v(p10) - v(n10)
let dx10 = v(a10) - v(b10)
let dc10 = (v(p10) + v(n10)) / 2
meas tran h10_v find dh10 at=5300p
meas tran d10_v find dh10 at=7550p
meas tran x10_v find dx10 at=$&tsa
meas tran c10_v find dc10 at=5300p
let h[10] = h10_v
let d[10] = d10_v - h10_v
let x[10] = x10_v
let c[10] = c10_v
let dh11 = v(p11) - v(n11)
let dx11 = v(a11) - v(b11)
let dc11 = (v(p11) + v(n11)) / 2
meas tran h11_v find dh11 at=5300p
meas tran d11_v find dh11 at=7550p
meas tran x11_v find dx11 at=$&tsa
meas tran c11_v find dc11 at=5300p
let h[11] = h11_v
let d[11] = d11_v - h11_v
let x[11] = x11_v
let c[11] = c11_v
let dh12 = v(p12) - v(n12)
let dx12 = v(a12) - v(b12)
let dc12 = (v(p12) + v(n12)) / 2
meas tran h12_v find dh12 at=5300p
meas tran d12_v find dh12 at=7550p
meas tran x12_v find dx12 at=$&tsa
meas tran c12_v find dc12 at=5300p
let h[12] = h12_v
let d[12] = d12_v - h12_v
let x[12] = x12_v
let c[12] = c12_v
let dh13 = v(p13) - v(n13)
let dx13 = v(a13) - v(b13)
let dc13 = (v(p13) + v(n13)) / 2
meas tran h13_v find dh13 at=5300p
meas tran d13_v find dh13 at=7550p
meas tran x13_v find dx13 at=$&tsa
meas tran c13_v find dc13 at=5300p
let h[13] = h13_v
let d[13] = d13_v - h13_v
let x[13] = x13_v
let c[13] = c13_v
let dh14 = v(p14) - v(n14)
let dx14 = v(a14) - v(b14)
let dc14 = (v(p14) + v(n14)) / 2
meas tran h14_v find dh14 at=5300p
meas tran d14_v find dh14 at=7550p
meas tran x14_v find dx14 at=$&tsa
meas tran c14_v find dc14 at=5300p
let h[14] = h14_v
let d[14] = d14_v - h14_v
let x[14] = x14_v
let c[14] = c14_v
let dhr = v(pr) - v(nr)
meas tran hr_v find dhr at=5300p
meas tran dr_v find dhr at=7550p
meas tran qa_c integ i(var) from=5086p to=5186p
meas tran qb_c integ i(vbr) from=5086p to=5186p
let t0 = hr_v * 1000
echo "held_xr_mv = $&t0"
let t0 = (dr_v - hr_v) * 1000
echo "droop_xr_mv = $&t0"
let t0 = -(qa_c + qb_c) / 2 * 1e15
echo "kick_cm_fc = $&t0"
let t0 = -(qa_c - qb_c) * 1e15
echo "kick_diff_fc = $&t0"
destroy all
echo "t_sample_rel_ps = $&ts"
let t0 = h[0] * 1000
echo "h_m90ps_mv = $&t0"
let t0 = h[1] * 1000
echo "h_m60ps_mv = $&t0"
let t0 = h[2] * 1000
echo "h_m45ps_mv = $&t0"
let t0 = h[3] * 1000
echo "h_m30ps_mv = $&t0"
let t0 = h[4] * 1000
echo "h_m20ps_mv = $&t0"
let t0 = h[5] * 1000
echo "h_m10ps_mv = $&t0"
let t0 = h[6] * 1000
echo "h_m5ps_mv = $&t0"
let t0 = h[7] * 1000
echo "h_0ps_mv = $&t0"
let t0 = h[8] * 1000
echo "h_p5ps_mv = $&t0"
let t0 = h[9] * 1000
echo "h_p10ps_mv = $&t0"
let t0 = h[10] * 1000
echo "h_p20ps_mv = $&t0"
let t0 = h[11] * 1000
echo "h_p30ps_mv = $&t0"
let t0 = h[12] * 1000
echo "h_p45ps_mv = $&t0"
let t0 = h[13] * 1000
echo "h_p60ps_mv = $&t0"
let t0 = h[14] * 1000
echo "h_p90ps_mv = $&t0"
* zero of the held characteristic (it falls with dt): first k with h[k] > 0 >= h[k+1]
let k = 0
let zc = 0
while k < 14
  if h[k] > 0
    if h[k+1] <= 0
      let zc = dts[k] + (dts[k+1] - dts[k]) * h[k] / (h[k] - h[k+1])
      let sl = (h[k] - h[k+1]) / (dts[k+1] - dts[k])
    end
  end
  let k = k + 1
end
let t0 = zc - ts
echo "aperture_ps = $&t0"
let t0 = sl * 1000
echo "s_held_v_per_ns = $&t0"
let t0 = sl * 1e12 / (2 * pi * 5.6e9 * 0.2)
echo "sample_gain = $&t0"
let t1 = vecmax(abs(h))
let t0 = t1 / 0.2
echo "peak_gain = $&t0"
let t0 = t1 / (sl * 1e12) * 2 * pi * 5.6e9
echo "peak_over_slope_rad = $&t0"
let t0 = (h[7] - x[7]) * 1000
echo "sample_err_mv = $&t0"
let t0 = vecmax(abs(d)) * 1000
echo "droop_mv = $&t0"
let t0 = (c[7] - 0.3) * 1000
echo "pedestal_cm_mv = $&t0"
.endc
.end
