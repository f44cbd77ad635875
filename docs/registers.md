# flaxlock_ctrl registers

The APB register block of the logic (`rtl/regs.sv`), on clk_ref (400 MHz). APB3 subset: `psel`,
`penable`, `pwrite`, `paddr[3:0]` (word addresses 0x0–0xF), `pwdata[15:0]`, `prdata[15:0]`;
`pready` is always high (no wait states) and there is no error response. A write lands at the rising
edge of the access phase (`psel` and `penable` high). Reserved bits read 0; writes to read-only
registers and to unused addresses are ignored. Reset is `rst_n` low (asynchronous).

FQ unit: frequencies are carried in units of 3.125/8 MHz = 0.390625 MHz (f in MHz = value × 25/64),
so that N × 400 MHz = N × 1024.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x0000 | [0] run: 1 powers the loop and acquires (a rise of run starts a cold acquisition at CHANNEL); 0 powers everything down; after run falls, keep it low for at least 15 µs (five times cgm_bias's en delay Rde·Cde at the slow corner) before raising it again: after a shorter power-down vref returns through its 50 µs filter. [1] standby: 1 enters standby once locked, 0 wakes. [2] measure (write-only, reads 0): with run = 0, one decode of the ring's frequency only (bias, multipliers, centring, one decode of the band b holds into FREAD and DECSTAT, then bias and ldo stay on); for test and characterisation |
| 0x1 | CHANNEL | rw | 14 | [3:0] N, the harmonic: 12, 13 or 14 (4.8, 5.2, 5.6 GHz). A write of 12–14 stores N, sets run and starts an acquisition (re-acquisition if one is running or locked). Any other value is not stored: it raises STATUS.fail with cause RANGE and leaves the loop as it is (a locked loop stays locked) |
| 0x2 | STATUS | ro, [5] w1c | 0x0000 | [0] lock. [1] lol (high from a loss of lock until lock rises again). [2] fail. [3] trk_exhausted (drift tracking wanted a trk cell past the end; cleared by the next acquisition). [4] harmonic: the 375/425 MHz aliases proved the harmonic at the last acquisition (kept through standby). [5] lol_seen: sticky, set at each rise of lol; write 1 to clear. [6] decode_ok of the last decode. [11:8] state (below). [14:12] fail cause (below) |
| 0x3 | NSEL | rw | 0x0024 | the nsel table: [1:0] nsel for N = 12, [3:2] for N = 13, [5:4] for N = 14 (gm_pump's design table: 0, 1, 2). The nsel pins follow the entry of the current channel at once |
| 0x4 | FREAD | ro | 0x0000 | the last decode's frequency (window 1, before the assist step; after a third window's decode, its read plus the step it measured: window 1's again), FQ units |
| 0x5 | BAND | ro | 0x0610 (K = 12) | [4:0] b, the ring's band code (16 after reset; set to the channel's start band, 10, 15 or 19 for N = 12, 13, 14, when an acquisition starts: seq.sv's BAND0, docs/logic.md; a measure command keeps it); [12:8] the number of trk cells on (trk is a thermometer code, cells 0 .. n-1 on, so the count is the whole code; K cells, a parameter of 3-16, 12 in this build; mid-travel K/2 after reset and at each acquisition) |
| 0x6 | DSTEP | ro | 0x0000 | the assist step that the last decode measured (window 2 − window 1), FQ units, two's complement; after a third window's decode, a quarter of the step it measured (its step is 4 assist steps) |
| 0x7 | ASSIST | rw; [15:8] ro | 0x002E | [7:0] ASSIST_K, the decode's assist step as a fraction of the last centring's T_up, in 1/256 (reset 46: the step is 12.7-29.9 MHz over the five corners on the drift window 0.415-0.811 vref, inside the decoder's 9.4-40.6 MHz; docs/logic.md, "The decode's assist step"); 0 is taken as 1. [15:8] the step's length in clk_ref cycles, floor(T_up x ASSIST_K / 256) held within 1-255, taken when the centring's count ends (0 until the first centring; a write of ASSIST_K acts at the next centring). The FLL scales its pulses by DSTEP over this length |
| 0x8 | WAKEQ | rw | 400 | [9:0] quiet q400 cycles for lock after wake (W11: the least that the model shows safe, 400 until it does); writes below 200 are taken as 200 |
| 0x9 | DECSTAT | ro | 0x0000 | the last decode: [5:0] score of the winner, [11:6] margin over the best rival (both in units of 3.125/m MHz, saturated at 63), [13:12] log2 m of the window length (0, 1, 2 = 320, 640, 1280 ns), [14] accepted, [15] the decode was the third window's (a window 4 assist steps down, read against window 1 on table B after the two-window read was refused; docs/logic.md) |
| 0xA | ACQT | ro | 0x0000 | time from the last acquisition's start (channel write, run rise, or lol) to lock, in 40 ns units, saturating |
| 0xB | ENABLES | ro | 0x0000 | the analog controls as driven: [0] bias_en, [1] ldo_en, [2] ring_en, [3] buf_en, [4] pulser_en, [5] pump_en, [7:6] mult_en (x15, x17), [8] trk_fast, [9] boost, [10] fll_up, [11] fll_dn |
| 0xC | DRIFT | ro | 0x0000 | [7:0] trk steps up, [15:8] trk steps down, since the last acquisition started (saturating) |
| 0xD | TUP | ro | 0x0000 | [12:0] T_up of the last centring: clk_ref cycles of up assist from vth_lo to vth_hi as vc_monitor saw them ((C1 + C2) over the up current, the window less the two I x R1 offsets; failure notes 074, 130) |
| 0xE | SCRATCH | rw | 0x0000 | no function: bus check |
| 0xF | ID | ro | 0xF1C2 | flaxlock_ctrl, register map version 2 (version 1: ASSIST held the step's length, BAND the trk cells unary in [15:8], no TUP) |

States (STATUS[11:8]): 0 OFF, 1 BIAS, 2 MULT (multipliers locking, vctrl centred), 3 DEC (decode),
4 BAND (band set), 5 FLL, 6 DET (detector on, waiting for lock), 7 LOCKED, 8 STBY, 9 WAKE, 10 FAIL,
11 MDONE (one-off measurement done).

Fail causes (STATUS[14:12]): 0 none, 1 RANGE (channel request outside 12–14), 2 REACH (no band
reaches the target: an end band's middle more than 100 MHz from it), 3 MULT (a multiplier reported
no lock within 16 µs), 4 CENTRE (vc_lo or vc_hi never came while centring, 10 µs a ramp), 5 DECODE
(ambiguous at the longest window, 1280 ns), 6 FLL (no convergence in 12 measurements: |e| <= 2 counts over 640 ns, within 3.1 MHz), 7 ACQ (the
detector did not lock after three acquisitions). fail is cleared by the next valid channel write,
a rise of run, or a measure command; in FAIL the loop is held: b, trk and vctrl stay (pump and
assist off), the multipliers are off.

The logic bench (`benches/rtl.py`, case `registers`) writes and reads these registers: ID, SCRATCH,
the reset values, the NSEL table and the nsel pins, ASSIST (its fraction, the read-only length, 0
taken as 1), TUP, the WAKEQ floor, CHANNEL and STATUS in lock, BAND, ASSIST's length against TUP
after the acquisition, FREAD, ENABLES, ACQT, and run = 0 powering down.
