# 221: the loop gain goes as R, so R ±20 % apart from C takes the bandwidth out of 7–13 MHz

**What failed.** The model's bandwidth row (`model/main_loop.py` rows(), R and C at ×0.8/×1/×1.2 of
nominal apart at each corner) on the model bench's block and noise runs by hand at tt, working tree
of 2026-12-21 (snapshot build/model/snap/tt_params.json of 06:36; its rows in
build/model/snap/rows.txt): −3 dB 6.34–14.79 MHz over the three channels, their bands and
neighbours, the drift window's nine vctrl points and R, C apart, against 7–13 MHz. By R: 6.34–10.04
MHz at R ×0.8, 7.73–12.32 at ×1, 9.28–14.79 at ×1.2. The least margin 55.8°, in boost 45.0° at
R ×1.2 (the architecture's boost aim is ≥ 49°). The other corners: note 222.

**Cause.** The architecture's gain budget counts Gm·τp·R1 as ±6 % with "rfac cancels": Gm goes as
1/R (gm_pump's degeneration resistor and cgm_bias's constant-gm resistor, R1's kind), so Gm·R1
holds. But τp is ss_pulser's R·C·ln2 delay with a resistor of R1's kind on MOS capacitors that do
not follow cfac (blocks/ss_pulser.sp's header), so τp goes as R and so does Gm·R1·τp, the loop
gain. Over the five paired corners this was hidden: the PMOS capacitors' threshold moves against
rfac there (τp 179–221 ps for rfac 0.8–1.2), but R can move without the transistors, and the
specification asks the rows with R and C apart. Reading R1 alone (Gm and τp as measured) gives the
same: 6.34–14.78 MHz. Only Gm following R while τp does not (a pulser resistor that would not be
R1's kind) keeps 7.72–12.41 MHz: that is not the netlists.

**Fix.** Not made here (model/ only; the blocks are not this note's author's): the pump's charge
per cycle, Gm·τp, must go as 1/R so that Gm·R1·τp holds, which τp ∝ R with Gm ∝ 1/R does not.
Ways for the owners of ss_pulser and gm_pump: a pump window that does not follow R (a delay of
devices and MOS capacitors only, or one counted in ring periods, τp = k/f0, which would also hold
S·τp over the channels as S goes as f0), or a Gm that goes as 1/R². Until then the model scales
Gm as 1/R and τp as R from the corner's own rfac (R_TYPE_FOLLOWS in model/main_loop.py); a block
run of ss_pulser and gm_pump at rfac ×0.8 and ×1.2 at each corner would replace that scaling by
measurement.

**Run that shows it.** `python3 model/main_loop.py build/model/snap/tt_params.json` (the block runs
of build/mblk/tt with the noise runs of build/mnoise/c1/tt, by hand; not a sign-off run).
