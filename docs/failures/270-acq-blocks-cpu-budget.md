# 270 acquisition block runs: 517 CPU-seconds a corner against a budget of 120

**What failed.** The acquisition plant's block runs (`benches/model_acq_blocks.py`: the band table
at every band code and five vctrl levels, the trk steps and f(line), five temperatures, standby
leakage, assist, vc_monitor's trips) have a budget of 120 CPU-seconds a corner. By hand at tt
(`python3 benches/model_acq_blocks.py --corner tt --base build/base/tt/params.json --out build/acqb/tt`,
working tree of 2026-12-21) they took 517 CPU-seconds (acq_cpu_s): 443 for the oscillator runs
(190 ns simulated), 73 for the DC runs and the stopped-ring trk lines.

**Cause.** The oscillator deck (cgm_bias, ldo, ring, out_buffer: 167 BSIM-CMG devices) costs about
7 ms a time point at the 3.5 ps step that model_blocks uses, 2.0 to 2.6 CPU-seconds a simulated ns
on this machine (the ring alone on an ideal vreg: 1.06). The same rate shows in model_blocks itself:
709 CPU-seconds at tt in build/base/tt, where its docstring's timing says 158-200. The band table
alone is 160 points of at least 1.5 ring periods (0.44 ns) plus 0.2 ns after each band step and
0.9 ns after each of the 16 vctrl steps: 123 ns, about 280 CPU-seconds.

Tried: a larger time step. Band 14 at 0.325 V, tt: 5.2048 GHz at 3.5 ps, 5.1978 at 5 ps (-7 MHz),
5.1845 at 7 ps (-20 MHz), 1.5 and 1.2 CPU-seconds a ns against 2.15: the error grows as the step
squared (0.55 MHz/ps^2), so a coarser table would not agree with model_blocks's 3.5 ps curves
(scratch runs, build/acqb/scratch). The same fit puts model_blocks's 3.5 ps frequencies about 6.7 MHz
(0.13 %) below the step-to-zero limit. The ring alone on an ideal vreg halves the cost but drops the
ldo and out_buffer that the table is asked to hold.

**Fix.** Within the budget, none found. What cuts the cost without losing what the runs are asked
for: one band-table transient for each value of b4 b3 (no 3.5 ns tails inside a run), windows of 1.5
periods read by the median of their periods (failure note 271), the DC leakage in two small decks
(failure note 273), vc_monitor and gm_pump's leakage once for the three channels (nsel moves it by
0.2 pA or less). Open: the lead chooses between the budget and the runs' content.

**Run that shows it.** build/acqb/tt (acq_cpu_s = 517, acq_cpu_osc_s = 443, acq_cpu_dc_s = 73).

**Final layout.** With every oscillator run read 6 ns after its operating point (failure note 274)
the runs simulate about 290 ns of the oscillator a corner: by hand on the working tree of 2026-12-21
(12:09-12:45 UTC), ss_cold 729 CPU-seconds (oscillator 679, DC and trk lines 50), ff_cold 564 (531,
33), build/acqb/ss_cold and build/acqb/ff_cold; model_blocks took 489 and 441 there (mblk_cpu_s).
