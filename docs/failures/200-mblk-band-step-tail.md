# 200 model bench's block runs: a band step inside one transient leaves a tail of several ns

**What failed.** The first band search of `benches/model_blocks.py` stepped the band code 0..31 in one
transient, 0.7 ns a band, frequency from the last 0.55 ns, vctrl at 0.325 V. At tt it read band 8 at
4.7756 GHz, where the same band run from its own operating point gives 4.7501 GHz (+0.54 %), and so
picked band 8 for 4.8 GHz where band 9 is nearer the window's middle (4.8204 GHz); at ff_cold it
picked band 2 for 4.8 GHz where 3 is nearer. The first layout of the f(vctrl) sweep (band - 1, band + 1
and band in one transient, 0.8 ns a neighbour point) had the same steps inside its measured windows.

**Cause.** The varactor segments switched with the bank's two upper bits (b3, b4) settle with a time
constant of about 1 ns after a step; the lower bits settle within 0.1 ns. Scratch runs at tt (ring,
ldo, cgm_bias, out_buffer; vctrl 0.325 V; frequency over 0.5 ns windows after the step): 16 to 15
read +2.0 %, +0.70 %, +0.43 %, +0.22 %, +0.09 %, +0.04 % of the settled value in the six windows from
the step; 7 to 8 +0.37 % 0.5-1 ns after it, 8 to 7 -0.16 %; 9 to 8 and 10 to 8 within 0.02 % from
the first window. A 35 mV vctrl step inside a band settles within 0.4 ns.

**Fix.** The band search adds 3.5 ns after each step that changes b3 or b4 (0.65 ns a band
otherwise) and holds vctrl at the drift window's middle, (vth_lo + vth_hi) / 2, read from cgm_bias by
the source; each band of the f(vctrl) sweep is a transient of its own from its operating point; the
band picked by the search is checked on the sweeps at the window's middle. With the fix the search
reads band 8 at tt at 4.7503 GHz and bands 2 and 3 at ff_cold within 0.02 % of their sweeps.

**Run that shows it.** `python3 benches/model_blocks.py --corner tt` (band_n12 = 9); the step
tails are from scratch decks (build/mblk, working tree of 2026-12-21), not committed.

Not checked: the tuning bench's range transient also steps the band code at a fixed vctrl, 0.85 ns
a point, and may carry the same tail at the b3 and b4 steps.
