ldo block bench: vreg, dropout, PSRR against the mask, noise, 5 MHz ripple, quiescent power
* The ldo runs with the real cgm_bias on the same supply {vdd}: vref and ib come from it, so the
* supply's ripple and the bias's noise reach vreg through vref and ib as they will in the loop.
* Load: the ring at 5.6 GHz, modelled as 4 mA DC plus a zero-mean 5.6 GHz pulse train (2 to 10 mA,
* 25 % duty: charge 0.7 pC a cycle). The ring draws 3.6 mA at ss_hot and ss_cold, 4.6 mA at tt and
* 5.9 mA at ff_cold at 5.6 GHz (blk_ring): the model is at least the ring's draw at the corners where
* dropout binds (vdd 0.665 V), and the dropout copy carries 6 mA, the most the ring draws anywhere. Corner's vdd, temperature, rfac,
* cfac; run at tt, ss_hot, ss_cold (design review R3, R12), and ff_hot, ff_cold for the datasheet.
* Prints:
* - vreg_v, vreg_err_pct (against 0.53 V), vref_v: operating point at 4 mA.
* - dropout_mv: a second ldo on its own supply (same vref and bias), 6 mA load; the supply is swept
*   down until vreg falls 1 % below its value at the corner's vdd; dropout = vdd - vreg there.
* - psrr_Nmhz_db (1, 2, 5, 10, 20, 30, 50, 100 MHz): -20 log |vreg/vdd|, AC on the common supply.
*   psr_margin_db: least margin to the Kvdd*|PSR| mask at Kvdd = 12 GHz/V (PSRR needed 34.7 dB to
*   10 MHz, 23.5 at 20, 19.0 at 30, 14.0 at 50, 7.6 at 100 MHz).
* - vref_psrr_1mhz_db, vref_unfiltered_psrr_1mhz_db: the supply's path through the reference, at
*   vref and before cgm_bias's filter (the ldo copies vref inside its bandwidth).
* - noise_Nmhz_nv (1, 10, 100, 200 MHz) and noise_mean_nv (rms mean density over 1-200 MHz) at vreg,
*   every device's noise included (cgm_bias's too).
* - zout_lf_ohm, zout_peak_ohm: output impedance at 100 kHz and its largest value to 1 GHz (a
*   peak well above the low-frequency value would mean a poor phase margin).
* - ripple_5mhz_uv, psrr_tran_5mhz_db: 5 mV peak at 5 MHz on the supply, transient with the pulsed
*   load; 5 MHz component of vreg over the second ripple period. vreg_load_v: vreg's mean there;
*   vreg_pulse_mv: vreg peak-to-peak over the last 2 ns (the ring's 5.6 GHz pulses).
* - quiescent_uw: the ldo's supply power less its load's (cgm_bias not included).
* - off_vreg_mv: vreg with the ldo's en low.
* Row: none (block deck); the model bench takes the ldo's PSR and noise from its own measurements.
*
* --- supply: DC, AC for PSRR, 5 MHz 5 mV sine for the transient
Vdd vdd 0 dc {vdd} ac 1 sin({vdd} 5m 5meg)
Ven en 0 dc {vdd}
* --- bias and reference from the real cgm_bias
Xb en p1 p2 ibl p4 p5 p6 vref vth_lo vth_hi vdd 0 cgm_bias
Nd1 p1 p1 0 0 nmos_rvt nfin=40
Nd2 p2 p2 0 0 nmos_rvt nfin=4
Nd5 p5 p5 0 0 nmos_rvt nfin=4
Nd6 p6 p6 0 0 nmos_rvt nfin=4
* --- device under test, supply pin through a 0 V ammeter
Vml vdd vddl 0
Venl enl 0 dc {vdd}
X1 enl vref ibl vreg vddl 0 ldo
Bload vreg 0 i=4m*tanh(v(vreg)/0.1)
Ipul vreg 0 dc 0 pulse(-2m 6m 0 10p 10p 34.6p 178.57p)
Iz 0 vreg dc 0 ac 0
* --- dropout copy: same vref, bias from ib_buf, own supply swept
Vdo vdo 0 dc {vdd}
X2 vdo vref p4 vreg2 vdo 0 ldo
Bload2 vreg2 0 i=6m*tanh(v(vreg2)/0.1)
* --- DFT of vreg at 5 MHz for the transient ripple
Bs s 0 v=v(vreg)*sin(2*pi*5e6*time)
Bc c 0 v=v(vreg)*cos(2*pi*5e6*time)
.options method=trap sparse
.control
set num_threads=1
* operating point
op
let vr = v(vreg)
let vrerr = (v(vreg)/0.53-1)*100
let vrf = v(vref)
let qw = (i(vml)-4m)*v(vdd)*1e6
let vdd0 = v(vdd)
set vdds = "$&vdd0"
echo "vreg_v = $&vr"
echo "vreg_err_pct = $&vrerr"
echo "vref_v = $&vrf"
echo "quiescent_uw = $&qw"
* dropout of the copy at 6 mA
dc vdo 0.45 $vdds 0.001
let vnom = vecmax(v(vreg2))
let vlim = 0.99*v(vreg2)[length(v(vreg2))-1]
meas dc vdo_do when v(vreg2)=vlim cross=last
let dmv = (vdo_do-vlim)*1000
echo "dropout_mv = $&dmv"
* PSRR: AC on the common supply
ac dec 100 100k 1g
let psrr = -vdb(vreg)
meas ac p1 find psrr at=1e6
meas ac p2 find psrr at=2e6
meas ac p5 find psrr at=5e6
meas ac p10 find psrr at=10e6
meas ac p20 find psrr at=20e6
meas ac p30 find psrr at=30e6
meas ac p50 find psrr at=50e6
meas ac p100 find psrr at=100e6
echo "psrr_1mhz_db = $&p1"
echo "psrr_2mhz_db = $&p2"
echo "psrr_5mhz_db = $&p5"
echo "psrr_10mhz_db = $&p10"
echo "psrr_20mhz_db = $&p20"
echo "psrr_30mhz_db = $&p30"
echo "psrr_50mhz_db = $&p50"
echo "psrr_100mhz_db = $&p100"
let rrf = -vdb(vref)
let rraw = -vdb(xb.vraw)
meas ac rr1 find rrf at=1e6
meas ac rw1 find rraw at=1e6
echo "vref_psrr_1mhz_db = $&rr1"
echo "vref_unfiltered_psrr_1mhz_db = $&rw1"
let m1 = p1-34.7
let m2 = p2-34.7
let m5 = p5-34.7
let m10 = p10-34.7
let m20 = p20-23.5
let m30 = p30-19.0
let m50 = p50-14.0
let m100 = p100-7.6
let mm = (m1+m2-abs(m1-m2))/2
let mm = (mm+m5-abs(mm-m5))/2
let mm = (mm+m10-abs(mm-m10))/2
let mm = (mm+m20-abs(mm-m20))/2
let mm = (mm+m30-abs(mm-m30))/2
let mm = (mm+m50-abs(mm-m50))/2
let mm = (mm+m100-abs(mm-m100))/2
echo "psr_margin_db = $&mm"
* output impedance
alter @vdd[acmag]=0
alter @iz[acmag]=1
ac dec 50 100k 1g
let zo = vm(vreg)
meas ac zlf find zo at=100e3
meas ac zpk max zo
echo "zout_lf_ohm = $&zlf"
echo "zout_peak_ohm = $&zpk"
alter @iz[acmag]=0
alter @vdd[acmag]=1
* output noise at vreg
noise v(vreg) vdd dec 10 100k 1g
setplot previous
let sn = onoise_spectrum
let f = frequency
let s2 = sn*sn
let seg = 0.5*(s2[10,32]+s2[11,33])*(f[11,33]-f[10,32])
let nmean = sqrt(mean(seg)*length(seg)/(f[33]-f[10]))*1e9
let n1 = sn[10]*1e9
let n10 = sn[20]*1e9
let n100 = sn[30]*1e9
let n200 = sn[33]*1e9
echo "noise_1mhz_nv = $&n1"
echo "noise_10mhz_nv = $&n10"
echo "noise_100mhz_nv = $&n100"
echo "noise_200mhz_nv = $&n200"
echo "noise_mean_nv = $&nmean"
* 5 MHz ripple with the pulsed load (two ripple periods from the operating point)
tran 2p 400n 0 5p
meas tran is integ v(s) from=200n to=400n
meas tran ic integ v(c) from=200n to=400n
meas tran vavg avg v(vreg) from=200n to=400n
meas tran vpmax max v(vreg) from=398n to=400n
meas tran vpmin min v(vreg) from=398n to=400n
let amp = 2/200n*sqrt(is*is+ic*ic)
let ruv = amp*1e6
let pt = 20*log10(5m/amp)
let vpp = (vpmax-vpmin)*1000
echo "ripple_5mhz_uv = $&ruv"
echo "psrr_tran_5mhz_db = $&pt"
echo "vreg_load_v = $&vavg"
echo "vreg_pulse_mv = $&vpp"
* en low
alter venl dc=0
op
let voff = v(vreg)*1000
echo "off_vreg_mv = $&voff"
.endc
.end
