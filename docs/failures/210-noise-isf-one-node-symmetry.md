# 210 model noise: one kicked node's ISF, shifted to the other stages, under-read the ring's noise

**What failed.** The first cut of `benches/model_noise.py` kicked only the true ring's node p1 (32
phases at 2 fC, 16 at 4 fC) and gave the other five stage outputs p1's phase shift per unit charge,
g(theta) = dphi/dq, shifted by their lag behind p1 ("by symmetry the others"). At tt (band 18,
vctrl 0.364 V, vreg 0.5305 V) it printed ring_pn_dbc_at_1mhz = -91.55 and ring_fom_db = -162.64
(build/mnoise/tt2).

**Cause.** The three stages are not alike: p2 carries b2's four bank units and the twelve trk cells,
outp b1's two, p1 b0's 0.87 (blocks/ring.sp). Their capacitances at the bias points are 161-233 fF
(p1), 236-413 fF (p2) and 210-264 fF (outp) (build/mnoise/tt3/noise_ring.txt). Kicked themselves,
p2 and outp move the phase more per coulomb than p1 does, not less: the rms of g is 4.35 and 4.58
rad/pC against p1's 4.06 (Gamma_rms 0.703, 0.537, 0.403 with q_max 162, 117, 99 fC). The ring's
phase depends on its whole charge state, so a heavier node's kick is not diluted by its own
capacitance alone.

**Fix.** Kick all three stage outputs of the true ring in the one transient: 14 phases a node at
2 fC and 7 at 4 fC on p1 (49 kicks); each node's g from its own kicks (6 harmonics: 1.2 % from a
32-phase fit at tt), the complement ring's nodes from their twin. ring_pn_dbc_at_1mhz -91.10,
ring_fom_db -162.19 at tt: 0.45 dB more noise than the shifted-p1 estimate.

**Run that shows it.** `python3 benches/model_noise.py --corner tt --band 18 --vctrl 0.364 --out
build/mnoise/tt3` (working tree of 2026-12-21): isf_gamma_rms_p1/p2/outp, isf_qmax_*_fc.
