# 020 out_buffer: a filtered replica of the ring made the sampler tap's slope follow the corner

**What failed.** The first sampler tap was a linear copy of the ring's phase: from the AC-coupled
input, an rvt inverter loaded by a diode-connected inverter (gain set by the fin ratio), in one or
two stages. With the stand-in ring (0-0.53 V trapezoids, 25 ps edges, 5.6 GHz; scratch decks) the
one-stage copy kept the ring's sharp edges: peak over slope 0.53 rad (0.8 wanted). Two stages
rounded it to 0.86 rad at tt, but the slope S at the crossing was 6.0 V/ns at ss_hot and 12.4 V/ns
at ff_cold (tt 8.8): about +-35 %, against a +-9 % item for S*tau_p in the loop gain.

**Cause.** The sine-like shape came from the stages' own bandwidth (gm/C of low-current rvt
devices), and a first-order filter of a square gives S = V0/tau: whatever sets tau, a transistor or
an ideal R and C ({rfac}*{cfac} spans 0.64-1.44), moves S with it. A quick inverter ring on 0.53 V
(scratch) gave only 0.6 rad by itself, so the ring cannot be relied on for the shape either.

**Fix.** The tap is now a triangle whose shape is set by the ring's period: a tail current I is
steered by the ring phase into one of two capacitors (leaky integrators), so the slope at every
crossing is I/C_tap, and I is referenced to the period by a switched capacitor clocked by the
ring (I = 4 Csw ns f, ns = 0.64 vdd held by an OTA). Peak over slope is pi/2 by construction.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_out_buffer --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`: peak_over_slope_rad and s_5g6_v_per_ns at each corner (in the
datasheet table of the final report).
