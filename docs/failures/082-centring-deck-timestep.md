# 082 centring deck: the run stopped at the controller's edge

**What failed.** The centring deck's second run (the same ramp up, then fll_up low and fll_dn high
at t_hi, 20 ps edges) stopped with "Timestep too small" at 2.90178 us, 1.7 ns after the switch,
"trouble with node xb.ng" (cgm_bias), at ss_cold; the first run, whose only edges are vc_monitor's
clock, ran to its end (5 us).

**Cause.** As in failure notes 054 and 063: after a breakpoint ngspice lets the step grow while
gates still switch (here gm_pump's fll_up inverter, the assist switches and the park devices), and
from the state accepted across the edge no Newton solve succeeds. The clock edges already had
pulse sources whose corners fall 5-165 ps after each edge; the controller's edges had none.

**Fix.** The deck adds a PWL source whose corners fall 5-165 ps after each of the controller's two
edges (no device sees it), as the clock has. With it the second run ends (scratch run at ss_cold:
v_end_v = 0.3000 V, 2 min 39 s for both runs).

**Run that shows it.** build/detect/scratch/mkcent.sh ss_cold, before and after the added source.
