# 120 ring: trk cells on the varactor's bias cannot carry the locked drift

**What failed.** The first trk cells were three resistor pull-downs on vb, the fixed varactor's
gate bias (ring_rtrk against ring_rtop from vreg). They gave 37/29/22 MHz at band_5g6, tt, and the
steps shrank with each cell (blk_ring). The design review's W4 asks for enough cells to hold the
worst locked drift from 0 to 100 C from mid-travel, with one to spare each way. The measured drift
at a fixed band, trk and vctrl is up to +109.4 MHz (ss, the 5.6 GHz channel's band picked at 0 C)
and -69.6 MHz (ff, the 4.8 GHz channel's band picked at 100 C): at about 25 MHz a cell, five cells
each way and a spare, 2 x (109 + 25) = 270 MHz of travel in all. With vb forced from 0.53 V down
to 0.45, 0.35, 0.25, 0.15 and 0.05 V (band 19, vctrl 0.325 V, tt, ideal vreg) the ring ran at
5.605, 5.671, 5.733, 5.758, 5.760 and 5.760 GHz: the whole of vb's travel moves the ring by 155
MHz, and below 0.35 V by 27 MHz.

**Cause.** A trk cell on vb moves only the fixed varactor, and only along its C-V bell: lowering
vb by 0.2 V is the same as raising vctrl by 0.2 V for that varactor, which is then past its
steepest point (failure note 016) and soon saturated. The varactor as a whole spans about 1.5 to 2
band steps over 0.35 V of vctrl, and the loop needs its own room inside the drift window. Resistor
pull-downs also give shrinking steps (vb = vreg / (1 + n Rtop / Rtrk)).

**Fix.** The trk cells are capacitors of the bank's kind on stage 2 (150 fins a node a cell), each
switched by its own line through an RC divider; their steps stay within +-7 % of each other over the
whole travel and track the band step at every band and corner, as the bank's bits do. K = 12 from
the drift measured on the new ring (+125.4 MHz at ss, 5.6 GHz; -72.1 MHz at ff, 4.8 GHz) and its
steps there (the ring's header, trk). The varactor's bias is vreg.

**Runs that show it.** Scratch deck of the previous ring with vb forced by a source, tt (not
committed); the drift: scratch runs of benches/tuning.py's sweep and drift transients at 0, 25, 50,
75 and 100 C for ss and ff, bands picked at 0 C and at 100 C (not committed); the new cells:
`signoff sim signoff/flaxlock.toml blk_ring --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`
(trk_step01_mhz .. trk_step12_mhz, trk_travel_mhz).
