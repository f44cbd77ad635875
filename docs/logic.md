# flaxlock_ctrl and the model: rules that the parts still to be built must follow

The logic (`rtl/`, flaxlock_ctrl) is built (below, "flaxlock_ctrl as built"); the edge-by-edge model
(`model/`) is not built yet and stands on `signoff/pending`. The flaxlock architecture (Logic, Model)
describes them. This page adds the rules that the second review of the plan (C1–C5 in
`docs/review.md`) showed the plan to lack, so that the parts are built with them. Each rule names the
check that must show it.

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
is left before the 90 % threshold, and the first cut's three quarter-step trk cells added 37 MHz only if all started on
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
mirror `model/ftl.py`; the same bench compiles `rtl/` in Icarus 13 (`iverilog -g2012`) for the reset
test, `tests/rtl/tb_reset.sv` (case reset_icarus: reset asserted and released with the three clocks
running and every other input at 0, every output checked for an x or z bit at each clk_ref edge for
1 µs; by hand 0 unknown in 400 edges, failure note 319). The decoder's tables are functions of the
entry's index, as Icarus takes no unpacked array parameter. Figures below name their case of that bench (`python3 benches/rtl.py`, the
logic bench's plant at tt unless a case names a corner: band table 4.08 GHz + 45-100 MHz steps,
Kv/f0 0.1525 /V, gm_pump's assist 5.56 uA up and 5.74 uA down into 22.3 pF through R1 = 5 kohm
(vctrl = C1 + I R1 C1/(C1 + C2) while it flows), vc_monitor at 0.1850/0.4651 V; the other corners'
pump, filter, thresholds, Kv/f0 and band 0 from the block figures; a detector that captures
whichever harmonic of 400 MHz lies within its 6 MHz lock-in; the pump's and the varactor's
saturation at 0.50 V; the ring restarted at a seeded phase and delay; ideal latches; below, "The
logic bench's plant (L3)").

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
| BIAS | cgm_bias, ldo: 200 cycles (0.5 us) | timer |
| MULT | ring, out_buffer, ss_pulser, both cp_mult on; b at the channel's BAND0 (10, 15, 19 for N = 12, 13, 14; set as the acquisition starts, in BIAS on a cold start; below, band_set), trk to mid-travel, trk_fast high; centring (C1): fll_dn to vc_lo (if vc_lo comes within 60 ns, the ramp began below vth_lo: fll_up until vc_lo clears and 400 ns more, then down again: failure note 152), fll_up to vc_hi counting T_up while vc_lo is clear, fll_dn for T_up/2 + 8 cycles: the count starts on a crossing made by the down current and ends on one made by the up current, so I x R1 cancels (failure notes 070, 074), and the 8 cycles (20 ns) take off the monitor's mean lag (failure note 130); T_up is kept (register TUP) and the decode's step length taken from it | centring done and both lock ports high (R6); fail MULT after 16 us, CENTRE after 10 us a ramp |
| DEC | window 1 (8 x 40 ns x m), fll_up for floor(T_up x ASSIST / 256) cycles (ASSIST = 46: 18-79 cycles over the corners, below), one tick, window 2, then sns_decode (0.45 us) while fll_dn steps back; if refused, fll_dn for 4 x ASSIST cycles, one tick, a third window, sns_decode on table B (0.55 us) while fll_up steps back up (failure note 150) | accepted: to BAND; both refused: again with m doubled (320, 640, 1280 ns); fail DECODE at m = 4 |
| BAND | band_set: first step by a band step of the channel and direction (up 62/74/87, down 93/108/124 MHz for N = 12/13/14; settled if within 22 MHz), then the secant; a new band settles 80 cycles (0.2 us) in fast mode, then DEC | settled: to FLL; fail REACH if an end band's middle is > 100 MHz from the target |
| FLL | pulses of assist sized by the decode's measured step; errors read on the continuous counters over 4, 8 or 16 windows of 40 ns | |f - N 400 MHz| < 3.1 MHz (|e| <= 2 counts over 640 ns; failure note 281); after 12 readings a new acquisition (twice), then fail FLL |
| DET | pump on, boost 120 cycles, trk_fast low, multipliers still on | lock: q400 quiet 400 cycles and the 375/425 aliases' running counts within 4 counts of the channel's over 25 windows (L4); lol (after 2 us: two q400 toggles within 1 us) or 20 us: a new acquisition (twice), then fail ACQ |
| LOCKED | multipliers off; drift_trk on; lol armed: one q400 toggle is a lol (L2) | lol: re-acquire from MULT; standby request: STBY |
| STBY | bias, ldo on; ring, buffer, pulser, pump, multipliers off; b, trk held, vctrl by the pump's high impedance; drift and lol masked | standby request cleared |
| WAKE | ring, buffer, pulser, pump on (from a clk_ref flop: a reference edge), boost 120 cycles; lol masked 800 cycles (2 us) | lock after WAKEQ quiet cycles (400) with the harmonic proven before standby; lol after the mask (two q400 toggles within 1 us): re-acquire |
| FAIL | the loop held as it is, multipliers and assist off | a valid channel write, run rising, measure |

Decisions and their reasons:
- Alias counts: rising edges of each latch's output in its own clock; one count over 320 ns is
  3.125 MHz of alias. Windows start and end on the 40 ns tick, in which 375/400/425 MHz run exactly
  15/16/17 cycles, so the crossing's latency is the same at both ends.
- sns_decode (C3): 350 candidates (148 segments between the folds of the three clocks over
  1.5-12 GHz, each with the window-2 segments that a 5-45 MHz step reaches); the score R is twice
  the least worst-case residual of a fit f, f + delta (delta 9.4-40.6 MHz) to the six closed-form
  estimates; accepted when R_best is within 2 x (5 MHz + a count), R_rival - R_best >= 5.5 MHz,
  and the rival does not itself fit within 2 x (5 MHz + a count), a rival being more than 4 entries
  from the winner (failure notes 071, 154: a rival that fits as well as the truth may is another
  reading of the same counts, so the read goes to the third window). No direction bit is
  thresholded anywhere. When the two windows' read is refused, a third window 4 assist steps down
  (54-116 MHz over the corners) is read against window 1 on a second table (sns_table_b, 438
  candidates, step 43.75-125 MHz) with the same scoring and the first two tests of the acceptance
  (the rival-fit test there refused more reads and removed no wrong one: failure note 154); the
  read is window 1's. It parts frequencies whose aliases differ by 12.5 MHz with the same slopes at
  all three clocks, such as 2650 and 9037.5 MHz, by the folds that one of them crosses within the
  step and the other does not (failure note 150). With an assist step of 13.5-16 MHz and some
  +-5 MHz error patterns the two windows read 9575 MHz (outside the ring's reach) as 3170 or 3180 MHz,
  whose aliases fit the counts better than the truth's (failure note 153); the rival-fit test above
  refuses that read and the third window reads it right (failure note 154, case
  decode_9575_small_step).
- The acquisition's plausibility window (seq.sv's F_LO_Q, F_HI_Q: 3.0-9.6 GHz; failure note 315): in
  an acquisition, seq refuses a decode whose read (f_q, or f_q + dstep_q after the third window)
  lies outside what the ring can make, and goes on as for any refusal (the third window, then longer
  windows). The ring spans 3.684-8.792 GHz over the five corners and every band, vctrl 0.15-0.50 V
  (tuning), and a decode reads it with vctrl centred; the window leaves 18 % below (room for the
  doubled wire, not run, which only slows the ring) and 9 % above (ff_hot's band 31 runs at
  8.55 GHz with vctrl centred, so a window to 8.5 GHz would refuse the ring). sns_decode is
  unchanged: its table over 1.5-12 GHz, its tolerance and its margin, so C3's and R13's reasoning
  holds for every read inside the window, where every decode of the ring falls; the window only
  refuses, it never changes a read. The measure command is exempt: it reads the decoder's whole
  1.5-12 GHz for test and characterisation (the decoder vectors, C3's pairs at 2650 and 2987.5 MHz,
  decode_9575_small_step; ftl_read drives sns_decode itself). Why: a latch whose alias sits within a
  few hundred kHz of a fold reads its own noise (failure note 283), and a far candidate can then fit
  the counts within the tolerance and the margin: at ss_hot a first decode of a ring at 4653 MHz was
  accepted as 10650 MHz, band_set went to band 31 and the cold start took 15.92 us (failure note
  307). With the window, that read is refused and the third window reads it right (lock at 10.92 us);
  in the cold-start model (384 cold starts a corner on build/acq/CORNER/p.json; by hand,
  build/dec/gate/CORNER/rows.out) coldstart_us is 14.44 / 12.68 / 11.92 / 12.88 us at ss_hot /
  ss_cold / tt / ff_hot, no read outside the window accepted, 1 read refused by the window (ss_hot);
  what remains past 12 us at ss_hot is two N = 14 starts with two refusals each at a fold, and at
  ss_cold and ff_hot the one nominal first step (failure notes 306, 317). Reads 8.2-8.6 MHz off
  where one clock sits at a fold are still accepted, one a corner at most, and harmless (failure
  note 316). The mirror (model/seq.py) applies the same window from seq.sv's parameters; the
  register DECSTAT's accepted bit is the decoder's own.
- band_set: the band whose middle is nearest the target, by secant (failure note 072 for the
  nominal first step and the one-band settle). Each acquisition (channel write, run rising, a
  re-acquisition after lol or a failed handover) starts with b at the channel's BAND0 (seq.sv's
  BAND0_N12/N13/N14 = 10, 15, 19), the middle of the five corners' bands for the channel (tuning:
  9/14/18 at tt, 17/22/26 at ss_hot and ss_cold, 3/8/12 at ff_hot, 3/8/13 at ff_cold), so the
  first decode is at most 7 bands from the channel's band at any corner and a cold start is the
  same from any code b held. From the top codes, where the ring's bands lie up to about 120 MHz
  apart, the first step by one nominal 72 MHz band step overshot by several bands and the secant
  needed two more decodes: in the cold-start model at tt on the measured parameters, 49 of 384 cold
  starts took four decodes, 48 of them from codes 26-31, and every cold start past 12 us not held
  up in FLL had four (failure note 282). The start band is a parameter table, not a register: the
  map has no free address, and no use needs another start. The measure command keeps b, so it
  decodes the band b holds (16 after reset).
  From BAND0 the first step crosses up to 7 bands: up on a slow ring (ss), where those bands lie
  62-95 MHz apart, down on a fast one (ff), 81-121 MHz. There one step of 72 MHz lands up to 2 bands
  off and a third decode follows (failure note 306). The first step is therefore taken by a band
  step of the channel and direction (band_set.sv: up 62/74/87 MHz, down 93/108/124 MHz for N = 12,
  13, 14), which lands within a band at every corner; it puts more last decodes on the channel's own
  band, where failure note 283's refusals meet them (at ss_hot 18 refusals of 384 cold starts
  against 10), and at ss_hot one more read 8.6 MHz off is accepted (harmless, note 316), but the
  worst cold start is lower or equal at every corner (failure note 317: with the read window,
  ss_hot 14.04 against 14.44 us, ss_cold 11.24 against 12.68, tt 11.92 both, ff_hot 11.04 against
  12.88; build/dec/table and build/dec/gate).
  Both changes in the cold-start model in memory (model/acquire.py's 384 cold starts a corner on
  the acquisition parameters, build/logic/exp_CORNER_s72.out, ss_cold's exp_ss_cold_band0.out):
  coldstart_us 11.92 at tt (0 past 12 us), 12.68 at ss_cold (32, every N = 14 start with three
  decodes), 12.88 at ff_hot (3), 15.92 at ss_hot (3: a first decode on band 15 read a ring at
  4653 MHz as 10650 MHz, failure note 307); with the first step of note 306, 11.92, 11.24, 11.04
  and 15.92 us.
- fll: e = (n425 - M E425) - (n375 - M E375) counts over M windows, 2 (f - f_t) M 40 ns; valid
  within 25 MHz of the channel (N = 14's 375 MHz alias is 25 MHz from its fold), which the decode's
  first pulse reaches. Done at M = 16 (640 ns) when |e| <= 2 (fll.sv's DONE_E): each counter's
  reading is good to one count, so |f - N 400 MHz| < (2 + 2) x 12.5/16 = 3.1 MHz at the handover,
  inside design review R8's 5 MHz (0.65 of the weakest lock-in); the architecture's FLL line says
  3 MHz. With |e| <= 1, a ring 0.8-1.2 MHz off read +2 counts on a window phase that repeats, the
  pulse for 2 counts (1.56 MHz) took it to the mirror error, which read -2, and so on: a limit
  cycle left only by the counts' slow drift, 0.7 us an evaluation. In the cold-start model at tt
  on the measured parameters it set the worst cold start (20.8 us: twelve evaluations, fail FLL and
  a re-acquisition); with |e| <= 2 the same 384 cold starts spent at most 2.58 us in FLL with no
  FLL failure and handed over within 2.44 MHz (failure note 281, build/acq/tt/fix_fll.out).
- lock_det (C5, L2, L4): 400 quiet q400 cycles with the detector on, after acquisition and (WAKEQ,
  >= 200) after wake; the harmonic proof only while the multipliers run, its running counts within
  HARM_TOL = 4 counts of the channel's at each of 25 windows; lol while locked at one q400 toggle,
  after wake's mask (and DET's) at two toggles 400 cycles (1 us) or less apart. Below, "Loss of lock
  and the harmonic proof (L2, L4)".
- drift_trk (R5, W4): vc_hi (vc_lo) for 8 ticks in a row -> one trk cell on (off), then nothing for
  36000 cycles (90 us: a locked step settles within 1 MHz after up to 27.9 us up and 79.6 us down,
  blk_ring; the hold follows design review R5's fastest drift, one cell per 100 us at ss, 5.6 GHz:
  failure note 151); at the end of travel a status bit, no fail; b
  never changes while locked. K cells, a parameter of flaxlock_ctrl (3-16; 12 in the ring as built;
  the logic bench builds with `--k K`; at K = 3, 8 and 16 it is lint-clean with the mirror at 0
  differences and no failure, and drift_up/drift_down step K - K/2 and K/2 cells), start at mid-travel
  (K/2 cells on); the register BAND shows how many are on.

Figures on the logic bench's plant (bench rtl, K = 12, working tree of 2026-12-21 with the start
band BAND0 and the FLL's |e| <= 2 (failure notes 281, 282), by hand with `SIGNOFF_DIR=build/logic/w4
python3 benches/rtl.py`): failures 0 of 51 cases, the mirror at 0 differences in 11426 decisions;
channel write to lock 6.9 us (N = 14, multipliers locked at 0.5 us: case cold_n14_early), 12.2 and
11.6 us with a multiplier locking at 6 us (cold_n12_late375, cold_n13_late425), 9.6 us from vctrl =
0.7 V with both at 4 us (cold_n14_late_both); 7.2-10.9 us from 0 V with the multipliers at 1 us on
the five corners' pump, filter, monitor and Kv (assist_*); vctrl at the first decode +0.7 to +5.7 mV
from the window's middle from 0, 0.15, 0.50 and 0.70 V (centre_from_*; +5.7 and +4.1 mV where the
down current is 5 % weaker), -9.9 to +5.2 mV on the corners (assist_*); wake to lock 1.03 us after a
2 or 4.5 MHz drift (standby_wake, wake_toggle_then_quiet), at most 1.06 us over six wakes at seeded
random phases (wake_random_phase); decoder vectors 201 of 201 (52.5 MHz steps over 1.5-12 GHz) and
138 of 138 (within 9 MHz of folds) read within 8 MHz; C3 pairs with +-5 MHz errors: 512 of 512 sign
patterns right, 0 refused, 0 wrong (15 of them read by the third window); 2650 MHz with all six
aliases 5 MHz high at 8 sample phases: 8 right (5 by the third window; case pair_2650_phases, a
listed miss until failure note 150: 9037.5 MHz aliases only 12.5 MHz from it at every clock);
9575 MHz with failure note 153's errors at assist steps of 13.5, 14.5, 15.5 and 16 MHz, 3 sample
phases each: 12 of 12 right, all by the third window (decode_9575_small_step; 7 of 12 read as
3170 MHz before note 154, build/dec9575/base). Drift at design review R5's fastest rate (one cell per
100 us) steps 6 cells one way and none back, vctrl at most 0.08 mV past the window's edge (drift_up,
drift_down). The decode's assist step at the first decode: 13.8-31.9 MHz (assist_*: figures
step_mhz_*, from the plant's C1 through its Kv; assist_kv_low and assist_kv_high put ss_hot's least
and ff_cold's largest Kv/f0 on the first decode's band, 10 for N = 12 and 19 for N = 14). The same
bench on the tree just before these two changes (build/logic/before): 0 failures, 11366 decisions,
0 differences; lock 7.8, 11.8, 12.4 and 10.2 us in the four cold_* cases and 7.9-11.6 us in
assist_*; the step 15.1-29.7 MHz with the first decode on band 16. The plant's band table (4.08 GHz
+ 45-100 MHz steps at tt) puts the channels on bands 12, 17 and 22, not the ring's 9, 14 and 18, so
its first decodes from BAND0 lie 2-3 bands from the channel at tt (up to 7 on the corners, 11 in
assist_kv_high); the cold_* and assist_* cases each took two decodes. At K = 3, 8 and 16 the bench
also passes with 0 failures and the mirror at 0 differences (11497, 11512 and 11472 decisions;
build/logic/k3, k8, k16, the same RTL). The four planted faults of the row, each on a patched copy
of the same RTL, fail it: sns_direction_bits 1032 failures, lock_quiet_32 4, lol_two_in_window 3,
harm_ok_true 2 (build/logic/fault_*). These are logic figures on a behavioural plant, not the cold_start or
standby_relock rows, which the model judges.

The centring on transistors (blk_centring at five corners: cgm_bias, gm_pump, loop_filter and
vc_monitor with the sequence of seq.sv in an ideal controller, from vctrl = 0 V and from vdd), with
the 600 ns detour of the first build: done 2.3-4.5 us after MULT's start from 0 V and 1.8-5.4 us from
the rail (ss_cold the longest: 4.5 and 5.4 us, past the multipliers' 4 us budget, so the centring sets
the cold start there; 0 V to vc_hi 3.67 us against design review W9's 3.7 us), resting -3.1 to
-9.5 mV from the window's middle, and -14.9 mV at ff_hot from the rail. With the detour at 400 ns
(failure note 152, its table; build/logic2/cent_ss_cold, cent_tt, cent_3c): from 0 V 1.90-4.08 us
(ss_cold 4.08 us, 0 V to vc_hi 3.27 us), from the rail unchanged (1.78-5.40 us); resting -3.5 to
-9.5 mV from the middle, -14.9 mV at ff_hot from the rail and -17.0 mV there from 0 V (the monitor's
sampling at another phase). ss_cold stays past the multipliers' 4 us, by 0.08 us from 0 V and 1.40 us
from the rail. The error is mostly gm_pump's: its down current exceeds the up
current by 2-4 % at 0.325 V and 8-11 % at 0.465 V (blk_gm_pump: up 5.6 -> 5.3 uA, down 5.7 -> 5.9 uA
at tt), so T_up/2 of down current travels more than half the window, which the logic cannot see; the rest is
the monitor's +-20 ns sampling (+-10 mV at ff_hot's 0.5 mV/ns). The step back after the decode's
step leaves -0.7 to -1.4 mV (the same mismatch over one step).
The mirror's comparison was itself checked by hand: with model/ftl.py's alias_count moved one clk_ref
cycle later, the same traces gave 851 differences in 3256 decisions (an earlier build of the bench).

## Loss of lock and the harmonic proof (design review L2, L4)
lol (L2). While locked (`seq`: lol_one in LOCKED) a single q400 toggle is a loss of lock: the plan
keeps q400 30 ps or more from the latch tap's edges in lock (design review W8, L2), more than the
ripple row's 25 ps p-p, a trk step's 10 ps and 15 sigma of jitter, so a toggle is a slip whatever
the beat. The draft's rule, two
toggles inside one fixed 400-cycle window, missed any beat below 0.5 MHz (a slip toggles q400 twice
a beat, half a beat apart), so a loop that had run out of trk slipped for ever with lock high.
After wake's 2 us mask (and after DET's), where the detector is still pulling in, lol is two
toggles 400 cycles (1 us) or less apart, counted in a sliding window (the cycles since the last
toggle), so no pair is split across a window's boundary. Cases (tt plant, build/logic/w4):
lol_beat_0p05mhz, lol_beat_0p2mhz, lol_beat_0p4mhz force a locked ring to slip at that beat from
its locked phase: lol after 2.27, 0.58 and 0.29 us (one beat period allowed: 20, 5, 2.5 us), then
lock again once the beat stops. drift_up goes on after trk has run out (R5's fastest drift, 0.19
MHz/us): vctrl reaches the pump's and the varactor's saturation at 0.50 V, the ring slips once it is
6.5 MHz off without the detector's part (the proportional path's 6.4 MHz), lol 258.6 us after trk
ran out, and the re-acquisition, from BAND0, locks on N = 13 three bands above the band it lost
(17 to 20) 7.9 us later. The C5 cases
(beat_40_cycles, beat_67_cycles and their wake forms) stay in and pass. Planted fault
`tests/faults/lol_two_in_window.patch` (lol_one held low): the three lol_beat cases miss, failures
= 3 (a patched copy, build/logic/fault_lol_two_in_window).

Harmonic proof (L4). While the multipliers run in DET, the 375 and 425 MHz aliases' running counts
since the proof's start must stay within HARM_TOL = 4 counts of the channel's (E375, E425 a window
times the windows so far) at each of 25 windows of 40 ns; a count out of it restarts the proof.
A neighbouring harmonic (N +- 1) reads 25 MHz more or less alias at both clocks, one count a window,
25 over the proof, so +-4 refuses it within its first 6 windows (capture_n_plus_1 and
capture_n_minus_1 on the trace: restarts at the 5th window each time); a stray latch edge (one
count, from a latch that chatters near a crossing) no longer restarts it. The former +-1 restarted
on two strays (harm_proof_two_stray_edges with HARM_TOL = 1 in a copy: 6 restarts, lock 0.6 us
later; build/logic/tol1) and passed one stray too: in this plant the locked aliases are exact, so
the count is otherwise exact (failure note 180). Cases: harm_proof_stray_edge and
harm_proof_two_stray_edges (one and two extra 375 MHz edges 0.2 us apart during the proof): no
restart, lock 6.92 us after the channel write in both; capture_n_plus_1 and capture_n_minus_1 (N = 13, the ring
handed to the detector near 5600 or 4800 MHz): the detector captures the neighbour, q400 goes quiet,
the proof refuses it, DET's 20 us ends in lol, and the re-acquisition locks on 5200 MHz (32.3 us
from the channel write in both). Planted fault `tests/faults/harm_ok_true.patch` (seq sees harm_ok
high): both capture cases lock on the neighbour, failures = 2 (build/logic/fault_harm_ok_true).

The logic bench's plant (L3). Three changes let it fail the harmonic, wake and slip checks:
- the detector captures the harmonic M x 400 MHz nearest the ring, whichever M, once the ring is
  within 6 MHz of it (the plan's lock-in is about 5-7.8 MHz), and lets go beyond 12 MHz: the
  sampler sees only the ring's phase at the reference edge, so every harmonic is a lock point. The
  FLL's error (n425 - M E425) - (n375 - M E375) is 0 at N +- 1 as well, so a ring handed over there
  stays there; only the proof tells. The capture cases move the ring by +-400 MHz when FLL is first
  entered and back at the next MULT.
- at each rise of ring_en the ring starts at a seeded random phase after a seeded delay of 0-2
  reference cycles (seed 1 unless a case sets its own; wake_random_phase: 20261221), each restart
  printed as a note with its seed, phase and delay; the decoder vectors' fixed source keeps the
  phase its case sets. Formerly the phase froze while the ring was off and a wake restarted at the
  locked phase, so q400 never toggled.
- the pump cannot raise vctrl past 0.50 V (no up current there; a filter charged higher, as in the
  cases from 0.7 V, only comes down), and Kv falls linearly from its value at 0.47 V to 0 at
  0.50 V and stays 0 above; formerly vctrl clamped at 0.7 V with a linear Kv and a locked loop
  never lost hold.

## The decode's assist step
The decode's two windows sit across fll_up for ASSIST cycles; sns_decode fits window 2 with a step
of 9.4-40.6 MHz (its DELTA_LO and DELTA_HI), and the FLL scales its pulses by the step it measured
over the same length. A length fixed in cycles moves vctrl by I x length / C, and gm_pump's assist
(4.1-9.0 uA, blk_gm_pump) into C1 + C2 (17.8-26.8 pF) spreads that 2.2:1 over the corners, the
same way as C at ff: the former 72 cycles gave 17-80 MHz (failure note 132). So the length follows
the centring's T_up, counted with the same up current over the known window just before:
    ASSIST cycles = floor(T_up x ASSIST_K / 256), ASSIST_K = 46 (register ASSIST, rtl/seq.sv)
    dV on C1 = (ASSIST_K / 256) x (vth_hi - vth_lo - (I_up + I_dn) R1 C1 / (C1 + C2))
whatever I and C; I x R1 is ib x rfac, which moves with temperature only (24-36 mV), so the bracket
is 0.156-0.163 V at the five corners. What is left is Kv where the decodes run and the monitor's
40 ns sampling at both ends of T_up (-65 to +15 ns, failure note 130). Each corner's own figures,
combined per corner (vth: blk_cgm_bias of the 0.415-0.811 vref window; the assist at 0.185, 0.325, 0.465 V: blk_gm_pump, read at the window's ends; C1, C2, R1:
loop_filter x cfac, rfac; Kv/f0's least and largest over the channel bands: tuning, times the lowest
and highest decode frequency, 4.8 GHz or band 10's middle if lower and 5.6 GHz or band 19's middle
if higher, the first decode being on the start band BAND0, 10 for N = 12 and 19 for N = 14; band 10
and 19 from tuning's band 16 or channel band times their ratio in the acquisition blocks' band
tables, build/acq/CORNER/p.json, ff_hot's for ff_cold: build/logic/assist_band0.py), printed by
`python3 model/ftl.py --assist-table`:

| corner | vth_hi - vth_lo (V) | C1 span counted (V) | T_up (cycles) | ASSIST (cycles) | dV (mV) | Kv where decodes run (GHz/V) | step (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 0.210 | 0.163 | 237-269 | 42-48 | 26.2-29.9 | 0.68-0.93 | 17.7-28.0 |
| ss_hot | 0.220 | 0.163 | 289-321 | 51-57 | 26.8-29.9 | 0.47-0.79 | 12.7-23.7 |
| ss_cold | 0.208 | 0.166 | 413-445 | 74-79 | 28.3-30.2 | 0.56-0.93 | 15.8-28.2 |
| ff_hot | 0.222 | 0.161 | 102-134 | 18-24 | 22.8-30.3 | 0.59-0.94 | 13.5-28.5 |
| ff_cold | 0.205 | 0.160 | 147-179 | 26-32 | 24.1-29.7 | 0.67-1.11 | 16.2-32.9 |

Over the five corners 12.7-32.9 MHz: x1.35 above 9.4 MHz and x1.23 below 40.6 MHz. With the first
decode on band 16 (before the start band; the same script with 4.66/4.62 GHz at ss and 5.90/5.88 GHz
at ff) it was 13.5-30.8 MHz, x1.44 and x1.32: the start band moves the lowest decode at ss to band 10
(about 4.27 GHz) and the highest at ff to band 19 (about 6.3 GHz), where Kv is 8 % lower and 7-20 %
higher. (This page's table before, 12.7-29.9 MHz, was printed from earlier figures of the blocks.)
ASSIST_K = 46 was chosen to put the range in the window's geometric middle on the drift window of
0.415-0.811 vref (failure note 250; on the earlier 0.349-0.877 vref window ASSIST_K = 31 gave
13.5-28.9 MHz); with the start band the range sits a little above the middle, which keeps the
larger margin on the low side, the one that matters more for C3, whose separations are worst at
small steps (failure note 071). The logic bench runs the
step at the five corners and at the two ends of Kv (cases assist_*), and blk_centring
ran it on the transistor pump, filter and monitor after the logic's centring, on the earlier window and ASSIST_K = 31 (not rerun on the new window: `signoff sim
signoff/flaxlock.toml blk_centring --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`): T_up 192-624
cycles, ASSIST 23-75 cycles, dV 28.5-30.2 mV at every corner and from both starts, 15.5-29.7 MHz at
each corner's Kv where the decodes run (x1.66 and x1.37 inside the window), 20.3-25.6 MHz at the
corner's Kv at 5.6 GHz. The table above is the arithmetic's; the transistors' T_up runs 4-12 % longer
than its estimate, so their dV is a little larger. Not covered: Kv's spread over vctrl beyond the channel bands' Kv/f0 (the bell of
design review W3: the decodes run at the window's middle, where the tuning bench's two half-window
secants bracket it), and decodes past the channel's band when band_set's first step by the nominal
72 MHz overshoots (at ff for N = 12 from band 10 down to band 1, about 4.65 GHz, at ss for N = 14
from band 19 up to band 28, on the acquisition blocks' band tables: build/logic/band0_decodes.py).

Not built here: C2's band-and-trk exchange while locked (it needs a slew-limited bank in the ring);
trk exhaustion is a status bit, and lol re-acquires once the phase slips (drift_up on the plant:
below, "Loss of lock and the harmonic proof"). pump_en (gm_pump's en)
is the detector's enable; the assists work while it is low (gm_pump's header), so the FTL runs with
the detector off and ss_pulser on (lat400 clocks q400's latch).
