ss_pulser block bench: pulse widths, delays, supply sensitivity of the sampling instant, power
* Measures blocks/ss_pulser.sp at the corner that signoff sets (vdd, temperature, models, rfac,
* cfac). ref is a 400 MHz square wave, 0 to vdd, 20 ps edges (flaxlock block interfaces). Loads as
* in the loop: smp_pulse drives a real ss_sampler (inputs at 0.3 V, hold nodes loaded by the pump's
* 0.65 fF), pump_pulse 0.5 fF (gm_pump's gate logic), lat400 3 fF (one sa_latch clk pin, 0.8 fF by
* blk_sa_latch, and its wire: the loop bench's load). ib is an
* ideal 10 uA into the pin. Four copies: x1 at vdd, x2 at vdd + 10 mV, x3 at vdd - 10 mV (ref stays
* 0 to vdd for all three), x4 at vdd with en low, x5 at vdd with boost high (its smp_pulse loaded by
* 1.5 fF). Each has its own supply. The second cycle is measured (from 2.6 ns), 0.25 ps steps.
* Block deck: no row reads it.
*
* Figures (unit in the name), times between vdd/2 crossings:
*  t_sample_ps         ref rising to smp_pulse falling (the sampling instant)
*  smp_width_ps        smp_pulse high time; smp_peak_v, its highest value
*  sample_sens_ps_per_mv  change of t_sample per mV of the pulser's supply (x2 - x3 over 20 mV)
*  lat400_delay_ps     smp_pulse falling to lat400 rising; lat400_duty_pct
*  pump_start_ps       smp_pulse falling to pump_pulse rising
*  tau_p_ps            pump_pulse high time, boost low; tau_p_boost_ps with boost high;
*                      boost_ratio, their ratio (2 wanted)
*  tau_p_sens_pct_per_mv  change of tau_p per mV of supply, in % of tau_p; tau_p_sens_ps_per_mv in ps
*  en_low_max_mv       highest level of smp_pulse, pump_pulse and lat400 of x4 (en low)
*  power_uw            supply power of x1's vdd pin over two cycles (ib's 10 uA is cgm_bias's)

Vref ref 0 pulse(0 {vdd} 100p 20p 20p 1230p 2500p)
Ven en 0 dc {vdd}
Vbst bst 0 dc 0
Vz z 0 dc 0
Vib vib 0 dc {vdd}
Vcm cm 0 dc 0.3
* --- x1: nominal
Vd1 vd1 0 dc {vdd}
I1 vib ib1 10u
X1 en bst ref ib1 smp1 pmp1 lat1 vd1 0 ss_pulser
Xs1 smp1 cm cm h1p h1n vd1 0 ss_sampler
Ch1p h1p 0 0.65f
Ch1n h1n 0 0.65f
Cp1 pmp1 0 0.5f
Cl1 lat1 0 3f
* --- x2: vdd + 10 mV
Vd2 vd2 0 dc {vdd+0.01}
I2 vib ib2 10u
X2 en bst ref ib2 smp2 pmp2 lat2 vd2 0 ss_pulser
Xs2 smp2 cm cm h2p h2n vd2 0 ss_sampler
Ch2p h2p 0 0.65f
Ch2n h2n 0 0.65f
Cp2 pmp2 0 0.5f
Cl2 lat2 0 3f
* --- x3: vdd - 10 mV
Vd3 vd3 0 dc {vdd-0.01}
I3 vib ib3 10u
X3 en bst ref ib3 smp3 pmp3 lat3 vd3 0 ss_pulser
Xs3 smp3 cm cm h3p h3n vd3 0 ss_sampler
Ch3p h3p 0 0.65f
Ch3n h3n 0 0.65f
Cp3 pmp3 0 0.5f
Cl3 lat3 0 3f
* --- x5: boost high
Vd5 vd5 0 dc {vdd}
I5 vib ib5 10u
X5 en vd5 ref ib5 smp5 pmp5 lat5 vd5 0 ss_pulser
Cs5 smp5 0 1.5f
Cp5 pmp5 0 0.5f
Cl5 lat5 0 3f
* --- x4: en low
Vd4 vd4 0 dc {vdd}
I4 vib ib4 10u
X4 z bst ref ib4 smp4 pmp4 lat4 vd4 0 ss_pulser
Cs4 smp4 0 1.5f
Cp4 pmp4 0 0.5f
Cl4 lat4 0 3f
* the hold nodes start at the input level (their only DC path is an off switch)
.ic v(h1p)=0.3 v(h1n)=0.3 v(h2p)=0.3 v(h2n)=0.3 v(h3p)=0.3 v(h3n)=0.3
* gmin 1e-13 S (30 fA at 0.3 V a junction, below every figure): the hold nodes and the MOS
* capacitors' inner nodes have no other DC path, and with lat400's 6-fin output stage the operating
* point failed at ss_cold without it, and at ff_cold with rshunt instead (flaxlock failure note 087)
.options method=trap gmin=1e-13

.control
set num_threads=1
let vsup = 0
let vh = 0
let vh2 = 0
let vh3 = 0
let t0 = 0
let t1 = 0
let ts1 = 0
let tau1 = 0
let tau2 = 0
let tau3 = 0
tran 0.25p 5200p
let vsup = v(vd1)[0]
let vh = vsup / 2
let vh2 = (vsup + 0.01) / 2
let vh3 = (vsup - 0.01) / 2
meas tran tref_s when v(ref)=$&vh rise=2
meas tran ts1_s when v(smp1)=$&vh fall=2
meas tran tsr1_s when v(smp1)=$&vh rise=2
meas tran ts2_s when v(smp2)=$&vh2 fall=2
meas tran ts3_s when v(smp3)=$&vh3 fall=2
meas tran tl1_s when v(lat1)=$&vh rise=2
meas tran tlf1_s when v(lat1)=$&vh fall=2
meas tran tp1_s when v(pmp1)=$&vh rise=2
meas tran tpf1_s when v(pmp1)=$&vh fall=2
meas tran tp2_s when v(pmp2)=$&vh2 rise=2
meas tran tpf2_s when v(pmp2)=$&vh2 fall=2
meas tran tp3_s when v(pmp3)=$&vh3 rise=2
meas tran tpf3_s when v(pmp3)=$&vh3 fall=2
meas tran smax_v max v(smp1) from=2600p to=2800p
meas tran i1_a avg i(vd1) from=2600p to=5100p
meas tran e1_v max v(smp4) from=2600p to=5100p
meas tran e2_v max v(pmp4) from=2600p to=5100p
meas tran e3_v max v(lat4) from=2600p to=5100p
let t0 = (ts1_s - tref_s) * 1e12
echo "t_sample_ps = $&t0"
let t0 = (ts1_s - tsr1_s) * 1e12
echo "smp_width_ps = $&t0"
echo "smp_peak_v = $&smax_v"
let t0 = ((ts2_s - tref_s) - (ts3_s - tref_s)) * 1e12 / 20
echo "sample_sens_ps_per_mv = $&t0"
let t0 = (tl1_s - ts1_s) * 1e12
echo "lat400_delay_ps = $&t0"
let t0 = (tlf1_s - tl1_s) / 2.5e-9 * 100
echo "lat400_duty_pct = $&t0"
let t0 = (tp1_s - ts1_s) * 1e12
echo "pump_start_ps = $&t0"
let tau1 = tpf1_s - tp1_s
let tau2 = tpf2_s - tp2_s
let tau3 = tpf3_s - tp3_s
let t0 = tau1 * 1e12
echo "tau_p_ps = $&t0"
let t0 = (tau2 - tau3) / tau1 * 100 / 20
echo "tau_p_sens_pct_per_mv = $&t0"
let t0 = (tau2 - tau3) * 1e12 / 20
echo "tau_p_sens_ps_per_mv = $&t0"
let t1 = e1_v
if e2_v > t1
  let t1 = e2_v
end
if e3_v > t1
  let t1 = e3_v
end
let t0 = t1 * 1000
echo "en_low_max_mv = $&t0"
let t0 = -i1_a * vsup * 1e6
echo "power_uw = $&t0"
meas tran tpb_s when v(pmp5)=$&vh rise=2
meas tran tpfb_s when v(pmp5)=$&vh fall=2
let t0 = (tpfb_s - tpb_s) * 1e12
echo "tau_p_boost_ps = $&t0"
let t1 = (tpfb_s - tpb_s) / tau1
echo "boost_ratio = $&t1"
destroy all
.endc
.end
