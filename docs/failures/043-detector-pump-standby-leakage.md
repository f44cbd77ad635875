# 043 detector: pump leaked into vctrl in standby

**What failed.** In the draft where en cut the pump's PMOS bias, the pump leaked +0.64 to +1.15 nA
into vctrl at ff_hot (en, pump_pulse, fll_up, fll_dn low; vctrl 0.5 to 0.15 V; DC operating
point). Of that, the transmission gate gave about 0.6 nA, the fll_up switch +0.5 nA and the fll_dn
switch -0.25 nA. Over 100 us of standby 0.28 nA on C1 = 21 pF is already 1.3 mV, the 0.8 MHz the
architecture allows for everything on vctrl (flaxlock architecture, Main loop, standby relock).

**Cause.** With the bias cut, nothing held the output node o: it floated towards vdd, and the off
gate had up to 0.5 V across it with lvt devices at 100 C. The fll_dn switch (rvt, 1 fin) had its
source pulled to 0 V by the assist sink and 0 V gate-source; the fll_up switch sat with its source
at vdd and 0 V gate-source. Also, the en switch in the source of the PMOS-bias mirror degenerated
it: the tails ran about 25 % below their ratio.

**Fix.** en now only holds the output gate off; the pump stays biased while cgm_bias runs (it does
in standby), so o rests on ps near mid-range and the gate sees little voltage. The fll_dn switch is
an sram device; the fll_up source is dumped to vss while fll_up is low, so its off switch sees its
gate 0.17 V or more above its source. The en switch in the mirror is gone.

**Run that shows it.** blk_gm_pump, ff_hot: leak_vc015_pa 64, leak_vc033_pa -22, leak_vc050_pa -42
(tt: see the datasheet). Standby power is then the pump's idle power.
