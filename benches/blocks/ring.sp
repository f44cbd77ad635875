ring block bench: tuning curves, Kv/f0, Kvdd, supply current, trk steps, ramps and fast mode, hold leakage
* The ring alone on an ideal vreg of 0.53 V (the ldo's nominal; the tuning bench runs it on the
* real ldo), at the corner's process, temperature, rfac and cfac; digital pins at {vdd}. Each of
* outp and outn carries 1 fF: out_buffer's input, a 3 fF coupling capacitor in series with about
* 0.5 fF of gate, plus its wire.
* Every frequency is the mean rate of outp's rising crossings of vreg/2 over two periods, after the
* ring has settled from the last step (the varactor gate bias settles in 0.35 ns). trk is at
* mid-travel (trk0..trk5 high, trk6..trk11 low: where acquisition puts it) and trk_fast low, but
* where a section says otherwise.
* Prints:
* - f_bNN_vXXX_ghz: each band NN at vctrl 0.150, 0.325 and 0.500 V; one transient a band,
*   vctrl stepped inside it.
* - f_low_ghz (band 0 at 0.15 V), f_high_ghz (band 31 at 0.50 V), overlap_min_pct (least
*   overlap of adjacent bands over 0.15-0.50 V, in % of the lower band's span) and overlap_min_band
*   (the lower band of that pair); ratio_ghz_per_ghz, f_high over f_low.
* - band_5g6: the band whose frequency at 0.325 V is nearest 5.6 GHz. There: kv_ghz_per_v and
*   kvf0_per_v (0.30 to 0.35 V), kvf0_min_per_v and kvf0_max_per_v over the seven 50 mV steps from
*   0.15 to 0.50 V, kvf0_spread_pct ((max - min)/(max + min), the +- figure); kvdd_ghz_per_v
*   (vreg 0.52 to 0.54 V at 0.325 V); ivreg_ma and power_mw (vreg's current and power at 0.53 V).
* - trk over its whole travel at band_5g6, vctrl 0.325 V: trk_step01_mhz .. trk_step12_mhz, the
*   frequency rise as cell k turns on (trk from k-1 to k cells on), each state from its operating
*   point, since a cell ramps over microseconds (ten periods after 1.2 ns); trk_step_min_mhz,
*   trk_step_max_mhz, trk_travel_mhz (all twelve), trk_step_band_pct (the mean step in % of the
*   band step to band_5g6 + 1 at 0.325 V, at mid-travel). band_4g8 (the band nearest 4.8 GHz at
*   0.325 V), where the steps are smallest in MHz: trk_step01_4g8_mhz (the first cell) and
*   trk_mean_4g8_mhz.
* - f(line) of cell 6 (the first cell above mid-travel) at band_5g6: its line forced from 0 to 0.50 V
*   in 25 mV steps, 1 ns a step after 2.2 ns at 0 V, one transient: trk_line_fNNN_ghz at NNN mV.
* - trk_ramp_up_us, trk_ramp_dn_us: 10-90 % of the frequency step as cell 6 turns on and, 100 us
*   later, off again, trk_fast low; trk_settle_up_us, trk_settle_dn_us: from the pin's edge to the
*   frequency within 1 MHz of its end. The line's waveform comes from a transient with the ring
*   stopped (en low; the ring's state moves the line's 2.2 pF by less than 1 %), and the frequency
*   from the line through f(line) above (the 10 %, 90 % and 1 MHz points are its line voltages).
*   trk_vhi_v: the line of a cell that is on.
* - trk_fast (design review W10): trk from 0 to mid-travel in fast mode at band_5g6. Ring stopped:
*   trk_fast rises at 1 us, trk0..trk5 at 2 us, trk_fast falls 2.5 us later (the detector takes
*   over); the six lines at 0.2, 2.5 and 12 us after trk's edge are then forced into a running ring
*   for 3.4 ns each (ten periods after 1.2 ns): trk_fast_f02_ghz, trk_fast_f25_ghz,
*   trk_fast_f12_ghz, and their distance from the settled mid-travel frequency (trk_n = 6 above),
*   trk_fast_df02_mhz, trk_fast_df25_mhz, trk_fast_df12_mhz (trk_fast high for the first two, low
*   for the third); trk_fast_from_mhz, the whole move (trk 0 to mid); trk_fast_line02_v,
*   trk_fast_line25_v, trk_fast_line12_v, cell 0's line at those times.
* - ileak_v015_pa, ileak_v0325_pa, ileak_v050_pa: current the ring drives into vctrl with the ring
*   stopped (standby: b and trk held, trk at mid-travel) at band_5g6, vctrl held at 0.15, 0.325,
*   0.50 V; positive raises vctrl (the hold droop, design review R8). ioff_ua: vreg's current with
*   en low.
* Row: none (block deck); the rows range_low, range_high and band_overlap read the tuning bench.
.param code=0 trk_n=6 tf_on=0 vreg0=0.53 en_on=1 rlf=1e15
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
Vt3 trk3 0 pwl(0 {vdd*(trk_n>3.5)} 1 {vdd*(trk_n>3.5)})
Vt4 trk4 0 pwl(0 {vdd*(trk_n>4.5)} 1 {vdd*(trk_n>4.5)})
Vt5 trk5 0 pwl(0 {vdd*(trk_n>5.5)} 1 {vdd*(trk_n>5.5)})
Vt6 trk6 0 pwl(0 {vdd*(trk_n>6.5)} 1 {vdd*(trk_n>6.5)})
Vt7 trk7 0 pwl(0 {vdd*(trk_n>7.5)} 1 {vdd*(trk_n>7.5)})
Vt8 trk8 0 pwl(0 {vdd*(trk_n>8.5)} 1 {vdd*(trk_n>8.5)})
Vt9 trk9 0 pwl(0 {vdd*(trk_n>9.5)} 1 {vdd*(trk_n>9.5)})
Vt10 trk10 0 pwl(0 {vdd*(trk_n>10.5)} 1 {vdd*(trk_n>10.5)})
Vt11 trk11 0 pwl(0 {vdd*(trk_n>11.5)} 1 {vdd*(trk_n>11.5)})
Vtf trk_fast 0 pwl(0 {vdd*tf_on} 1 {vdd*tf_on})
* line forcing for the f(line) curve and the fast-mode frequencies: open (rlf = 1e15) but there
Vlf0 lf0 0 pwl(0 0 1 0)
Rlf0 lf0 x1.l0 {rlf}
Vlf1 lf1 0 pwl(0 0 1 0)
Rlf1 lf1 x1.l1 {rlf}
Vlf2 lf2 0 pwl(0 0 1 0)
Rlf2 lf2 x1.l2 {rlf}
Vlf3 lf3 0 pwl(0 0 1 0)
Rlf3 lf3 x1.l3 {rlf}
Vlf4 lf4 0 pwl(0 0 1 0)
Rlf4 lf4 x1.l4 {rlf}
Vlf5 lf5 0 pwl(0 0 1 0)
Rlf5 lf5 x1.l5 {rlf}
Vlf6 lf6 0 pwl(0 0 1 0)
Rlf6 lf6 x1.l6 {rlf}
X1 en vctrl b4 b3 b2 b1 b0 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 trk_fast outp outn vreg 0 ring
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
let b48 = 0
let bestd = 1000
let nb = 0
while nb < 32
  if abs(fmid[nb]-4.8) < bestd
    let bestd = abs(fmid[nb]-4.8)
    let b48 = nb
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
* ---------------- trk over its whole travel at band_5g6, vctrl 0.325 V, each state from its op
let ft = vector(13)
let k = 0
while k < 13
  set ct = "$&k"
  alterparam trk_n = $ct
  reset
  tran 2p 3.4n
  meas tran ta when v(outp)=0.265 rise=1 from=1.2n
  meas tran tb when v(outp)=0.265 rise=11 from=1.2n
  let ft[k] = 10/(tb-ta)/1e9
  destroy all
  let k = k + 1
end
let smin = 1e9
let smax = 0
let k = 1
while k < 13
  let sk = (ft[k]-ft[k-1])*1e3
  if k < 10
    echo "trk_step0{$&k}_mhz = $&sk"
  else
    echo "trk_step{$&k}_mhz = $&sk"
  end
  if sk < smin
    let smin = sk
  end
  if sk > smax
    let smax = sk
  end
  let k = k + 1
end
let trav = (ft[12]-ft[0])*1e3
let sband = trav/12/((fnext-fthis)*1e3)*100
let fmidtrk = ft[6]
let fzero = ft[0]
echo "trk_step_min_mhz = $&smin"
echo "trk_step_max_mhz = $&smax"
echo "trk_travel_mhz = $&trav"
echo "trk_step_band_pct = $&sband"
* ---------------- band_4g8: the first cell and the mean step
set cb4 = "$&b48"
alterparam code = $cb4
let f48 = vector(3)
let k = 0
while k < 3
  let nk = 0
  if k = 1
    let nk = 1
  end
  if k = 2
    let nk = 12
  end
  set ct = "$&nk"
  alterparam trk_n = $ct
  reset
  tran 2p 4.0n
  meas tran ta when v(outp)=0.265 rise=1 from=1.2n
  meas tran tb when v(outp)=0.265 rise=11 from=1.2n
  let f48[k] = 10/(tb-ta)/1e9
  destroy all
  let k = k + 1
end
let s48 = (f48[1]-f48[0])*1e3
let m48 = (f48[2]-f48[0])*1e3/12
echo "band_4g8 = $&b48"
echo "trk_step01_4g8_mhz = $&s48"
echo "trk_mean_4g8_mhz = $&m48"
alterparam code = $cb
alterparam trk_n = 6
* ---------------- f(line) of cell 6 at band_5g6: line forced 0 to 0.50 V in 25 mV steps, 1 ns each
reset
op
let vhi0 = v(x1.l0)
set cvh = "$&vhi0"
destroy all
let fl = vector(21)
let vl = vector(21)
alterparam rlf = 1
reset
alter @Vlf6[pwl] = [ 0 0 2.2n 0 2.22n 0.025 3.2n 0.025 3.22n 0.050 4.2n 0.050 4.22n 0.075 5.2n 0.075 5.22n 0.100 6.2n 0.100 6.22n 0.125 7.2n 0.125 7.22n 0.150 8.2n 0.150 8.22n 0.175 9.2n 0.175 9.22n 0.200 10.2n 0.200 10.22n 0.225 11.2n 0.225 11.22n 0.250 12.2n 0.250 12.22n 0.275 13.2n 0.275 13.22n 0.300 14.2n 0.300 14.22n 0.325 15.2n 0.325 15.22n 0.350 16.2n 0.350 16.22n 0.375 17.2n 0.375 17.22n 0.400 18.2n 0.400 18.22n 0.425 19.2n 0.425 19.22n 0.450 20.2n 0.450 20.22n 0.475 21.2n 0.475 21.22n 0.500 22.2n 0.500 ] = [ 0 0 1.2n 0 1.22n 0.025 2.2n 0.025 2.22n 0.05 3.2n 0.05 3.22n 0.075 4.2n 0.075 4.22n 0.1 5.2n 0.1 5.22n 0.125 6.2n 0.125 6.22n 0.15 7.2n 0.15 7.22n 0.175 8.2n 0.175 8.22n 0.2 9.2n 0.2 9.22n 0.225 10.2n 0.225 10.22n 0.25 11.2n 0.25 11.22n 0.275 12.2n 0.275 12.22n 0.3 13.2n 0.3 13.22n 0.325 14.2n 0.325 14.22n 0.35 15.2n 0.35 15.22n 0.375 16.2n 0.375 16.22n 0.4 17.2n 0.4 17.22n 0.425 18.2n 0.425 18.22n 0.45 19.2n 0.45 19.22n 0.475 20.2n 0.475 20.22n 0.5 21.2n 0.5 ]
* cells 0-5 on: their forcing sources hold their lines where the operating point put them
alter @Vlf0[pwl] = [ 0 $cvh 1 $cvh ]
alter @Vlf1[pwl] = [ 0 $cvh 1 $cvh ]
alter @Vlf2[pwl] = [ 0 $cvh 1 $cvh ]
alter @Vlf3[pwl] = [ 0 $cvh 1 $cvh ]
alter @Vlf4[pwl] = [ 0 $cvh 1 $cvh ]
alter @Vlf5[pwl] = [ 0 $cvh 1 $cvh ]
tran 2p 22.2n
let k = 0
while k < 21
  let ts = 1.6e-9 + 1e-9*k
  meas tran ta when v(outp)=0.265 rise=1 from=$&ts
  meas tran tb when v(outp)=0.265 rise=3 from=$&ts
  let fl[k] = 2/(tb-ta)/1e9
  let vl[k] = 0.025*k
  let k = k + 1
end
let k = 0
while k < 21
  let x1 = fl[k]
  let x2 = 25*k
  if k = 0
    echo "trk_line_f000_ghz = $&x1"
  end
  if k > 0
    if k < 4
      echo "trk_line_f0{$&x2}_ghz = $&x1"
    end
  end
  if k > 3
    echo "trk_line_f{$&x2}_ghz = $&x1"
  end
  let k = k + 1
end
destroy all
alterparam rlf = 1e15
* ---------------- trk ramps: ring stopped, cell 6 on at 10 us and off at 110 us
alterparam en_on = 0
reset
op
let vdd0 = v(vdd)
set cv = "$&vdd0"
destroy all
reset
alter @Vt6[pwl] = [ 0 0 10u 0 10.001u $cv 110u $cv 110.001u 0 ]
tran 20n 210u
meas tran vhi find v(x1.l6) at=109.9u
* the line's 10 %, 90 % and end-minus-1-MHz points from f(line), clamped at the line's high level
let fend = fl[20]
let k = 0
while k < 20
  if vl[k] <= vhi
    if vl[k+1] > vhi
      let fend = fl[k] + (fl[k+1]-fl[k])*(vhi-vl[k])/0.025
    end
  end
  let k = k + 1
end
let df = fend - fl[0]
let fa = fl[0] + 0.1*df
let fb = fl[0] + 0.9*df
let fc = fend - 0.001
let fd = fl[0] + 0.001
let va = 0
let vb2 = 0
let vc = 0
let vd = 0
let k = 0
while k < 20
  if fl[k] <= fa
    if fl[k+1] > fa
      let va = vl[k] + 0.025*(fa-fl[k])/(fl[k+1]-fl[k])
    end
  end
  if fl[k] <= fb
    if fl[k+1] > fb
      let vb2 = vl[k] + 0.025*(fb-fl[k])/(fl[k+1]-fl[k])
    end
  end
  if fl[k] <= fc
    if fl[k+1] > fc
      let vc = vl[k] + 0.025*(fc-fl[k])/(fl[k+1]-fl[k])
    end
  end
  if fl[k] <= fd
    if fl[k+1] > fd
      let vd = vl[k] + 0.025*(fd-fl[k])/(fl[k+1]-fl[k])
    end
  end
  let k = k + 1
end
if va = 0
  echo "error: f(line) of cell 6 does not rise through its 10 % point; no ramp figures"
end
if vb2 = 0
  echo "error: f(line) of cell 6 does not rise through its 90 % point; no ramp figures"
end
meas tran tua when v(x1.l6)=$&va rise=1 from=10u
meas tran tub when v(x1.l6)=$&vb2 rise=1 from=10u
meas tran tuc when v(x1.l6)=$&vc rise=1 from=10u
meas tran tda when v(x1.l6)=$&vb2 fall=1 from=110u
meas tran tdb when v(x1.l6)=$&va fall=1 from=110u
meas tran tdc when v(x1.l6)=$&vd fall=1 from=110u
let rup = (tub-tua)*1e6
let rdn = (tdb-tda)*1e6
let sup = (tuc-10e-6)*1e6
let sdn = (tdc-110e-6)*1e6
echo "trk_vhi_v = $&vhi"
echo "trk_ramp_up_us = $&rup"
echo "trk_ramp_dn_us = $&rdn"
echo "trk_settle_up_us = $&sup"
echo "trk_settle_dn_us = $&sdn"
destroy all
* ---------------- trk_fast: trk 0 -> mid-travel in fast mode, ring stopped; lines at 0.2, 2.5, 12 us
alterparam trk_n = 0
let lf = vector(18)
reset
alter @Vtf[pwl] = [ 0 0 1u 0 1.001u $cv 4.5u $cv 4.501u 0 ]
alter @Vt0[pwl] = [ 0 0 2u 0 2.001u $cv ]
alter @Vt1[pwl] = [ 0 0 2u 0 2.001u $cv ]
alter @Vt2[pwl] = [ 0 0 2u 0 2.001u $cv ]
alter @Vt3[pwl] = [ 0 0 2u 0 2.001u $cv ]
alter @Vt4[pwl] = [ 0 0 2u 0 2.001u $cv ]
alter @Vt5[pwl] = [ 0 0 2u 0 2.001u $cv ]
tran 5n 14.2u
let k = 0
while k < 3
  let tr = 2.2e-6
  if k = 1
    let tr = 4.4999e-6
  end
  if k = 2
    let tr = 14e-6
  end
  meas tran x0 find v(x1.l0) at=$&tr
  meas tran x1 find v(x1.l1) at=$&tr
  meas tran x2 find v(x1.l2) at=$&tr
  meas tran x3 find v(x1.l3) at=$&tr
  meas tran x4 find v(x1.l4) at=$&tr
  meas tran x5 find v(x1.l5) at=$&tr
  let lf[6*k] = x0
  let lf[6*k+1] = x1
  let lf[6*k+2] = x2
  let lf[6*k+3] = x3
  let lf[6*k+4] = x4
  let lf[6*k+5] = x5
  let k = k + 1
end
destroy all
* the same six lines forced into the running ring, trk at mid-travel
alterparam en_on = 1
alterparam trk_n = 6
alterparam rlf = 1
let ff = vector(3)
let k = 0
while k < 3
  if k < 2
    alterparam tf_on = 1
  else
    alterparam tf_on = 0
  end
  reset
  let y = lf[6*k]
  set cy = "$&y"
  alter @Vlf0[pwl] = [ 0 $cy 1 $cy ]
  let y = lf[6*k+1]
  set cy = "$&y"
  alter @Vlf1[pwl] = [ 0 $cy 1 $cy ]
  let y = lf[6*k+2]
  set cy = "$&y"
  alter @Vlf2[pwl] = [ 0 $cy 1 $cy ]
  let y = lf[6*k+3]
  set cy = "$&y"
  alter @Vlf3[pwl] = [ 0 $cy 1 $cy ]
  let y = lf[6*k+4]
  set cy = "$&y"
  alter @Vlf4[pwl] = [ 0 $cy 1 $cy ]
  let y = lf[6*k+5]
  set cy = "$&y"
  alter @Vlf5[pwl] = [ 0 $cy 1 $cy ]
  tran 2p 3.4n
  meas tran ta when v(outp)=0.265 rise=1 from=1.2n
  meas tran tb when v(outp)=0.265 rise=11 from=1.2n
  let ff[k] = 10/(tb-ta)/1e9
  destroy all
  let k = k + 1
end
alterparam rlf = 1e15
alterparam tf_on = 0
let y0 = lf[0]
let y1 = lf[6]
let y2 = lf[12]
let f02 = ff[0]
let f25 = ff[1]
let f12 = ff[2]
let d02 = (ff[0]-fmidtrk)*1e3
let d25 = (ff[1]-fmidtrk)*1e3
let d12 = (ff[2]-fmidtrk)*1e3
let dfrom = (fmidtrk-fzero)*1e3
echo "trk_fast_line02_v = $&y0"
echo "trk_fast_line25_v = $&y1"
echo "trk_fast_line12_v = $&y2"
echo "trk_fast_f02_ghz = $&f02"
echo "trk_fast_f25_ghz = $&f25"
echo "trk_fast_f12_ghz = $&f12"
echo "trk_fast_df02_mhz = $&d02"
echo "trk_fast_df25_mhz = $&d25"
echo "trk_fast_df12_mhz = $&d12"
echo "trk_fast_from_mhz = $&dfrom"
alterparam en_on = 0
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
