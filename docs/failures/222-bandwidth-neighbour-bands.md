# 222: the bandwidth row out of 7–13 MHz at ss_hot and ff_cold even at the corner's R and C

**What failed.** The model's bandwidth over the gain set (model/main_loop.py, rows()), on the model
bench's block and noise runs by hand at five corners (benches/model_blocks.py, model_noise.py;
working tree of 2026-12-21; snapshot build/model/snap/<corner>_params.json of 06:36, rows in
build/model/snap/rows.txt), −3 dB in MHz:

| corner | own band, corner's R, C | + neighbour bands | own band, R, C apart | whole set |
|---|---|---|---|---|
| tt | 8.22–11.87 | 7.78–12.29 | 6.68–14.28 | 6.34–14.79 |
| ss_hot | 7.20–10.40 | **6.46**–10.78 | 5.10–10.44 | 4.66–10.84 |
| ss_cold | 7.48–11.21 | 7.29–11.54 | 5.26–11.29 | 5.15–11.64 |
| ff_hot | 7.53–10.60 | 7.53–10.87 | 7.14–15.69 | 7.14–16.11 |
| ff_cold | 8.46–**13.27** | 8.46–13.27 | 8.14–19.63 | 8.14–19.63 |

Phase margin stays ≥ 50.3° everywhere (ss_hot); in boost it falls to 39.2° (ff_cold, R ×1.2).

**Cause.** Three. At ff_cold the channel's own band reaches Kv/f0 0.207 /V (N = 12, band 3 at
0.283 V, 2 MHz from N·f_ref): the window's Kv/f0 spread on the own bands is 0.127–0.207 /V there,
far wider than W7's ±4 % (docs/failures/016, the varactor's bell). At ss_hot the neighbour band
at the window's low edge has Kv/f0 0.105 /V (N = 14, band 25 at 0.194 V, 189 MHz below N·f_ref at
trk's mid-travel). And with R apart from C the loop gain goes as R (docs/failures/221), which alone
takes every corner out.

**Fix.** Not made here (model/ only). Open for the design: whether the set counts a neighbour band at every
vctrl of the window, or only where trk can hold the loop at N·f_ref (trk's twelve cells reach
about ±150 MHz from mid-travel, docs/blocks.md), is the architecture's "every vctrl at which the loop
may run" (W7); the model follows the issue and counts them all. The ways to a narrower spread are
those of W3 and docs/failures/016 (a flatter varactor, or a narrower window) and of note 221 (a
loop gain that does not follow R).

**Run that shows it.** `python3 model/main_loop.py build/model/snap/<corner>_params.json` at each
corner (its last four lines are the table's columns); not a sign-off run.
