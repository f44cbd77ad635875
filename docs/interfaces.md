# flaxlock block interfaces

The levels, currents and signs that join the blocks. Ports and their order are those of the flaxlock
architecture (Blocks); budgets are there too. This page fixes what the architecture leaves open, so
that each block can be designed and benched on its own. A figure here is a design target, not a
measurement; measured figures are in `docs/blocks.md`, each with its run.

## Supplies and logic levels
- `vdd` is the corner's supply (0.70 V typical; 0.665 V at ss_hot and ss_cold, 0.735 V at ff_hot and
  ff_cold). `vss` is 0 V. Every digital pin (en, boost, b*, trk*, nsel*, fll_*, ratio17, ref, clocks,
  q, lock, vc_lo, vc_hi) swings 0 to vdd; high is active.
- `vreg` (ldo to ring) is 0.53 V within ±3 % over corners. The ring and its bank run from it; nothing
  else does.
- `ref` is the 400 MHz reference: a square wave 0 to vdd with 20 ps edges in benches.

## Bias currents (cgm_bias outputs)
- Each `ib_*` pin carries a current that cgm_bias sources from vdd into the pin; the consumer ends it in
  a diode-connected NMOS to vss (pin at 0.2 to 0.5 V) and mirrors from there.
- 10 µA a pin, except `ib_pump`: the constant-gm current, set so that an NMOS of the pump's input type
  and density has gm = k/Rb, with Rb an ideal resistor of R1's type (`{rfac}`), so that Gm·R1 does not
  move with the resistor corner.
- One pin, one consumer: `ib_pump` (gm_pump), `ib_sspd` (ss_pulser), `ib_ldo` (ldo), `ib_buf`
  (out_buffer), `ib_m375` (the ×15 cp_mult) and `ib_m425` (the ×17 cp_mult) (design review L1). A
  multiplier ends its pin in cp_pump's stacked diode, whose gate also feeds cp_vco's bias mirror and
  start-up replica; the ring's source is 85 × that current, so the multiplier's range and power follow
  the pin's 7.34–14.60 µA into that diode over the corners (blk_cp_vco_bias, docs/blocks.md).
- `vref` ≈ 0.53 V, low noise, filtered inside cgm_bias; `vth_lo` = 0.185 V and `vth_hi` = 0.465 V
  (10 % and 90 % of the usable control range 0.15 to 0.50 V), ratioed from vref.

## Main loop
- ring: `b[4:0]` binary band code, higher code = higher frequency (a bit at 1 switches its capacitors
  out). `trk[11:0]` twelve unary cells, each about a quarter of a band step (24-35 MHz at
  5.6 GHz, blk_ring), a bit at 1 raising the frequency, each ramping over 5 µs or more; mid-travel is
  trk[5:0] high. `trk_fast` high bypasses the cells' slew limit (settled within 0.2 µs: acquisition,
  detector off); low while locked. `vctrl` up = frequency up (Kv > 0); usable 0.15–0.50 V.
  `outp`/`outn` are the two phases, swinging 0 to vreg. `en` low stops the ring.
- out_buffer: `inp`/`inn` from the ring. `ckp`/`ckn` 0 to vdd, duty 50 ± 3 %, each driving 20 fF.
  `smp`/`smn`: the sampler tap, sine-like by the plan's measure (peak over slope ≥ 0.8 rad): a
  triangle whose slope S at the crossing is referenced to the ring's period (S ∝ f0), rising a quarter
  ring period (plus 20–30 ps) after inp − inn rises, differential peak 0.15–0.25 V, common mode about
  0.3 V for the sampler's NMOS switches. The loop locks on the tap's crossing, so the lag only moves
  the ring's phase against the reference. `latp`/`latn`: the latch tap, complementary CMOS 0 to vdd,
  aligned with the tap's crossing, for three sa_latch inputs.
- ss_pulser: `smp_pulse` 0 to vdd, about 20 ps wide, once each rising edge of `ref`; the sampling
  instant is its falling edge. `pump_pulse` 0 to vdd, width τp (2τp when `boost` is high), starting
  after smp_pulse has fallen. `lat400` rises about 29 ps after the sampling instant (design review W8;
  25.6–32.6 ps over the corners, blk_ss_pulser).
- ss_sampler: tracks `inp − inn` while smp_pulse is high and holds it on `vsp − vsn` after its falling
  edge, for the rest of the reference cycle.
- gm_pump: while pump_pulse is high, the current into `vctrl` is Gm·(vsn − vsp); otherwise vctrl sees a
  high impedance. Since the buffer and sampler do not invert, a ring that is early (its smp − smn
  crossing before the sampling instant) gives vsp > vsn and pulls vctrl down: the loop locks on the
  rising crossing of smp − smn. `nsel[1:0]` = 0, 1, 2 for N = 12, 13, 14 scales Gm as 14/N (S grows
  with f0, so Gm·S stays put). `fll_up`/`fll_dn` add a steady assist current into / out of vctrl while
  high: about ib/2 each way from one reference, 4.1–9.0 µA over the corners, matched within 4 %
  (blk_gm_pump).
- loop_filter: R1 in series with C1, in parallel with C2, from vctrl to vss.

## Phase error, as the loop bench measures it
The time from the sampler switch's actual opening to the nearest rising zero crossing of smp − smn
(design review W1). The opening is found every cycle in the same run, by a replica ss_sampler driven
by an ideal copy of smp_pulse and fed a ramp of the tap's slope and common mode; it comes 4.5–10 ps
before smp_pulse's vdd/2 fall (the loop bench's `static_offset_ps`, five corners), and that static
offset is printed on its own, not counted in the phase error. A loop locked on the other crossing
(for instance with vsp and vsn swapped at the pump) sits about half a ring period from that crossing
(89 ps at 5.6 GHz for a symmetric tap; 82.5 ps in a run at tt of the transistor loop with the swap
planted).

## Tracking loop front end
- sa_latch: at the rising edge of `clk`, `q` takes inp > inn and holds it until the next rising edge.
- cp_mult: `clk` is 15 × ref25 (375 MHz) with `ratio17` low, 17 × ref25 (425 MHz) with it high, 0 to
  vdd. `lock` rises after 32 ref25 cycles in which the PFD's pulses stayed narrower than its reset
  delay + 50 ps.
- ref_div16: `ref25` = ref / 16, 0 to vdd.
- vc_monitor: at the rising edge of `clk` (ref25 is enough), `vc_lo` = vctrl < vth_lo and
  `vc_hi` = vctrl > vth_hi; its kickback onto vctrl is kept below the loop's spur budget.
