# 056 ref_div16: the deck's supply ramp stopped at tt and ff_cold

**What failed.** blk_ref_div16 ramped vdd from 0 V to the corner's supply in a straight 2 ns line (so
that its operating point is the trivial all-zero one: at ss_cold the kit flip-flops' loops gave no DC
solution). At ss_hot, ss_cold and ff_hot it ran; at tt and ff_cold it stopped with "timestep too
small" (6.25e-23 s) at 1.3 ns, near vdd = 0.45 V, at node x1.x1.n_m0_g, the first flip-flop's
extracted clock-input gate (`signoff sim signoff/flaxlock.toml blk_ref_div16 --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`, runs in build/).

**Tries that did not fix it** (scratch decks of 30 ns, the same netlist): a 10 ns ramp (stopped at
ff_cold and ss_cold); a 200 ohm or 1 kohm source resistance on ref; rshunt = 1e12; itl4 = 100; a
1 ps breakpoint train during the ramp; a ramp from 0.3 V; a DC operating point at full vdd (ran at
four corners, no solution at ss_cold, with or without nodesets on the flip-flops' outputs or gmin
1e-15). An EXP supply first seemed to run at three corners, but those scratch decks left EXP's
second delay and time constant at their defaults (one time step), so vdd fell back to 0 V at once
and nothing was simulated; the committed EXP deck then stopped at ss_cold. A 1 ps maximum step ran
at tt and ff_cold, at about 8 s a nanosecond.

**Cause and fix.** Not the supply's shape: ngspice's charge tolerance (chgtol) was larger than
every charge on this kit's nodes, so the truncation-error test never shortened a step through an
edge (failure note 057), and the operating point's Newton diverged at ss_cold (058). The deck now
uses KLU and chgtol = 1e-19 and raises vdd as 1 - exp(-t/0.5 ns) with both EXP times set; it runs
at five corners (docs/blocks.md, ref_div16).
