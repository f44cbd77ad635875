# flaxlock_ctrl and the model: rules that the parts still to be built must follow

The logic (`rtl/`, flaxlock_ctrl) and the edge-by-edge model (`model/`) are not built yet; they stand
on `signoff/pending`. The flaxlock architecture (Logic, Model) describes them. This page adds the
rules that the second review of the plan (C1–C5 in `docs/review.md`) showed the plan to lack, so that
the parts are built with them. Each rule names the check that must show it.

## C1. Centre vctrl before every coarse decode
At power-up the filter is discharged (vctrl = 0 V), and after trk is exhausted vctrl sits near a rail;
a decode taken there picks the band that reads on target at that vctrl, and the loop locks outside
the usable 0.15–0.50 V, where Kv is not controlled. Rule: before each coarse decode (cold start,
re-acquire, channel change) the sequencer, with the detector's pump off, centres vctrl through the
assist currents and vc_monitor: drive fll_dn until vc_lo is set, drive fll_up and count reference
cycles until vc_hi is set (T_up, from vth_lo to vth_hi), then drive fll_dn for T_up/2. With matched
up and down assist currents this lands at (vth_lo + vth_hi)/2 = 0.325 V whatever C1, C2 and the
current's spread; the decode and the band choice follow, and the FLL closes the rest. The assist
current sets the time this takes (C1 + C2 ≈ 22 pF over 0.28 V: 3 µs at 2 µA, 0.6 µs at 10 µA), which
comes out of the 12 µs cold start; the logic pulses the assist for the FLL's fine steps.
Checks: the model's cold start from vctrl at 0 V and at both rails, every band code; the logic
bench, a decode that waits for the centring.

## C2. Drift tracking must outlast 0–100 °C while locked
With a 50 MHz band step and 30 % overlap a band spans 71 MHz; locked half a step off centre, 11 MHz
is left before the 90 % threshold, and three quarter-step trk cells add 37 MHz only if all start on
the useful side, against 84 MHz of drift at 150 ppm/°C over 100 °C. Rules: trk's starting value is
defined at every acquisition (the middle of its travel, or the end away from the side where vctrl
sits); when trk is exhausted while locked, the controller steps b by one band and re-centres trk in
one slew-limited exchange (which needs the bank's own switching slew-limited like trk's, a change to
the ring to be made with it), never a bare status bit while vctrl runs into the rail.
Checks: the model's locked sweep 0 → 100 → 0 °C at each corner, both ways, phase error ≤ 10 ps,
lol = fail = 0; the ring bench's trk range against the worst drift.

## C3. Direction bits near fs/2 must not decide
6175 and 6575 MHz both alias to 175, 175 and 200 MHz at 375, 400 and 425 MHz; only the directions
at 375 and 425 MHz tell them apart, and those aliases lie 12.5 MHz from fs/2, where one count of
error moves them inside the 10 MHz band in which direction bits are ignored. Rule: the decoder scores
each candidate frequency against the alias values of both windows, using the measured assist step
and its spread, instead of thresholded direction bits; the separation claimed for the table is
recomputed with the ±5 MHz alias error.
Checks: ftlread's case list gains 6175/6575 MHz and 2987.5/3387.5 MHz; the decoder's vectors in the
logic bench.

## C5. Lock only after the phase has settled
q400 quiet for 32 cycles (80 ns) cannot tell a captured loop from a slow beat: a ring 5 MHz off
toggles q400 only every 40 cycles, at the 3 MHz FTL handover every 67, and q400 stays constant for
any phase error within about ±45 ps. Rule: lock rises only after q400 has stayed quiet for about 400
reference cycles (1 µs) with the detector on, on wake as on acquisition.
Checks: the model asserts that the phase error is within ±10 ps whenever lock rises; the logic
bench, q400 toggling every 40 and 67 cycles must not raise lock.

## flaxlock_ctrl as built
`rtl/`, one module a file; top `flaxlock_ctrl`. Registers: `docs/registers.md`. Bench: `benches/rtl.py`
(row logic_bench), with the Verilator harness and plant in `tests/rtl/tb_main.cpp` and the Python
mirror `model/ftl.py`. Figures below name their case of that bench (`python3 benches/rtl.py`, the
logic bench's plant: band table 4.05 GHz + 45-100 MHz steps, Kv 0.8 GHz/V x f/5.6 GHz, assist 3 uA
into 22 pF through R1 = 5 kohm, detector lock-in about 6 MHz, ideal latches).

Modules. `flaxlock_pkg` (state and fail codes, expected aliases a channel), `sync_2ff` (levels:
lock375, lock425, vc_lo, vc_hi into clk_ref), `sync_rst` (reset release in clk375 and clk425),
`alias_cnt` (continuous rising-edge counter of a latch in its own clock, Gray out), `gray_sync`
(Gray-code counter crossing into clk_ref), `sns_decode` with the generated `sns_table_pkg`
(`rtl/gen_sns_table.py`), `band_set`, `fll`, `div_u` (sequential divider), `lock_det`, `drift_trk`,
`regs`, `seq`. A 40 ns tick (16 clk_ref cycles) times every window; the 375/425 MHz counters are
read through gray_sync and never wait on their clocks, so the logic runs on when the multipliers stop.

States and timing (`seq`; parameters in the file, with their reasons):
| state | what | leaves when |
|---|---|---|
| OFF | all enables low | channel write (12-14), run rising, or the measure command |
| BIAS | cgm_bias, ldo: 120 cycles (0.3 us) | timer |
| MULT | ring, out_buffer, ss_pulser, both cp_mult on; trk to mid-travel, trk_fast high; centring (C1): fll_dn to vc_lo (if vc_lo comes within 60 ns, the ramp began below vth_lo: fll_up until vc_lo clears and 600 ns more, then down again), fll_up to vc_hi counting T_up while vc_lo is clear, fll_dn for T_up/2: the count starts on a crossing made by the down current and ends on one made by the up current, so I x R1 cancels (failure notes 070, 074) | centring done and both lock ports high (R6); fail MULT after 16 us, CENTRE after 10 us a ramp |
| DEC | window 1 (8 x 40 ns x m), fll_up for ASSIST cycles (72, 180 ns), one tick, window 2, then sns_decode (0.45 us) while fll_dn steps back | accepted: to BAND; refused: again with m doubled (320, 640, 1280 ns); fail DECODE at m = 4 |
| BAND | band_set: first step by the nominal 72 MHz band step (settled if within 22 MHz), then the secant; a new band settles 80 cycles (0.2 us) in fast mode, then DEC | settled: to FLL; fail REACH if an end band's middle is > 100 MHz from the target |
| FLL | pulses of assist sized by the decode's measured step; errors read on the continuous counters over 4 or 16 windows of 40 ns | |f - N 400 MHz| <= 2.3 MHz (|e| <= 1 count over 640 ns); after 12 readings a new acquisition (twice), then fail FLL |
| DET | pump on, boost 120 cycles, trk_fast low, multipliers still on | lock: q400 quiet 400 cycles and the 375/425 aliases within a count of the channel's over 25 windows; lol (armed after 2 us) or 20 us: a new acquisition (twice), then fail ACQ |
| LOCKED | multipliers off; drift_trk on; lol armed | lol: re-acquire from MULT; standby request: STBY |
| STBY | bias, ldo on; ring, buffer, pulser, pump, multipliers off; b, trk held, vctrl by the pump's high impedance; drift and lol masked | standby request cleared |
| WAKE | ring, buffer, pulser, pump on (from a clk_ref flop: a reference edge), boost 120 cycles; lol masked 800 cycles (2 us) | lock after WAKEQ quiet cycles (400) with the harmonic proven before standby; lol after the mask: re-acquire |
| FAIL | the loop held as it is, multipliers and assist off | a valid channel write, run rising, measure |

Decisions and their reasons:
- Alias counts: rising edges of each latch's output in its own clock; one count over 320 ns is
  3.125 MHz of alias. Windows start and end on the 40 ns tick, in which 375/400/425 MHz run exactly
  15/16/17 cycles, so the crossing's latency is the same at both ends.
- sns_decode (C3): 350 candidates (148 segments between the folds of the three clocks over
  1.5-12 GHz, each with the window-2 segments that a 5-45 MHz step reaches); the score R is twice
  the least worst-case residual of a fit f, f + delta (delta 9.4-40.6 MHz) to the six closed-form
  estimates; accepted when R_best is within 2 x (5 MHz + a count) and R_rival - R_best >= 5.5 MHz,
  a rival being more than 4 entries from the winner (failure note 071). No direction bit is
  thresholded anywhere.
- band_set: the band whose middle is nearest the target, by secant (failure note 072 for the
  nominal first step and the one-band settle).
- fll: e = (n425 - M E425) - (n375 - M E375) counts over M windows, 2 (f - f_t) M 40 ns; valid
  within 25 MHz of the channel (N = 14's 375 MHz alias is 25 MHz from its fold), which the decode's
  first pulse reaches.
- lock_det (C5): 400 quiet q400 cycles with the detector on, after acquisition and (WAKEQ, >= 200)
  after wake; the harmonic proof only while the multipliers run; lol at 2 toggles in a 400-cycle
  window.
- drift_trk (R5, W4): vc_hi (vc_lo) for 8 ticks in a row -> one trk cell on (off), then nothing for
  8000 cycles (20 us, the cell's 5.9-15.3 us ramp); at the end of travel a status bit, no fail; b
  never changes while locked. K = 3 cells, start at mid-travel (1 cell on).

Figures on the logic bench's plant: channel write to lock 10.4 us (N = 14, multipliers locked at
0.5 us: case cold_n14_early), 11.6 and 12.6 us with a multiplier locking at 6 us (cold_n12_late375,
cold_n13_late425), 13.7 us from vctrl = 0.7 V with both at 4 us (cold_n14_late_both: the centring
from the rail takes 6.9 us); vctrl at the first decode within 0.6-7.9 mV of 0.325 V from 0, 0.15,
0.50 and 0.70 V (centre_from_*; +7 mV of it is the 5 % assist mismatch where set); wake to lock
1.0 us after a 2 or 4.5 MHz drift (standby_wake, wake_toggle_then_quiet); decoder vectors 201 of
201 (52.5 MHz steps over 1.5-12 GHz) and 138 of 138 (within 9 MHz of folds) read within 8 MHz;
C3 pairs with +-5 MHz errors: 504 of 512 sign patterns right, 8 refused, 0 wrong; 2650 MHz with all
six aliases 5 MHz high at 8 sample phases: 7 right, 1 refused (case pair_2650_phases, a listed miss:
9037.5 MHz aliases only 12.5 MHz from it at every clock, failure note 071). These are logic
figures on a behavioural plant, not the cold_start or standby_relock rows, which the model judges.
The mirror's comparison was itself checked by hand: with model/ftl.py's alias_count moved one clk_ref
cycle later, the same traces gave 851 differences in 3256 decisions (an earlier build of the bench).

Not built here: C2's band-and-trk exchange while locked (it needs a slew-limited bank in the ring);
trk exhaustion is a status bit, and lol re-acquires once the phase slips. pump_en (gm_pump's en)
is the detector's enable; the assists work while it is low (gm_pump's header), so the FTL runs with
the detector off and ss_pulser on (lat400 clocks q400's latch).
