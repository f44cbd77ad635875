sa_latch on the multiplier's own clock edge: stray edges per crossing, offset, aperture, sampling point
* Design review L4: sa_latch was characterised with 20 ps ideal clock edges (blk_sa_latch), but in the
* tracking loop its clock is cp_mult's clk, whose output stage makes edges of about 84 ps 10-90 %.
* This deck clocks one sa_latch from cp_vco's own output stage and measures, at the corner that signoff
* sets (signoff sim signoff/flaxlock.toml blk_sa_latch_mult --corner C), what the FTL's counters see.
* Block deck: no row reads it.
*
* Clock. The whole cp_vco runs at a fixed vctrl near its 375 MHz point (the x15 multiplier), with the
* loads cp_mult's clk carries: cp_div's clock pins and the clk port's 10 fF (the latch's clock pin,
* the logic's clock buffer and wire: cp_vco's design load), of which this latch is 0.77 fF
* (blk_sa_latch cclk_ff, tt) and 9.2 fF is a capacitor. The whole VCO
* rather than its output stage on an ideal ramp: the output NAND's input is the ring node r3, which
* swings 0..vring with the ring's own slow, rounded edges (1 pF a node), and the NAND's weak 1-fin
* PMOS and 4-fin NMOS turn that shape into the clk edge; a linear ramp on r3 would set a different
* edge. The ring is deterministic in the transient, so its edges repeat from cycle to cycle (within
* 0.1 ps) and the next one is predicted from the last two. vctrl: a first run at sal_vc0 gives f1,
* then vc2 = sal_vc0 + (375 MHz - f1) / (2200 MHz/V) (blk_cp_vco's gain: 1749-2537 MHz/V over
* corners), a second run there gives f2, and vctrl takes a secant step through both points.
* ib: an ideal 10 uA into a copy of cp_pump's ib diode, as blk_cp_vco. The divider's nine TSPC clock
* pins are a 1.5 fF capacitor: with the real cp_div on clk the deck took three times the CPU, and at
* tt the capacitor gives the real divider's clk edge within 0.3 ps (84.86 / 67.75 ps 10-90 % rise /
* fall against 84.64 / 67.72 ps; scratch runs build/latch/scr/cr_*, 0.17 V, 25 ns at 1 ps steps).
*
* Tap. The latch tap's levels and edges are out_buffer's latp/latn: complementary CMOS, 0..vdd. The
* first run also drives an out_buffer from an ideal 5.6 GHz ring (two antiphase sines 0..vreg,
* vreg 0.53 V) with its design loads (ckp/ckn 20 fF, smp/smn 3 fF, latp/latn 3 fF: three latch inputs
* and wire) and measures latp's 10-90 % rise and fall (tap_rise_ps); out_buffer is then disabled (en
* low, ring sources at rest). The latch's inputs are ideal complementary trapezoids of that 10-90 %
* time, common mode vdd/2, whose phase is set sample by sample (bench-only control voltages through
* 20 ps RC filters, changed in the clock's low half, while the latch precharges): around every clock
* edge the tap has its ring-like edges every half period (+-1.3 ns).
*
* Method. One transient, interrupted after every clock cycle (stop/resume): the deck reads q and the
* clock's actual vdd/2 rise, and sets the next cycle's input. Inputs are ideal sources (as
* blk_sa_latch): the kickback into out_buffer's finite drive is not in it.
*  offset_mv          input offset of the nominal latch: bisection on a DC differential input, common
*                     mode vdd/2, 10 samples over +-32 mV (0.06 mV).
*  offset_seedNN_mv   the same with threshold mismatch, 10 samples over +-64 mV (0.13 mV), seeds 1..8:
*                     the very deviates of blk_sa_latch's seeds 1..8 (the deck's Park-Miller generator,
*                     x0 = seed * 1000003, eight draws discarded, Box-Muller; 20 mV/sqrt(nfin) a device,
*                     in the order of sa_latch's sal_dvt_* parameters), set on the devices between
*                     samples (alter delvtrand). offset_mean_mv, offset_sigma_mv (n-1), offset_3sigma_mv.
*  aperture_ps        10-90 % width of the sampling function, as blk_sa_latch: input vdc + A u(t - tau),
*                     A = 20 mV, 1 ps ramp, vdc = -f A; tau(f) by bisection, 12 samples over -20..80 ps
*                     from the clock's predicted vdd/2 rise, f = 0.9, 0.5, 0.1 interleaved; aperture =
*                     tau(0.1) - tau(0.9); t_sample_ps = tau(0.5).
*  sample_delay_ps    the sampling instant on the tap after the clock's vdd/2 rise: the tap crossing's
*                     time where q turns, by bisection (12 samples over -20..80 ps) for a rising and a
*                     falling crossing, interleaved; their mean. tap_offset_ps: half their difference
*                     (the offset seen on the tap's slope).
*  clean_width_ps     each crossing swept from 2 ps before to 2 ps after its turn in 0.2 ps steps (21
*                     samples each): the width from the first to the last turn of q (0: one clean
*                     turn); turns_rise, turns_fall: q's turns in each sweep (1 when clean);
*                     turn_shift_rise_ps, turn_shift_fall_ps: the sweep's first turn (the middle of
*                     its two samples) less the bisection's point. The sweep reaches the turn with q
*                     held at the old value, the bisection after the other crossing's test: a large
*                     shift would be memory of the last decision.
*  stray_edges_per_crossing   the L4 case: a 5.6 GHz ring (its period (Tclk + 11.905 ps) / 15, so the
*                     375 MHz latch steps 11.9 ps a sample, N = 14) with seeded white timing jitter of
*                     jitter_ps rms on each sample (jitter_seed; Park-Miller, Box-Muller), nsmp = 120
*                     samples:
*                     (q's transitions - the jitter-free sign's transitions) / crossings, where the
*                     jitter-free sign is the ring's sign at the latch's sampling instant (sample_delay)
*                     and crossings is the number of its transitions. ideal_stray_edges_per_crossing:
*                     the same for an ideal sign sampler of the jittered tap at that instant (the
*                     jitter's own share); sign_mismatches: decisions that differ from that sampler
*                     (each printed with its crossing's distance from the sampling instant);
*                     nearest_crossing_ps: the least such distance over the run.
*  q_glitches         transitions of q in the waveform over the whole run less the transitions of
*                     the decisions read once a cycle: runts and chatter inside a cycle.
*  clk_rise_ps, clk_fall_ps   10-90 % of the clk pin over cycles 3-6 of the run; f_clk_mhz, vctrl_v.
*  sim_time_ns, sim_steps     of the long run (the two short runs' points are added in sim_steps);
*                     sim_complete = 1 when every cycle ran (0: no other figure is printed).
* The jitter (1.2 ps rms, independent each sample) is the architecture's ring-intrinsic jitter
* line taken as white: more sign changes near a crossing than the free-running ring's random walk
* (about 0.4 ps a 375 MHz period at FoM -157 dB). The multiplier's own jitter is not in it (its edges
* here are noiseless); the model adds it.

.param sal_vc0=0.17      $ first vctrl, a start only (blk_cp_vco: 375 MHz at 0.161-0.187 V over corners)
.param sal_cport=9.2f    $ clk port's design load (10 fF) less this latch's clock pin (0.77 fF)
.param sal_cdiv=1.5f     $ cp_div's nine TSPC clock pins: the real divider gives the same clk edge (see above)

* --- multiplier VCO and its clk loads
vdd vdd 0 {vdd}
vib vibs 0 {vdd}
iib vibs ib 10u
Nib1 ib ib nib 0 nmos_rvt nfin=8
Nib2 nib ib 0 0 nmos_rvt nfin=8
Cib ib 0 0.5p
vc vctrl 0 {sal_vc0}
ven en 0 {vdd}
xv en vctrl ib clk vdd 0 cp_vco
Cport clk 0 {sal_cport}
Cdiv clk 0 {sal_cdiv}

* --- the latch
xl clk inp inn q vdd 0 sa_latch
cq q 0 1f   $ counter flop input and wire, as blk_sa_latch

* --- control voltages (ns for times), set by the control section between clock cycles
vteb teb 0 0      $ this cycle's predicted clk vdd/2 rise: whole ns
vtef tef 0 0      $ and the rest in ps (alter passes six digits: 0.001 ps resolution)
vth thf 0 1.3     $ half a clock period, ns
vtau tauc 0 0     $ step time after te, ns
vamp ampc 0 0     $ step amplitude, V
vvdc vdcc 0 0.02  $ DC differential input, V
vdly dlyc 0 0     $ tap phase (time shift), ns
vwt wtc 0 0       $ 1: tap, 0: DC and step
vtap ttapc 0 0.178 $ tap period, ns, six digits
vtapf ttapf 0 0   $ and the rest in 1e-6 ns: the phase (t - dly)/ttap reaches 5000 cycles, where a
*                   period cut to six digits would move the tap by up to 2 ps
btapp ttap 0 v = v(ttapc) + v(ttapf)*1e-6
vtr tr0 0 0.04    $ tap ramp 0-100 %, ns
rtau tauc tau 1k
ctau tau 0 20f
ramp ampc amp 1k
camp amp 0 20f
rvdc vdcc vdc 1k
cvdc vdc 0 20f
rdly dlyc dly 1k
cdly dly 0 20f
rwt wtc wt 1k
cwt wt 0 20f
* tap: trapezoid T(x) in 0..1, x = (t - dly) / ttap; falls through 0.5 at frac(x) = 0.25, rises at 0.75
btri tri 0 v = 2*abs((time*1e9 - v(dly))/v(ttap) - floor((time*1e9 - v(dly))/v(ttap)) - 0.5)
btap tap 0 v = min(max(0.5 + (v(tri) - 0.5)*v(ttap)/(2*v(tr0)), 0), 1)
* step: 1 ps ramp at te + tau, back to 0 over 50 ps ending 100 ps before the cycle's middle
bte te 0 v = v(teb) + v(tef)*1e-3
bstep stp 0 v = min(max((time*1e9 - v(te) - v(tau))*1000 + 0.5, 0), 1) * min(max((v(te) + v(thf) - 0.1 - time*1e9)*20, 0), 1)
bsig sig 0 v = v(wt)*{vdd}*(v(tap) - 0.5) + (1 - v(wt))*0.5*(v(vdc) + v(amp)*v(stp))
bp inp 0 v = {vdd/2} + v(sig)
bn inn 0 v = {vdd/2} - v(sig)

* --- out_buffer for the latch tap's edges (first run only)
vobe obe 0 {vdd}
vron ron 0 1
bro rop 0 v = 0.265 + 0.265*v(ron)*sin(2*3.14159265358979*5.6e9*time)
brn ron2 0 v = 0.265 - 0.265*v(ron)*sin(2*3.14159265358979*5.6e9*time)
xob obe rop ron2 ckp ckn smp smn latp latn vdd 0 out_buffer
Cckp ckp 0 20f
Cckn ckn 0 20f
Csmp smp 0 3f
Csmn smn 0 3f
Clp latp 0 3f
Cln latn 0 3f

.ic v(xv.r1)=0
.options method=gear reltol=1e-3 abstol=1e-9 chgtol=1e-16 trtol=1

.control
set num_threads=1
* every value kept across analyses is made here, in the constant plot, before any analysis; none
* takes a node's name (vsup, not vdd: a plot's node vector would stand in for it)
let vsup = 0
let vh = 0
let tmaxs = 2e-12
let nseed = 8
let nsmp = 120
let jit = 1.2e-12
let jseed = 11
let pm = 2147483647
let x = 0
let u1 = 0
let u2 = 0
let j = 0
let s0 = 11.905e-12
let sfin = vector(10)*0 + 2
let sfin[0] = 20
let sfin[1] = 20
let sfin[2] = 4
let sfin[3] = 4
let sfin[4] = 4
let sfin[5] = 4
let dv = vector(10)*0
let os = vector(8)*0
let trp = 0
let f1 = 0
let vc2 = 0
let tlast = 0
let tper = 0
let tek = 0
let tstop = 0
let ts = 0
let qk = 0
let k = 0
let n = 0
let ph = 0
let lo = 0
let hi = 0
let v = 0
let lo3 = vector(3)*0
let hi3 = vector(3)*0
let m3 = vector(3)*0
let fa = vector(3)*0
let lo2 = vector(2)*0
let hi2 = vector(2)*0
let m2 = vector(2)*0
let off = 0
let seed = 0
let ttp = 0
let tcx = 0
let dl = 0
let sd = 0
let cr = 0
let cf = 0
let sw = vector(42)*0
let swc = vector(42)*0
let tring = 0
let phi0 = 0
let jv = vector(120)*0
let ql = vector(120)*0
let sl = vector(120)*0
let s0l = vector(120)*0
let ul = vector(120)*0
let ndec = 0
let qprev = 0
let first = 1
let t0 = 0
let t1 = 0
let tr = 0
let steps1 = 0
let tsr = 0
let tsf = 0
let vc1 = 0
let f2 = 0
let tq0 = 0
let c2 = 0
let ok = 1

* ---------------- first run: out_buffer's latch tap, and the VCO's frequency at sal_vc0 ----------------
save v(latp) v(clk) v(vdd)
tran 1p 14n 0 1p
let vsup = v(vdd)[0]
let vh = vsup/2
let t0 = 0.1*vsup
let t1 = 0.9*vsup
meas tran a1 when v(latp)=$&t0 rise=1 td=8n
meas tran b1 when v(latp)=$&t1 rise=1 td=$&a1
meas tran a2 when v(latp)=$&t1 fall=1 td=8n
meas tran b2 when v(latp)=$&t0 fall=1 td=$&a2
let trp = ((b1 - a1) + (b2 - a2))/2
* the ring starts from its operating point within a few ns: its last two rises
meas tran c2 when v(clk)=$&vh rise=last
let t0 = c2 - 1.5/375e6
meas tran c1 when v(clk)=$&vh rise=1 td=$&t0
let f1 = 1/(c2 - c1)
* first step on cp_vco's gain near 375 MHz, 2200 MHz/V (blk_cp_vco: 1749-2537 over corners)
let vc1 = @vc[dc]
let vc2 = vc1 + (375e6 - f1)/1e6/2200
let steps1 = length(time)
let trp = trp*1e12
echo "tap_rise_ps = $&trp"
let t0 = f1/1e6
echo "f_clk_first_mhz = $&t0"
destroy all

* ---------------- second vctrl step: the VCO alone, a secant through both runs ----------------
alter vobe dc = 0
alter vron dc = 0
alter vc dc = $&vc2
save v(clk)
tran 1p 20n 0 1p
meas tran c2 when v(clk)=$&vh rise=last
let t0 = c2 - 1.5/375e6
meas tran c1 when v(clk)=$&vh rise=1 td=$&t0
let f2 = 1/(c2 - c1)
let steps1 = steps1 + length(time)
let vc2 = vc2 + (375e6 - f2)*(vc2 - vc1)/(f2 - f1)
destroy all

* ---------------- the long run ----------------
alter vc dc = $&vc2
let t0 = trp/0.8*1e-3
alter vtr dc = $&t0
echo "vctrl_v = $&vc2"
save v(clk) v(q) v(sig)
* settle: DC input +20 mV for 24 ns (the ring starts within a few ns; the stop lies after the last
* run's end, 20 ns),
* then one more to the middle of a cycle
stop when time > 24n
tran 1p 3u 0 $&tmaxs
meas tran cl when v(clk)=$&vh rise=last
let t0 = cl - 1.5/375e6
meas tran cp when v(clk)=$&vh rise=1 td=$&t0
let tper = cl - cp
let ts = cl + 1.5*tper
delete all
stop when time > $&ts
resume
let t0 = cl + 0.5*tper
meas tran cn when v(clk)=$&vh rise=1 td=$&t0
let tper = cn - cl
let tlast = cn
let c2 = cn
let ts = 0
let ndec = 0
let ph = 1
let n = 0
let lo = -0.032
let hi = 0.032
let v = 0
let seed = 0
let k = 0
while ph < 7
  if ph = 9
    break
  end
  * ---- this cycle's input
  let tek = tlast + tper
  if ph = 1
    * nominal offset: DC bisection, 10 samples over +-32 mV
    let v = (lo + hi)/2
    alter vwt dc = 0
    alter vamp dc = 0
    alter vvdc dc = $&v
  end
  if ph = 2
    if n = 0
      * new seed: Park-Miller from seed * 1000003, eight draws discarded, Box-Muller
      let x = (seed + 1) * 1000003
      let x = x - pm * floor(x / pm)
      let j = 0
      while j < 8
        let x = 16807 * x
        let x = x - pm * floor(x / pm)
        let j = j + 1
      end
      let j = 0
      while j < 10
        let x = 16807 * x
        let x = x - pm * floor(x / pm)
        let u1 = x / pm
        let x = 16807 * x
        let x = x - pm * floor(x / pm)
        let u2 = x / pm
        let dv[j] = 0.02 / sqrt(sfin[j]) * sqrt(-2 * ln(u1)) * cos(2 * pi * u2)
        let j = j + 1
      end
      let t0 = dv[0]
      alter @n.xl.n1[delvtrand] = $&t0
      let t0 = dv[1]
      alter @n.xl.n2[delvtrand] = $&t0
      let t0 = dv[2]
      alter @n.xl.n3[delvtrand] = $&t0
      let t0 = dv[3]
      alter @n.xl.n4[delvtrand] = $&t0
      let t0 = dv[4]
      alter @n.xl.np5[delvtrand] = $&t0
      let t0 = dv[5]
      alter @n.xl.np6[delvtrand] = $&t0
      let t0 = dv[6]
      alter @n.xl.np7[delvtrand] = $&t0
      let t0 = dv[7]
      alter @n.xl.np8[delvtrand] = $&t0
      let t0 = dv[8]
      alter @n.xl.np9[delvtrand] = $&t0
      let t0 = dv[9]
      alter @n.xl.np10[delvtrand] = $&t0
      let lo = -0.064
      let hi = 0.064
    end
    let v = (lo + hi)/2
    alter vvdc dc = $&v
  end
  if ph = 3
    * aperture: f = 0.9, 0.5, 0.1 interleaved, bisection on tau
    let j = n - 3*floor(n/3)
    let t0 = -fa[j]*0.02
    alter vvdc dc = $&t0
    alter vamp dc = 0.02
    let m3[j] = (lo3[j] + hi3[j])/2
    let t0 = m3[j]*1e9
    alter vtau dc = $&t0
  end
  if ph = 4
    * tap crossing: rising (j = 0) and falling (j = 1) interleaved, bisection on its time after tek
    let j = n - 2*floor(n/2)
    let m2[j] = (lo2[j] + hi2[j])/2
    let tcx = tek + m2[j]
  end
  if ph = 5
    * sweep of each crossing through its turn, 0.2 ps steps
    if n < 21
      let j = 0
      let tcx = tek + cr - 2e-12 + n*0.2e-12
      let sw[n] = cr - 2e-12 + n*0.2e-12
    else
      let j = 1
      let tcx = tek + cf - 2e-12 + (n - 21)*0.2e-12
      let sw[n] = cf - 2e-12 + (n - 21)*0.2e-12
    end
  end
  if ph = 6
    * the L4 ring: 5.6 GHz-like, phase at tek from the jitter-free schedule, less this sample's jitter
    let x = 16807 * x
    let x = x - pm * floor(x / pm)
    let u1 = x / pm
    let x = 16807 * x
    let x = x - pm * floor(x / pm)
    let u2 = x / pm
    let jv[n] = jit * sqrt(-2 * ln(u1)) * cos(2 * pi * u2)
    if n = 0
      let phi0 = tek
    end
    * ring phase in cycles at tek (rising crossing at phase 0.75 as the tap), jitter delays the edges
    let t0 = (tek - phi0)/tring + 0.3 - jv[n]/tring
    let t0 = t0 - floor(t0)
    * jitter-free sign at tek + sd
    let t1 = (tek - phi0 + sd)/tring + 0.3
    let t1 = t1 - floor(t1)
    let s0l[n] = abs(t1 - 0.5) gt 0.25
    * tap with x(tek) = t0: dly = tek - t0 * ttap (mod ttap)
    let dl = tek - t0*ttp
    let dl = dl - ttp*floor(dl/ttp)
    let t0 = dl*1e9
    alter vdly dc = $&t0
  end
  if ph > 3
    if ph < 6
      * tap crossing at tcx: rising where frac(x) = 0.75, falling where 0.25
      let dl = tcx - (0.75 - 0.5*j)*ttp
      let dl = dl - ttp*floor(dl/ttp)
      let t0 = dl*1e9
      alter vdly dc = $&t0
    end
  end
  let t0 = floor(tek*1e9)
  alter vteb dc = $&t0
  let t1 = (tek*1e9 - t0)*1e3
  alter vtef dc = $&t1
  let t0 = tper/2*1e9
  alter vth dc = $&t0
  * ---- one clock cycle
  let ts = tek + tper/2
  delete all
  stop when time > $&ts
  resume
  if time[length(time) - 1] < ts - 5e-12
    * the transient ended before this cycle's end (a failed step): no figure from here on is valid
    let t0 = time[length(time) - 1]*1e9
    echo "error: the transient stopped at $&t0 ns, in phase $&ph"
    let ok = 0
    let ph = 9
  end
  if first = 1
    let tq0 = ts
  end
  let qk = v(q)[length(v(q)) - 1] gt vh
  let t0 = tek - tper/4
  meas tran tr when v(clk)=$&vh rise=1 td=$&t0
  let tper = tr - tlast
  let tlast = tr
  if first = 0
    let ndec = ndec + abs(qk - qprev)
  end
  let first = 0
  let qprev = qk
  * ---- the decision moves the search
  if ph = 1
    if qk
      let hi = v
    else
      let lo = v
    end
    let n = n + 1
    if n = 10
      let off = (lo + hi)/2*1e3
      echo "offset_mv = $&off"
      let ph = 2
      let n = 0
      let seed = 0
    end
  else
  if ph = 2
    if qk
      let hi = v
    else
      let lo = v
    end
    let n = n + 1
    if n = 10
      let os[seed] = (lo + hi)/2*1e3
      let t0 = os[seed]
      let seed = seed + 1
      if seed = 1
        echo "offset_seed01_mv = $&t0"
      end
      if seed = 2
        echo "offset_seed02_mv = $&t0"
      end
      if seed = 3
        echo "offset_seed03_mv = $&t0"
      end
      if seed = 4
        echo "offset_seed04_mv = $&t0"
      end
      if seed = 5
        echo "offset_seed05_mv = $&t0"
      end
      if seed = 6
        echo "offset_seed06_mv = $&t0"
      end
      if seed = 7
        echo "offset_seed07_mv = $&t0"
      end
      if seed = 8
        echo "offset_seed08_mv = $&t0"
      end
      let n = 0
      if seed = nseed
        alter @n.xl.n1[delvtrand] = 0
        alter @n.xl.n2[delvtrand] = 0
        alter @n.xl.n3[delvtrand] = 0
        alter @n.xl.n4[delvtrand] = 0
        alter @n.xl.np5[delvtrand] = 0
        alter @n.xl.np6[delvtrand] = 0
        alter @n.xl.np7[delvtrand] = 0
        alter @n.xl.np8[delvtrand] = 0
        alter @n.xl.np9[delvtrand] = 0
        alter @n.xl.np10[delvtrand] = 0
        let ph = 3
        let lo3 = vector(3)*0 - 20e-12
        let hi3 = vector(3)*0 + 80e-12
        let fa[0] = 0.9
        let fa[1] = 0.5
        let fa[2] = 0.1
      end
    end
  else
  if ph = 3
    * q = 1: the step still counts enough, tau is early
    if qk
      let lo3[j] = m3[j]
    else
      let hi3[j] = m3[j]
    end
    let n = n + 1
    if n = 36
      let m3 = (lo3 + hi3)/2*1e12
      let t0 = m3[2] - m3[0]
      let t1 = m3[1]
      echo "aperture_ps = $&t0"
      echo "t_sample_ps = $&t1"
      let ph = 4
      let n = 0
      let lo2 = vector(2)*0 - 20e-12
      let hi2 = vector(2)*0 + 80e-12
      let ttp = tper/15
      let t0 = floor(ttp*1e15 + 0.5)/1e6
      alter vtap dc = $&t0
      let t1 = (ttp*1e9 - t0)*1e6
      alter vtapf dc = $&t1
      alter vwt dc = 1
      alter vamp dc = 0
      alter vvdc dc = 0
    end
  else
  if ph = 4
    * rising: q = 1 means the crossing came before the sampling instant; falling: q = 0
    if qk = (1 - j)
      let lo2[j] = m2[j]
    else
      let hi2[j] = m2[j]
    end
    let n = n + 1
    if n = 24
      let cr = (lo2[0] + hi2[0])/2
      let cf = (lo2[1] + hi2[1])/2
      let sd = (cr + cf)/2
      let t0 = sd*1e12
      let t1 = (cr - cf)/2*1e12
      echo "sample_delay_ps = $&t0"
      echo "tap_offset_ps = $&t1"
      let ph = 5
      let n = 0
    end
  else
  if ph = 5
    let swc[n] = qk
    let n = n + 1
    if n = 42
      let ph = 6
      let n = 0
      let tring = (tper + s0)/15
      let ttp = tring
      let t0 = floor(ttp*1e15 + 0.5)/1e6
      alter vtap dc = $&t0
      let t1 = (ttp*1e9 - t0)*1e6
      alter vtapf dc = $&t1
      let x = jseed * 1000003
      let x = x - pm * floor(x / pm)
    end
  else
  if ph = 6
    let ql[n] = qk
    * the jittered tap's sign at the clock's actual rise plus sample_delay (an ideal sign sampler)
    let t1 = (tr + sd - dl)/ttp
    let t1 = t1 - floor(t1)
    let sl[n] = abs(t1 - 0.5) gt 0.25
    * distance of the jittered crossing nearest the sampling instant, ps (+: crossing before it)
    let t0 = t1 - 0.25
    if t1 > 0.5
      let t0 = t1 - 0.75
    end
    let ul[n] = t0*ttp*1e12
    let n = n + 1
    if n = nsmp
      let ph = 7
    end
  end
  end
  end
  end
  end
  end
end

* ---------------- figures ----------------
if ok = 0
  echo "sim_complete = 0"
  quit
end
echo "sim_complete = 1"
let t0 = mean(os)
let t1 = sqrt(mean((os - t0)^2) * nseed/(nseed - 1))
let tr = 3*t1
echo "offset_mean_mv = $&t0"
echo "offset_sigma_mv = $&t1"
echo "offset_3sigma_mv = $&tr"
* sweeps: q's turns and the width from the first to the last
let t0 = 0
let t1 = 0
let lo = 1
let hi = -1
let j = 1
while j < 21
  if swc[j] <> swc[j - 1]
    let t0 = t0 + 1
    let u1 = sw[j] - cr
    if t0 = 1
      let tsr = (u1 - 0.1e-12)*1e12
    end
    if u1 < lo
      let lo = u1
    end
    if u1 > hi
      let hi = u1
    end
  end
  let j = j + 1
end
let u2 = hi - lo
let lo = 1
let hi = -1
let j = 22
while j < 42
  if swc[j] <> swc[j - 1]
    let t1 = t1 + 1
    let u1 = sw[j] - cf
    if t1 = 1
      let tsf = (u1 - 0.1e-12)*1e12
    end
    if u1 < lo
      let lo = u1
    end
    if u1 > hi
      let hi = u1
    end
  end
  let j = j + 1
end
let u1 = hi - lo
if u1 > u2
  let u2 = u1
end
let u2 = u2*1e12
echo "turns_rise = $&t0"
echo "turn_shift_rise_ps = $&tsr"
echo "turn_shift_fall_ps = $&tsf"
echo "turns_fall = $&t1"
echo "clean_width_ps = $&u2"
* the L4 run
let nq = 0
let ni = 0
let nc = 0
let nmis = 0
let j = 1
while j < nsmp
  let nq = nq + abs(ql[j] - ql[j - 1])
  let ni = ni + abs(sl[j] - sl[j - 1])
  let nc = nc + abs(s0l[j] - s0l[j - 1])
  let j = j + 1
end
let j = 0
let u1 = 1000
while j < nsmp
  let nmis = nmis + abs(ql[j] - sl[j])
  if abs(ql[j] - sl[j]) > 0
    let t0 = ul[j]
    echo "mismatch at L4 sample $&j: the jittered crossing $&t0 ps before the sampling instant"
  end
  if abs(ul[j]) < u1
    let u1 = abs(ul[j])
  end
  let j = j + 1
end
echo "nearest_crossing_ps = $&u1"
let t0 = (nq - nc)/nc
let t1 = (ni - nc)/nc
echo "crossings = $&nc"
echo "stray_edges_per_crossing = $&t0"
echo "ideal_stray_edges_per_crossing = $&t1"
echo "sign_mismatches = $&nmis"
echo "jitter_seed = $&jseed"
let t0 = jit*1e12
echo "jitter_ps = $&t0"
* q's transitions in the waveform against the decisions, from the first decision's cycle on
let nl = length(time)
let qb = v(q) gt vh
let tb = time gt tq0
let dq = abs(qb[1,nl-1] - qb[0,nl-2]) * tb[1,nl-1]
let nw = mean(dq)*(nl - 1)
let t0 = nw - ndec
echo "q_glitches = $&t0"
* clock edge, cycles 3-6
let t0 = 0.1*vsup
let t1 = 0.9*vsup
let u1 = 0
let u2 = 0
let k = 3
while k < 7
  meas tran a1 when v(clk)=$&t0 rise=$&k
  meas tran b1 when v(clk)=$&t1 rise=$&k
  meas tran a2 when v(clk)=$&t1 fall=$&k
  meas tran b2 when v(clk)=$&t0 fall=$&k
  let u1 = u1 + (b1 - a1)/4
  let u2 = u2 + (b2 - a2)/4
  let k = k + 1
end
let u1 = u1*1e12
let u2 = u2*1e12
echo "clk_rise_ps = $&u1"
echo "clk_fall_ps = $&u2"
let t0 = 1/tper/1e6
echo "f_clk_mhz = $&t0"
let t0 = time[nl - 1]*1e9
echo "sim_time_ns = $&t0"
let t0 = nl + steps1
echo "sim_steps = $&t0"
echo "decisions = $&ndec"
.endc
.end
