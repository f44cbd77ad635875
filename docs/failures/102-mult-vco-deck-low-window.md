# 102 mult: the cp_vco deck's low point could not measure a ring below about 180 MHz

**What failed.** blk_cp_vco measures each point over 8 clk periods from the first rising edge after
100 ns, and every point ran to 150 ns. On the block with the leaking start-up switch (failure note
101) the low point (vctrl 0.10 V) found no ninth edge at ss_hot and ff_hot ("the measure tc2_s found
nothing", build/runs/vco5), so f_low_mhz, which must be <= 300 MHz, was not measured there: the
slowest ring of the deck was the one it could not report. Failure note 101 recorded these rings as
"below the deck's 160 MHz window".

**Cause.** The window needs 9 periods after 100 ns, not 8: the first rising edge comes anywhere up to
one period after 100 ns. In 50 ns that is a ring of 180 MHz or faster; a ring between 160 and 180 MHz
could fail or pass depending on its phase at 100 ns. The rings at ss_hot and ff_hot were 169.0 and
176.2 MHz (runs below), with their ninth edges at 150.7 and 150.3 ns.

**Fix.** The low point runs to 300 ns, so that its 9 periods fit for a ring down to 45 MHz; the other
points still end at 150 ns (their rings are 250 MHz and up at every corner so far, 180 MHz being the
least they can measure). A ring slower than 45 MHz, or a stopped one, leaves the measure empty and the
run fails, as it should: at the low end of the pump's compliance a stopped ring is a fault, not a pass
of "<= 300 MHz". The deck's header says this.

**Runs that show it.** The new deck on the block before the fix of note 101 (scratch copies of
signoff's run decks with that block's cells, build/vco/win/old_ss_hot.sp and old_ff_hot.sp):
f_low_mhz = 169.0 (ss_hot) and 176.2 (ff_hot), last edge at 150.7 and 150.3 ns; the rest of each row
as in build/runs/vco5. On the fixed block (build/vco/vco5) the low point is 194-233 MHz at the five
corners.
