# 230 loop bench: vc_monitor's power run stopped at its first clock edge

**What failed.** The loop bench's power run of vc_monitor (design review L5: the block draws while
locked but is not in the loop's deck) was first written with a 10 ps maximum step, clk rising
2 ns after the operating point and no other breakpoints. At tt it stopped 27 ps after that edge:
"Timestep too small; time = 2.027e-09 ... trouble with node x1.nb" (build/mloop/side/tt,
power_vc_monitor, working tree of 2026-12-21).

**Cause.** The one met in failure note 063: after the breakpoint of a clk edge the step grows
while the clock buffer and the two StrongARM latches still switch, and from the state accepted
after that step no Newton solve succeeds. Note 063 found a 10 ps maximum step enough on its deck;
here it was not.

**Fix.** The run now does as blk_vc_monitor's power run: clk rises at 20 ns, pulse sources whose
corners fall 25, 45 and 85 ps after every clk edge restart the step small while the latches switch,
chgtol 1e-20 C, 50 ps maximum step, and the power is taken over one ref25 cycle from 25 ns.

**Run that shows it.** The same scratch run after the change: 9.11 uW at tt (blk_vc_monitor: 9.0),
1847 time points, under a second of CPU.
