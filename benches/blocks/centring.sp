centring deck: flaxlock_ctrl's centring sequence on the transistor assist, filter and monitor
* Runs the centring of flaxlock_ctrl (rtl/seq.sv, state MULT; the logic page's table, docs/logic.md)
* and the decode's assist step after it on the real blocks, at the corner that signoff sets (vdd,
* temperature, models, rfac, cfac): cgm_bias (ib_pump into gm_pump, vth_lo and vth_hi into
* vc_monitor), gm_pump with its output gate off (en low: the detector is not on yet; vsp = vsn =
* 0.28 V, pump_pulse low, N = 14), loop_filter on vctrl, vc_monitor clocked by ref25 (an ideal
* 25 MHz clock, 0 to vdd, 20 ps edges, rising at 20 ns and every 40 ns). The other bias outputs end
* in 30 kohm as in the loop bench. Design review C1 and W9; failure notes 074 and 081.
*
* The controller is ideal and lives in the .control section. It runs the transient from the start
* until the next change of vc_lo or vc_hi that it waits for (stop when), decides there as seq.sv does,
* adds its next switching instants to the fll_up and fll_dn sources (their PWL, 20 ps edges) and runs
* again from the start; what lies before the new instants is the same circuit with the same sources,
* so the last run is the live controller's, which switches only later than what it has seen. (One
* transient paused and resumed with the sources altered in between does not work in ngspice 45: the
* new edges are not taken as breakpoints and the run stops with "timestep too small".) Its timing is
* the logic's, on a 400 MHz clk_ref grid aligned with ref25:
*  - a monitor output that changes at a ref25 edge is acted on 3 clk_ref cycles (7.5 ns) later
*    (sync_2ff's two flops, then seq's state register); fll_up and fll_dn follow the state at once
*  - MULT starts 7.5 ns after the ref25 edge at 100 ns (the monitor has sampled vctrl three times)
*  - C_DN: fll_dn until vc_lo is seen. Seen within D_MIN = 24 cycles (60 ns) of entering C_DN, the
*    ramp began at or below vth_lo: C_PRE, fll_up until vc_lo is seen clear and PRE_EXTRA = 160
*    cycles (400 ns) more, then C_DN again. Otherwise C_UP
*  - C_UP: fll_up; T_up counts the cycles in which vc_lo is seen clear, until vc_hi is seen
*  - C_BACK: fll_dn for T_up/2 + BACK_EXTRA cycles ((T_up >> 1) + 8: the monitor's mean lag, failure
*    note 130); then the centring is done (the deck takes the multipliers as locked)
*  - DEC as seq.sv runs it at m = 1, its 40 ns tick on the ref25 edges: window 1 from the first tick
*    two cycles after the centring, 8 ticks (320 ns); fll_up for ASSIST cycles, ASSIST =
*    (T_up x ASSIST_K) >> 8 with ASSIST_K = 46 (rtl/seq.sv, the register ASSIST's reset value);
*    window 2 from the second tick after the step, 8 ticks; then fll_dn for ASSIST cycles (the step
*    back while the decoder scans); 400 ns more. (seq's third window, 4 x ASSIST cycles down, comes
*    only after a refused read, and is not run here)
* Two starts: vctrl and C1 at 0 V (a cold start's discharged filter), then at vdd (the upper rail),
* each from its operating point (.ic) with both assists off until MULT. A change of the monitor that
* does not fall within 5 ns after a ref25 edge, a start that does not reach the end of the step back
* within 16 us, or a C_PRE pass from inside the window, voids the run (a measurement that fails).
*
* Figures (unit in the name; those of the start at 0 V end in _0v, at the rail in _rail):
*  t_centre_us     MULT's start to the end of the centring (C_BACK done)
*  t_hi_us         MULT's start to the ref25 edge at which vc_hi rose (from 0 V this includes the
*                  C_PRE pass and the down ramp to vth_lo; design review W9)
*  n_pre           C_PRE passes (1 from below vth_lo, 0 from above)
*  dn_cycles       the cycles of the C_DN pass that started the count, from its start to the cycle
*                  that saw vc_lo (seq's ccnt): D_MIN (24) or more, or the count would not start;
*                  after a C_PRE pass its excess over D_MIN is PRE_EXTRA's margin
*  tup_cycles      T_up as the logic counts it (clk_ref cycles); t_up_us the same in us
*  up_avg_ua       mean up current over T_up: (C1 + C2) x the rise of C1's voltage over T_up
*  up_r1_mv        up_avg_ua x R1: vctrl's offset from C1 while the up current flows
*  v_mid_v         (vth_lo + vth_hi) / 2 from the real cgm_bias: the window's middle
*  centre_err_mv   vctrl's mean over window 1 minus v_mid_v: where the centring left vctrl
*  assist_cyc      the decode's step length the logic counts from this T_up (cycles)
*  step_dv_mv      vctrl's mean over window 2 minus its mean over window 1: the step's dV
*  kv_ghz_per_v    the corner's Kv at 5.6 GHz over 0.15-0.50 V (tuning bench, five corners, blocks of
*                  commit 4d66973, docs/blocks.md ring table); step_mhz = kv x step_dv
*  step_min_mhz, step_max_mhz   the same dV at the corner's least and largest Kv where the decodes
*                  run: Kv/f0 over the channel bands (tuning, least and largest) times the lowest and
*                  highest decode frequency (4.8 GHz or band 16's middle if lower, 5.6 GHz or band
*                  16's middle if higher: the first decode is on band 16); the decoder's window for
*                  the step is 9.4-40.6 MHz (rtl/sns_decode.sv, DELTA_LO and DELTA_HI)
*  back_err_mv     vctrl 400 ns after the step back minus its mean over window 1 (the up/down
*                  mismatch over one step)
* Block deck: no row reads it. Review W9 reads t_hi_us_0v at ss_cold; the logic-assist-step item
* reads step_min_mhz and step_max_mhz.

Xb en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd 0 cgm_bias
Rsspd ib_sspd 0 30k
Rldo ib_ldo 0 30k
Rbuf ib_buf 0 30k
Rm375 ib_m375 0 30k
Rm425 ib_m425 0 30k
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Voff off 0 dc 0
Vs1 nsel1 0 dc {vdd}
Vcm cm 0 dc 0.28
* the controller's outputs: written by the .control section (both off until MULT); each edge
* carries extra PWL corners 25 ps to 12.8 ns after it (0.2-0.5 ns apart over the first 5 ns), so
* that the time step restarts small there as after a clock edge and stays short while the assist's
* switches settle (failure notes 082, 131)
Vfu fll_up 0 PWL(0 0 1 0)
Vfd fll_dn 0 PWL(0 0 1 0)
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
* C1 + C2 (F) and R1 (ohm) of the filter at this corner as voltages, read back by the control section
Vcx cx 0 dc {(lf_c1 + lf_c2) * cfac}
Rcx cx 0 1k
Vrx rx 0 dc {lf_r1 * rfac}
Rrx rx 0 1k
* the temperature, read back to pick the corner's Kv
Btc tc 0 V = temper
Rtc tc 0 1k
.param vc0=0
.ic v(vctrl)={vc0} v(xlf.nz)={vc0}
* the same as the operating point's first guess: at ff_cold the operating point with vctrl held at
* vdd was not found from ngspice's own guess (failure note 131)
.nodeset v(vctrl)={vc0} v(xlf.nz)={vc0}
* the thresholds' first guess: on the 0.415-0.811 vref window (failure note 250) the operating point at
* ff_cold failed from ngspice's own guess (gmin and source stepping both failed at gm_pump's ntg)
.nodeset v(vth_lo)=0.22 v(vth_hi)=0.43
* rshunt as blk_vc_monitor: the SR stages' operating points converge. KLU with chgtol 1e-19 (failure
* notes 057 and 131): with the default chgtol the run stops with "timestep too small" at xb.ng 1-2 ns
* after an assist switches, at tt as well. The transient's largest step is 0.25 ns (.control): with
* 1 ns the start from 0 V at ff_cold stopped the same way in the down ramp near vth_lo, away from any
* edge, and with 0.5 ns the start from the rail did (131)
.options method=trap rshunt=1e14 klu chgtol=1e-19

.control
set num_threads=1
* ---- the logic's constants (rtl/seq.sv) and the clocks
let tck = 2.5e-9
let t25 = 40e-9
let tr0 = 20e-9
let lat = 3 * tck
let dmin = 24
let pre_extra = 160
let back_extra = 8
let assist_k = 46
let e0 = 100e-9 + lat
let tstop = 16e-6
* ---- controller state (declared before the first run so that it outlives each run's plot)
let ups = vector(16)
let dns = vector(16)
let nu = 0
let nd = 0
let ph = 0
let e_dn = 0
let tph = 0
let npre = 0
let tr_lo = 0
let tr_hi = 0
let tup = 0
let nass = 0
let t_done = 0
let w1s = 0
let w1e = 0
let w2s = 0
let w2e = 0
let t_end = 0
let tx = 0
let tr = 0
let tsee = 0
let ccnt = 0
let cdn = 0
let vd = 0
let vh = 0
let lo0 = 0
let n = 0
let j = 0
let k = 0
let m = 0
let pwu = vector(2)
let pwd = vector(2)
let q = 0
let nxt = 0
* the edge's end (20 ps) and the corners after it that restart the time step and hold it at 0.5 ns
* or less for 5 ns (failure notes 082, 131)
compose offs values 20e-12 25e-12 30e-12 45e-12 55e-12 85e-12 105e-12 185e-12 300e-12 400e-12 600e-12 800e-12 1.0e-9 1.2e-9 1.4e-9 1.6e-9 1.8e-9 2.0e-9 2.2e-9 2.4e-9 2.6e-9 2.8e-9 3.0e-9 3.3e-9 3.6e-9 4.0e-9 4.5e-9 5.0e-9 6.0e-9 8.0e-9 10e-9 12.8e-9
let bad = 0
let c = 0
let r1 = 0
let tc = 0
let kv = 0
let kvlo = 0
let kvhi = 0
let x = 0
let vm = 0
let start = 0
while start < 2
  if start = 0
    set sfx = _0v
  else
    set sfx = _rail
    alterparam vc0 = $&vd
    reset
  end
  let nu = 0
  let nd = 0
  let npre = 0
  let bad = 0
  * ---- until the monitor's sample at 100 ns
  stop when time > 100.5e-9
  tran 0.2n $&tstop 0 0.25n
  let n = length(time)
  let vd = v(vdd)[0]
  let vh = vd / 2
  let lo0 = v(vc_lo)[n - 1] gt vh
  * ---- MULT: C_DN from e0; vc_lo already set is seen at the first edge (ccnt = 0 < D_MIN)
  let dns[0] = e0
  let dns[1] = 1
  let nd = 1
  let e_dn = e0
  let tph = e0
  let ph = 0
  if lo0
    let dns[1] = e0 + tck
    let ups[0] = e0 + tck
    let ups[1] = 1
    let nu = 1
    let npre = 1
    let tph = e0 + tck
    let ph = 1
  end
  while ph < 5
    * -- the run again from the start with the schedule so far
    destroy all
    delete all
    reset
    * -- fll_up and fll_dn from the schedule: each edge with the step-control corners after it
    * that fall before the source's next edge
    let pwu = vector(600)
    let pwu[0] = 0
    let pwu[1] = 0
    let j = 2
    let k = 0
    while k < 2 * nu
      let m = k - 2 * floor(k / 2)
      let x = ups[k]
      let nxt = 10
      if k < 2 * nu - 1
        let nxt = ups[k + 1]
      end
      let pwu[j] = x
      let pwu[j + 1] = vd * m
      let j = j + 2
      let q = 0
      while q < 32
        if x + offs[q] < nxt - 1e-10
          let pwu[j] = x + offs[q]
          let pwu[j + 1] = vd * (1 - m)
          let j = j + 2
        end
        let q = q + 1
      end
      let k = k + 1
    end
    let pwu = pwu[0, j - 1]
    let pwd = vector(600)
    let pwd[0] = 0
    let pwd[1] = 0
    let j = 2
    let k = 0
    while k < 2 * nd
      let m = k - 2 * floor(k / 2)
      let x = dns[k]
      let nxt = 10
      if k < 2 * nd - 1
        let nxt = dns[k + 1]
      end
      let pwd[j] = x
      let pwd[j + 1] = vd * m
      let j = j + 2
      let q = 0
      while q < 32
        if x + offs[q] < nxt - 1e-10
          let pwd[j] = x + offs[q]
          let pwd[j + 1] = vd * (1 - m)
          let j = j + 2
        end
        let q = q + 1
      end
      let k = k + 1
    end
    let pwd = pwd[0, j - 1]
    if nu > 0
      alter @vfu[pwl] = pwu
    end
    alter @vfd[pwl] = pwd
    * -- run to the next thing the controller waits for
    * (each after the instant its phase began: the reruns start from the same state)
    if ph = 0
      stop when v(vc_lo) > $&vh when time > $&tph
    end
    if ph = 1
      stop when v(vc_lo) < $&vh when time > $&tph
    end
    if ph = 2
      stop when v(vc_hi) > $&vh when time > $&tph
    end
    if ph = 4
      stop when time > $&t_end
    end
    tran 0.2n $&tstop 0 0.25n
    let n = length(time)
    let tx = time[n - 1]
    if tx > tstop - 1e-9
      let bad = 1
      let ph = 5
    end
    let tr = tr0 + t25 * floor((tx - tr0) / t25)
    let tsee = tr + lat
    if ph < 4
      if tx - tr > 5e-9
        let bad = 1
        let ph = 5
      end
    end
    if ph = 4
      let ph = 5
    end
    if ph = 2
      * vc_hi seen. T_up counted the cycles from the edge that saw vc_lo clear (the first vc_lo fall
      * in C_UP) to this one; C_BACK for T_up >> 1 cycles, then the decode's windows and step
      meas tran tlof when v(vc_lo)=$&vh fall=1 from=$&e_dn
      let tr_lo = tr0 + t25 * floor((tlof - tr0) / t25)
      let tr_hi = tr
      let tup = floor((tr_hi - tr_lo) / tck + 0.5)
      let ups[2 * nu - 1] = tsee
      let dns[2 * nd] = tsee
      let dns[2 * nd + 1] = tsee + (floor(tup / 2) + back_extra) * tck
      let nd = nd + 1
      let t_done = tsee + (floor(tup / 2) + back_extra) * tck
      let nass = floor(tup * assist_k / 256)
      if nass < 1
        let nass = 1
      end
      if nass > 255
        let nass = 255
      end
      let w1s = tr0 + t25 * ceil((t_done + 2 * tck - tr0) / t25 - 1e-6)
      let w1e = w1s + 8 * t25
      let ups[2 * nu] = w1e
      let ups[2 * nu + 1] = w1e + nass * tck
      let nu = nu + 1
      let w2s = tr0 + t25 * (floor((w1e + nass * tck - tr0) / t25 + 1e-6) + 2)
      let w2e = w2s + 8 * t25
      let dns[2 * nd] = w2e
      let dns[2 * nd + 1] = w2e + nass * tck
      let nd = nd + 1
      let t_end = w2e + nass * tck + 400e-9
      let ph = 4
    end
    if ph = 1
      * C_PRE: vc_lo seen clear, PRE_EXTRA cycles more up, then C_DN
      let ups[2 * nu - 1] = tsee + pre_extra * tck
      let dns[2 * nd] = tsee + pre_extra * tck
      let dns[2 * nd + 1] = 1
      let nd = nd + 1
      let e_dn = tsee + pre_extra * tck
      let tph = e_dn
      let ph = 0
    else
      if ph = 0
        * C_DN: vc_lo seen; within D_MIN cycles of entering C_DN the ramp began below vth_lo
        let ccnt = floor((tsee - e_dn) / tck + 0.5) - 1
        let dns[2 * nd - 1] = tsee
        let ups[2 * nu] = tsee
        let ups[2 * nu + 1] = 1
        let nu = nu + 1
        let e_dn = tsee
        let tph = tsee
        if ccnt < dmin
          let npre = npre + 1
          let ph = 1
          if start > 0
            let bad = 1
            let ph = 5
          end
        else
          let cdn = ccnt
          let ph = 2
        end
      end
    end
    if nu > 7
      let bad = 1
      let ph = 5
    end
    if nd > 7
      let bad = 1
      let ph = 5
    end
  end
  if bad
    echo "centring: the controller stopped (no event within the run, an event off the ref25 grid, or a loop)"
    meas tran centring_controller_failed when v(vdd)=-1
  end
  * ---- figures
  let c = v(cx)[0]
  let r1 = v(rx)[0]
  let tc = v(tc)[0]
  meas tran vthl find v(vth_lo) at=$&tr_hi
  meas tran vthh find v(vth_hi) at=$&tr_hi
  meas tran vclo find v(xlf.nz) at=$&tr_lo
  meas tran vchi find v(xlf.nz) at=$&tr_hi
  meas tran vw1 avg v(vctrl) from=$&w1s to=$&w1e
  meas tran vw2 avg v(vctrl) from=$&w2s to=$&w2e
  meas tran vend find v(vctrl) at=$&t_end
  let vm = (vthl + vthh) / 2
  let x = (t_done - e0) * 1e6
  echo "t_centre_us$sfx = $&x"
  let x = (tr_hi - e0) * 1e6
  echo "t_hi_us$sfx = $&x"
  echo "n_pre$sfx = $&npre"
  echo "dn_cycles$sfx = $&cdn"
  echo "tup_cycles$sfx = $&tup"
  let x = tup * tck * 1e6
  echo "t_up_us$sfx = $&x"
  let x = c * (vchi - vclo) / (tr_hi - tr_lo) * 1e6
  echo "up_avg_ua$sfx = $&x"
  let x = x * r1 * 1e-3
  echo "up_r1_mv$sfx = $&x"
  echo "v_mid_v$sfx = $&vm"
  let x = (vw1 - vm) * 1000
  echo "centre_err_mv$sfx = $&x"
  echo "assist_cyc$sfx = $&nass"
  let x = (vw2 - vw1) * 1000
  echo "step_dv_mv$sfx = $&x"
  * the corner's Kv (tuning, five corners, blocks of commit 4d66973): at 5.6 GHz, and Kv/f0's least
  * and largest over the channel bands times the lowest and highest decode frequency
  if vd < 0.68
    if tc > 50
      let kv = 0.6724
      let kvlo = 0.11043 * 4.66
      let kvhi = 0.141652 * 5.6
    else
      let kv = 0.7917
      let kvlo = 0.130891 * 4.62
      let kvhi = 0.166664 * 5.6
    end
  else
    if vd > 0.72
      if tc > 50
        let kv = 0.7685
        let kvlo = 0.123282 * 4.8
        let kvhi = 0.149165 * 5.9
      else
        let kv = 0.8952
        let kvlo = 0.139621 * 4.8
        let kvhi = 0.176418 * 5.88
      end
    else
      let kv = 0.8407
      let kvlo = 0.141035 * 4.8
      let kvhi = 0.163998 * 5.6
    end
  end
  echo "kv_ghz_per_v$sfx = $&kv"
  let x = kv * (vw2 - vw1) * 1000
  echo "step_mhz$sfx = $&x"
  let x = kvlo * (vw2 - vw1) * 1000
  echo "step_min_mhz$sfx = $&x"
  let x = kvhi * (vw2 - vw1) * 1000
  echo "step_max_mhz$sfx = $&x"
  let x = (vend - vw1) * 1000
  echo "back_err_mv$sfx = $&x"
  destroy all
  delete all
  reset
  let start = start + 1
end
.endc
.end
