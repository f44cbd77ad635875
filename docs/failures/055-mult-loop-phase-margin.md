# 055 mult: the first loop filter left too little phase margin once the sampling delay was counted

**What failed.** For the jitter budget the multiplier's filter was first set for a 4 MHz crossover
(R1 10 kOhm, C1 15 pF, C2 1 pF with Icp 20 uA and Kv 2.26 GHz/V). A linear model of the loop with the
PFD's half-period sampling delay (exp(-s*20 ns)) gave 33 degrees at tt and 17 degrees at the worst
pairing of Kv (1.75-2.54 GHz/V from the cp_vco deck's five corners) and R, C +-20 %, N = 15 or 17.

**Cause.** At fref = 25 MHz the half-period delay alone costs 360 * 4 MHz * 20 ns = 29 degrees; the
filter's zero at a third of the crossover could not make it up.

**Fix.** R1 7 kOhm, C1 30 pF, C2 1.2 pF: crossover 2.9 MHz (N = 17, tt), zero 0.76 MHz, C2 pole
19 MHz; 46 degrees at tt and 36 at the worst pairing in the same model. The jitter estimate rises
from about 2.3 to 2.5-3 ps (see 050); the behavioural lock time (Python, event by event, with the
cp_vco tuning curve) from 2.0 to 2.3-2.5 us. The transistor cold-lock runs (cp_mult deck) are the
check of the settling; the model's phase margin is not simulated.
