# 010 ring: supply sensitivity against temperature coefficient of the core's threshold flavour

**What failed.** The first core, rvt main inverters with slvt cross-coupling (240/300 fins, bank and
varactor sized for 4-7 GHz), had Kvdd = 20 GHz/V at code 16 (4.45 GHz), Kvdd/f0 = 4.5 /V: about 25
GHz/V at 5.6 GHz against the ring's 12 GHz/V (flaxlock architecture, Main loop budget table). An lvt
core gave Kvdd/f0 = 2.9 /V (10.5 / 15.6 / 23.3 GHz/V at codes 0 / 16 / 31), still about 16 GHz/V at
5.6 GHz. Scratch decks, tt, vreg 0.51 and 0.55 V with the varactor bias following vreg.

**Cause.** An inverter ring on a regulated 0.53 V has d ln f / d ln V = d ln I / d ln V - 1 - the
capacitors' swing dependence; I ~ (V - Vt)^a makes it grow as the threshold rises. The same
threshold sets the temperature coefficient: near its zero-TC point (rvt at 0.53 V) the ring is flat
with temperature (+139 ppm/C at code 16, tt, 0 to 100 C) but steep with supply; far above it (slvt)
the reverse. Measured pairs (Kvdd/f0, TC): rvt main 4.5 /V, +139 ppm/C; lvt 2.9 /V, -358 ppm/C; nmos
slvt + pmos lvt 2.3 /V, -432 ppm/C; slvt 1.8 /V, -629 ppm/C. With a flat vreg no threshold flavour
meets both 12 GHz/V at 5.6 GHz (2.1 /V) and the 150 ppm/C that the standby relock allots ring and
ldo together (flaxlock architecture, Main loop).

**Fix (partial).** The core is slvt (main and cross-coupling): Kvdd at band_5g6 is 10.4 GHz/V at tt,
11.1 at ss_hot, 12.5 at ss_cold (4 % over) 7.9 at ff_hot and 9.1 at ff_cold (blk_ring, ideal vreg).
The temperature coefficient stays open: -510 to -600 ppm/C over the bands that serve 4.5-5.9 GHz
(blk_ring, ss_hot against ss_cold and ff_hot against ff_cold, vctrl 0.325 V), 15-17 MHz of wake
error for 5 C at 5.6 GHz against about 5 MHz of lock-in. Tried and rejected: a starved footer (rvt,
gate at a fixed 0.35 V) gave +75 ppm/C and a lower Kvdd, but its gate is a 17 GHz/V node that would
need a bias quieter than 1 nV/rtHz at 1 MHz and settled within the 4 us cold start; the ring has no
such port. What would close it: a vreg that rises about 0.3 mV/C (from cgm_bias's vref; about 6 %
over 0-100 C, outside vreg's +-3 %), a temperature-tracking varactor bias (it would need about -5
mV/C), or a relock budget in which the frequency-tracking loop takes the 5 C drift.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_ring --corner tt,ss_hot`:
kvdd_ghz_per_v; the temperature coefficient from f_bNN_v0325_ghz of the same band at ss_hot and
ss_cold (and ff_hot, ff_cold).
