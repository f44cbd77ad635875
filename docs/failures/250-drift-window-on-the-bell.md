# 250: the drift window 0.185-0.465 V reached down the flanks of the Kv/f0 bell (bandwidth, attempt 1)

**What failed.** The bandwidth row in the model (`model/main_loop.py` rows() on the model bench's
block runs by hand, working tree of 2026-12-21, snapshot build/model/snap/*_params.json of 06:36):
with vc_monitor's thresholds at 0.349 and 0.877 of vref (0.185 and 0.465 V at tt, 10 % and 90 % of
0.15-0.50 V) the loop may run anywhere in 0.185-0.465 V, and Kv/f0 there is the bell of design
review W3: at tt on the 5.6 GHz band 0.132 /V at 0.466 V against 0.184 /V at 0.291 V. The closed
loop's -3 dB point over the channels, their bands and neighbours, the window's nine vctrl points and
the corner's own R and C ran 7.78-12.29 MHz at tt but 6.46 MHz at ss_hot (a neighbour band at the
window's edge) and 13.27 MHz at ff_cold; with R and C apart (note 221) 4.66-19.63 MHz.

**Cause.** The architecture's Main loop puts the loop in a drift window where the bell is flat
(Kv/f0 within +-4 %), with vc_monitor's thresholds at its edges (W3, W7); the thresholds had stayed
at 10 % and 90 % of the usable range from the first cut. The flat top is about 0.25-0.40 V at tt;
it moves up about 0.6 mV/C with temperature (peak near 0.28 V at 0 C, 0.34 V at 100 C), while the
thresholds follow vref (+0.24 to +0.43 mV/C).

**Fix.** The threshold divider of cgm_bias (Rt1, Rt2a, Rt2b, Rt3; the same 212 kohm and 2.5 uA,
Nms's tap unchanged) now gives 0.4151 and 0.8110 of vref: 0.220-0.431 V at tt, 0.215-0.420 V at
ff_cold, 0.233-0.456 V at ff_hot (blk_cgm_bias, five corners). 0.22-0.43 V is the narrowest window
into which acquisition lands by the band alone (a band spans about 200 mV of vctrl at 43 % overlap,
so the best band's lock point lies within +-100 mV of 0.325 V); a narrower one needs trk placed in
fast mode at acquisition (architecture, W10), which the logic does not do yet. With the window the
centring's T_up shrinks, so the decode's assist step fraction ASSIST_K went from 31 to 46 (12.7-29.9
MHz over the corners, docs/logic.md), and the logic bench's plant took the new thresholds (rtl bench:
0 failures of 51). blk_centring at five corners on it: the centring done 1.70-3.66 us after MULT from
0 V and 1.52-4.50 us from the rail (it was 1.90-4.08 and up to 5.40 us); at ff_cold its operating
point needed a first guess for the thresholds (.nodeset; gmin and source stepping had failed at
gm_pump's ntg).

**Result.** Kv/f0 inside the new window (model bench block runs, build/mblk, five corners):
0.145-0.189 /V at tt, 0.133-0.162 ss_hot, 0.135-0.181 ss_cold, 0.138-0.173 ff_hot, 0.150-0.208
ff_cold: still +-9.7 to +-16.2 % at a corner against the +-4 % share, because the bell's peak moves
with temperature faster than the thresholds do. By the same model on the snapshot, cut to the new
window, with tau_p not following R (the aim of notes 240-243) the -3 dB point runs 7.93-13.33 MHz; with tau_p
following R as now the row still fails (note 221). The bandwidth row's figure is the model bench's
in the sign-off run (README).

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_cgm_bias --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold` (thresholds); `python3 benches/model_blocks.py --corner C`
(Kv/f0 in the window); `signoff sim signoff/flaxlock.toml blk_centring --corner ...` (centring);
`signoff sim signoff/flaxlock.toml rtl --corner tt` (logic).
