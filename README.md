# flaxlock

flaxlock is a clock IP for the PHY of a wide stacked-memory interface on an accelerator die: a
sub-sampling ring PLL that gives 4.8, 5.2 and 5.6 GHz (harmonics 12 to 14 of a 400 MHz reference)
with no divider at the oscillator's rate, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to
100 °C, pre-layout. A pulsed sub-sampling detector drives a constant-gm transconductance pump into
an RC filter; a PMOS regulator feeds a three-stage inverter ring with a 5-bit capacitor bank and a
MOS varactor; a differential buffer delivers the clock. Acquisition is to use a frequency-tracking
loop of three sense-amplifier latches at 375, 400 and 425 MHz and a symmetrical-number-system
decoder; the latches and the multipliers that clock them are built, the decoder and the rest of the
logic are not yet (see `signoff/pending`).

```
 ref 400M ─► ss_pulser ─smp_pulse─► ss_sampler ─vsp/vsn─► gm_pump ─► loop_filter ─vctrl──┬───────┐
               │ pump_pulse (τp, 2τp in boost) ───────────────┘  ▲ fll_up/dn, nsel      │   vc_monitor
               │ lat400 (ref + 45 ps)                            │                      │
 vdd ► cgm_bias ► ldo ─vreg─► ring (3-stage pseudo-diff; b[4:0], trk[2:0], varactor) ◄──┘
                                 └─► out_buffer ─► ckp/ckn (PHY); smp tap (sine-like); latch tap
 ref ► ref_div16 ─25M─► cp_mult ×15 ─375M,lock─┐
                    └─► cp_mult ×17 ─425M,lock─┼─► sa_latch ×3 ─► q375 q400 q425 ─► flaxlock_ctrl (not built)
                                   lat400 ─────┘
```

## Results

RESULTS_TABLE

## Set-up on a fresh machine: two commands
```
make lock   # the whole transistor loop at tt, locking at 5.6 GHz: its figures and docs/plots/lock_tt.png
make test   # signoff run signoff/flaxlock.toml, then the list of what is not met or not built yet
```
`make lock` makes a Python venv in `build/venv` with numpy and matplotlib from PyPI for the plot, then
runs the loop bench through `signoff sim`; it takes about 8 minutes on one core. `make test` is the
README's test command and what CI runs (`.ci/run`, which first installs what is missing).

## What it needs
- `signoff`, the tested sign-off command of this machine (`signoff help`): the project's sign-off.
  It compares the locked limits, runs every bench at every corner and judges the rows. Its last line
  is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
  is on `signoff/pending`; it is not a sign-off.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk`): models
  `asap7/models/ngspice/7nm_{TT,SS,FF}.pm` with `asap7/models/osdi/bsimcmg.osdi`, and the kit's cell
  netlists for the flip-flops of ref_div16 and cp_mult.
- Python 3 with numpy (the command benches), GNU Make; matplotlib for the plots (in the venv).

## The project
| place | what |
|---|---|
| `blocks/` | one hand-written subcircuit a file, each device with the reason for its size; `wire_1x.sp`/`wire_2x.sp` set `{cw}` |
| `benches/tuning.py`, `benches/loop.py` | the sign-off command benches (shared pieces in `benches/pll.py`) |
| `benches/blocks/` | a deck per block, printing its figures against its budget (`make blocks`, or `signoff sim signoff/flaxlock.toml blk_NAME --corner tt`) |
| `benches/behav/` | behavioural views of the eight main-loop blocks and the phase-step fit (`make behav`) |
| `model/loop_gain.py` | the main loop's linear gain, the arithmetic behind `docs/loop.md` |
| `signoff/` | `flaxlock.toml` (cells, benches, the planted fault), the locked `flaxlock.limits.toml`, `pending` |
| `tests/faults/` | the planted fault: a patch that swaps vsp and vsn at gm_pump's input, which must fail lock_tt |
| `docs/` | `loop.md` (the loop's equations and values), `blocks.md` (each block's figures), `review.md` (the review findings and their state), `interfaces.md` (levels between blocks), `logic.md` (rules for the logic and model still to be built), `failures/` (a note per design failure), `plots/` |
| `rtl/` | empty: the logic is not built yet |

Other targets: `make channels` (the loop at 4.8 and 5.2 GHz, tt), `make blocks`, `make behav`,
`make plots` (tuning curves at ss_hot, tt and ff_cold).

## CI
`.ci/run` installs what the project uses that is missing (make, python3 from Debian, numpy from PyPI),
checks that ngspice, signoff and the kit are there, and runs `make test`; it fails on SIGNOFF FAIL or
ERROR and passes on SIGNOFF OPEN. CI_TIME
