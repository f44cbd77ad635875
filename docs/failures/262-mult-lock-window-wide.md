# 262 mult: cp_lock calls a PFD event narrow up to 45-109 ps of phase error, not 50 ps

**What failed.** The architecture's lock rule for cp_mult is "PFD pulses narrower than reset delay
+ 50 ps for 32 cycles (<= 40 ppm)" (Blocks: cp_mult; design review R6), and cp_lock's header gives
its window as 50 ps. The model bench's multiplier runs (benches/model_mult.py, run 5: cp_lock alone
fed ideal PFD pulses with UP or DN leading by a set lag; by hand, build/mult/CORNER, working tree of
2026-12-21) find the lag at which cp_lock's SR latch first sets, and so clears the count:

| corner | window inverters' delay, e to w2 (ps) | threshold, UP leading / DN leading (ps) | 32 events of 40 ns at that error (ppm) |
|---|---|---|---|
| tt | 39.5 | 67.2 / 67.2 | 52 |
| ss_hot | 64.0 | 102.3 / 108.7 | 80 / 85 |
| ss_cold | 59.8 | 95.6 / 101.6 | 75 / 79 |
| ff_hot | 27.3 | 49.1 / 49.1 | 38 |
| ff_cold | 25.1 | 45.2 / 45.2 | 35 |

(each threshold is the middle of a bracket one tenth of the inverters' delay wide). So the rule
holds 40 ppm at the ff corners only; at tt and ss a loop 50-85 ppm off can raise lock.

**Cause.** The window is two minimum inverters with 0.8 fF each (Cwin1, Cwin2): 40 ps at tt, and
their delay follows the corner by a factor of 2.5 (25-64 ps). The NAND that compares e with w2 and
the SR latch it sets need e and w2 to overlap for a further 60-70 % of that delay before the latch
flips, so the threshold is 1.5-1.9 times the inverters' delay.

**Fix.** Not made (cp_lock is not among this change's files; reported to the lead). A count that
holds 40 ppm at the widest threshold needs 109 ps / (40 ppm x 40 ns) = 68 events, a 7-stage counter
of 128: 3.8 us more than 32 events, which the 4 us lock budget cannot take. So the window must
shrink: 50 ps at the slowest corner with the latch's overlap counted is about 30 ps of inverter
delay at ss_hot, roughly half of Cwin1 and Cwin2 (not simulated). The model (model/mult.py) uses
the measured thresholds, so its lock times are those of the block as it is; on the tt parameters a
50 ps threshold adds one ref25 period (40 ns) to each multiplier's lock.
