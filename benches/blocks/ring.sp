ring block bench: tuning curves, Kv/f0, Kvdd, supply current, trk steps and ramps, hold leakage
* The ring alone on an ideal vreg of 0.53 V (the ldo's nominal; the tuning bench runs it on the
* real ldo), at the corner's process, temperature, rfac and cfac; digital pins at {vdd}. Each of
* outp and outn carries 1 fF: out_buffer's input, a 3 fF coupling capacitor in series with about
* 0.5 fF of gate, plus its wire.
* Every frequency is the mean rate of outp's rising crossings of vreg/2 over two periods, after the
* ring has settled from the last step (the varactor gate bias settles in 0.35 ns).
* Prints:
* - f_bNN_vXXX_ghz: each band NN (trk 0) at vctrl 0.150, 0.325 and 0.500 V; one transient a band,
*   vctrl stepped inside it.
* - f_low_ghz (band 0 at 0.15 V), f_high_ghz (band 31 at 0.50 V), overlap_min_pct (least
*   overlap of adjacent bands over 0.15-0.50 V, in % of the lower band's span) and overlap_min_band
*   (the lower band of that pair); ratio_ghz_per_ghz, f_high over f_low.
* - band_5g6: the band whose frequency at 0.325 V is nearest 5.6 GHz. There: kv_ghz_per_v and
*   kvf0_per_v (0.30 to 0.35 V), kvf0_min_per_v and kvf0_max_per_v over the seven 50 mV steps from
*   0.15 to 0.50 V, kvf0_spread_pct ((max - min)/(max + min), the +- figure); kvdd_ghz_per_v (vreg 0.52 to 0.54 V at 0.325 V);
*   ivreg_ma and power_mw (vreg's current and power at 0.53 V); trk_step1_mhz, trk_step2_mhz,
*   trk_step3_mhz (frequency rise as each unary cell turns on, each from its operating point, since a
*   cell ramps over microseconds) and trk_step_band_pct (the mean trk step in % of the band step to
*   band_5g6 + 1 at 0.325 V).
* - trk_ramp1_us, trk_ramp2_us, trk_ramp3_us: 10-90 % time of the varactor bias vb as the cells
*   turn on one after another, 40 us apart (ring stopped, en low: the ramp is the bias network's
*   alone; the first 40 us let the start-up kick through the coupling capacitors decay).
* - ileak_v015_pa, ileak_v0325_pa, ileak_v050_pa: current the ring drives into vctrl with the ring
*   stopped (standby: b and trk held) at band_5g6, vctrl held at 0.15, 0.325, 0.50 V; positive
*   raises vctrl (the hold droop, design review R8). ioff_ua: vreg's current with en low.
* Row: none (block deck); the rows range_low, range_high and band_overlap read the tuning bench.
.param code=0 trk_n=0 vreg0=0.53 en_on=1
Vdd vdd 0 {vdd}
Ven en 0 {vdd*en_on}
Vreg vreg 0 pwl(0 {vreg0} 1 {vreg0})
Vct vctrl 0 pwl(0 0.325 1 0.325)
Vb4 b4 0 {vdd*floor(code/16)}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vt0 trk0 0 pwl(0 {vdd*(trk_n>0.5)} 1 {vdd*(trk_n>0.5)})
Vt1 trk1 0 pwl(0 {vdd*(trk_n>1.5)} 1 {vdd*(trk_n>1.5)})
Vt2 trk2 0 pwl(0 {vdd*(trk_n>2.5)} 1 {vdd*(trk_n>2.5)})
X1 en vctrl b4 b3 b2 b1 b0 trk2 trk1 trk0 outp outn vreg 0 ring
Cl_p outp 0 1f
Cl_n outn 0 1f
.ic v(outp)=0 v(outn)=0.5
.options method=trap
.control
set num_threads=1
let vh = 0.265
* ---------------- tuning curves: one transient a band, vctrl 0.15 -> 0.325 -> 0.50 V
let flo = vector(32)
let fmid = vector(32)
let fhi = vector(32)
let nb = 0
while nb < 32
  set cb = "$&nb"
  alterparam code = $cb
  reset
  alter @Vct[pwl] = [ 0 0.15 1.8n 0.15 1.85n 0.325 3.6n 0.325 3.65n 0.5 5.4n 0.5 ]
  tran 2p 5.4n
  meas tran ta when v(outp)=0.265 rise=1 from=0.9n
  meas tran tb when v(outp)=0.265 rise=3 from=0.9n
  let flo[nb] = 2/(tb-ta)/1e9
  meas tran ta when v(outp)=0.265 rise=1 from=2.5n
  meas tran tb when v(outp)=0.265 rise=3 from=2.5n
  let fmid[nb] = 2/(tb-ta)/1e9
  meas tran ta when v(outp)=0.265 rise=1 from=4.3n
  meas tran tb when v(outp)=0.265 rise=3 from=4.3n
  let fhi[nb] = 2/(tb-ta)/1e9
  let x1 = flo[nb]
  let x2 = fmid[nb]
  let x3 = fhi[nb]
  if nb < 10
    echo "f_b0{$cb}_v0150_ghz = $&x1"
    echo "f_b0{$cb}_v0325_ghz = $&x2"
    echo "f_b0{$cb}_v0500_ghz = $&x3"
  else
    echo "f_b{$cb}_v0150_ghz = $&x1"
    echo "f_b{$cb}_v0325_ghz = $&x2"
    echo "f_b{$cb}_v0500_ghz = $&x3"
  end
  destroy all
  let nb = nb + 1
end
let x1 = flo[0]
let x2 = fhi[31]
let x3 = x2/x1
echo "f_low_ghz = $&x1"
echo "f_high_ghz = $&x2"
echo "ratio_ghz_per_ghz = $&x3"
let ovmin = 1000
let ovband = 0
let best = 0
let bestd = 1000
let nb = 0
while nb < 31
  let ov = (fhi[nb]-flo[nb+1])/(fhi[nb]-flo[nb])*100
  if ov < ovmin
    let ovmin = ov
    let ovband = nb
  end
  let nb = nb + 1
end
let nb = 0
while nb < 32
  if abs(fmid[nb]-5.6) < bestd
    let bestd = abs(fmid[nb]-5.6)
    let best = nb
  end
  let nb = nb + 1
end
echo "overlap_min_pct = $&ovmin"
echo "overlap_min_band = $&ovband"
echo "band_5g6 = $&best"
set cb = "$&best"
let fnext = fmid[best+1]
let fthis = fmid[best]
if best > 30
  let fnext = fmid[best]
  let fthis = fmid[best-1]
end
alterparam code = $cb
* ---------------- Kv over vctrl at band_5g6: 0.15 to 0.50 V in 50 mV steps, and 0.30/0.35 V
reset
alter @Vct[pwl] = [ 0 0.15 1.6n 0.15 1.65n 0.2 2.9n 0.2 2.95n 0.25 4.2n 0.25 4.25n 0.3 5.5n 0.3 5.55n 0.35 6.8n 0.35 6.85n 0.4 8.1n 0.4 8.15n 0.45 9.4n 0.45 9.45n 0.5 10.7n 0.5 ]
tran 2p 10.7n
let fv = vector(8)
let k = 0
while k < 8
  let t0 = 0.9e-9 + 1.3e-9*k
  set ct = "$&t0"
  meas tran ta when v(outp)=0.265 rise=1 from=$ct
  meas tran tb when v(outp)=0.265 rise=3 from=$ct
  let fv[k] = 2/(tb-ta)/1e9
  let k = k + 1
end
let kmin = 1000
let kmax = 0
let k = 0
while k < 7
  let kv = (fv[k+1]-fv[k])/0.05/((fv[k+1]+fv[k])/2)
  if kv < kmin
    let kmin = kv
  end
  if kv > kmax
    let kmax = kv
  end
  let k = k + 1
end
let kv56 = (fv[4]-fv[3])/0.05
let kvf56 = kv56/((fv[4]+fv[3])/2)
let kspread = (kmax-kmin)/(kmax+kmin)*100
echo "kv_ghz_per_v = $&kv56"
echo "kvf0_per_v = $&kvf56"
echo "kvf0_min_per_v = $&kmin"
echo "kvf0_max_per_v = $&kmax"
echo "kvf0_spread_pct = $&kspread"
destroy all
* ---------------- Kvdd, current and power at band_5g6, vctrl 0.325 V
reset
alter @Vreg[pwl] = [ 0 0.53 2.2n 0.53 2.25n 0.52 3.9n 0.52 3.95n 0.54 5.6n 0.54 ]
tran 2p 5.6n
meas tran ta when v(outp)=0.265 rise=1 from=0.9n
meas tran tb when v(outp)=0.265 rise=5 from=0.9n
meas tran ivr avg i(Vreg) from=ta to=tb
let ima = -ivr*1e3
let pmw = ima*0.53
meas tran ta when v(outp)=0.26 rise=1 from=3.0n
meas tran tb when v(outp)=0.26 rise=3 from=3.0n
let flo2 = 2/(tb-ta)/1e9
meas tran ta when v(outp)=0.27 rise=1 from=4.7n
meas tran tb when v(outp)=0.27 rise=3 from=4.7n
let fhi2 = 2/(tb-ta)/1e9
let kvdd = (fhi2-flo2)/0.02
echo "kvdd_ghz_per_v = $&kvdd"
echo "ivreg_ma = $&ima"
echo "power_mw = $&pmw"
destroy all
* ---------------- trk steps at band_5g6, vctrl 0.325 V, each state from its operating point
let ft = vector(4)
let k = 0
while k < 4
  set ct = "$&k"
  alterparam trk_n = $ct
  reset
  tran 2p 2.2n
  meas tran ta when v(outp)=0.265 rise=1 from=0.9n
  meas tran tb when v(outp)=0.265 rise=5 from=0.9n
  let ft[k] = 4/(tb-ta)/1e9
  destroy all
  let k = k + 1
end
let s1 = (ft[1]-ft[0])*1e3
let s2 = (ft[2]-ft[1])*1e3
let s3 = (ft[3]-ft[2])*1e3
let sband = (s1+s2+s3)/3/((fnext-fthis)*1e3)*100
echo "trk_step1_mhz = $&s1"
echo "trk_step2_mhz = $&s2"
echo "trk_step3_mhz = $&s3"
echo "trk_step_band_pct = $&sband"
* ---------------- trk ramps: ring stopped, cells on at 1, 41 and 81 us
alterparam trk_n = 0
alterparam en_on = 0
reset
op
let vdd0 = v(vdd)
set cv = "$&vdd0"
alter @Vt0[pwl] = [ 0 0 40u 0 40.001u $cv ]
alter @Vt1[pwl] = [ 0 0 80u 0 80.001u $cv ]
alter @Vt2[pwl] = [ 0 0 120u 0 120.001u $cv ]
tran 20n 160u
let tr = vector(3)
let k = 0
while k < 3
  let tst = 40e-6 + 40e-6*k
  meas tran va find v(x1.vb) at=$&tst
  let tend = tst + 39.9e-6
  meas tran ve find v(x1.vb) at=$&tend
  let l10 = va - 0.1*(va-ve)
  let l90 = va - 0.9*(va-ve)
  meas tran t10 when v(x1.vb)=$&l10 fall=1 from=$&tst
  meas tran t90 when v(x1.vb)=$&l90 fall=1 from=$&tst
  let tr[k] = (t90-t10)*1e6
  let k = k + 1
end
let r1 = tr[0]
let r2 = tr[1]
let r3 = tr[2]
echo "trk_ramp1_us = $&r1"
echo "trk_ramp2_us = $&r2"
echo "trk_ramp3_us = $&r3"
destroy all
* ---------------- hold leakage from vctrl and off current, ring stopped at band_5g6
reset
alter @Vct[pwl] = [ 0 0.15 1 0.15 ]
op
let il = i(Vct)*1e12
set sil1 = "$&il"
let ioff = -i(Vreg)*1e6
set sioff = "$&ioff"
alter @Vct[pwl] = [ 0 0.325 1 0.325 ]
op
let il = i(Vct)*1e12
set sil2 = "$&il"
alter @Vct[pwl] = [ 0 0.5 1 0.5 ]
op
let il = i(Vct)*1e12
echo "ileak_v015_pa = $sil1"
echo "ileak_v0325_pa = $sil2"
echo "ileak_v050_pa = $&il"
echo "ioff_ua = $sioff"
.endc
.end
