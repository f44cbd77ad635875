# 030 cgm_bias: gm*Rb of the plain beta multiplier moved +-4 % over the corners

**What failed.** The first constant-gm core was the textbook beta multiplier (nmos_rvt 1x and 8x,
Rb, a PMOS mirror with one diode). gm*Rb of the reference device, which the loop's Gm*R1 budget
(flaxlock architecture, Main loop: +-3 % for the whole of Gm*R1) needs nearly fixed, spread from
1.90 (ss_cold) to 2.06 (ff_hot) at 0.25 uA/fin, and from 1.05 to 1.16 at 2.5 uA/fin. Scratch decks
(operating point at the five corners), not committed.

**Cause.** Three effects, all from the supply: the PMOS mirror's two devices sat at different Vsd
(one a diode at Vsg, the other at vdd - Vgs(Nn1)), which moves the current ratio by 1-5 %; the 8x
device's drain sat 40-110 mV away from the 1x device's, and drain-induced barrier lowering shifted
the difference of their Vgs by a few mV of a 55-75 mV total; and at 2.5 uA/fin the reference device
was in moderate inversion, where gm*R depends on the inversion level, which moves with mobility and
temperature.

**Fix.** Weak inversion (0.25 uA/fin, K = 8, so gm*Rb -> ln 8 free of n, UT and mobility) and a
small amplifier that drives both PMOS gates and holds the 8x device's drain at the 1x device's drain:
both PMOS now see the same Vsd and the two NMOS nearly the same Vds.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_cgm_bias --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`: gm_rb = 1.9047 / 1.8940 / 1.9045 / 1.8896 / 1.9031 (+-0.4 %).
