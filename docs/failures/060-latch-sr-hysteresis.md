# 060 sa_latch: the SR stage gave the latch a 12.5 mV hysteresis

**What failed.** The first sa_latch drove a NAND SR latch straight from the StrongARM outputs o1/o2.
Its input offset, found by bisection on the DC input (vdd/2 common mode, tt), was +6.6 mV with q
stored low and -5.9 mV with q stored high: the decision leaned towards the last one.

**Cause.** Each NAND input's gate capacitance depends on the state of its gate (Miller charge
against the NAND output), and the two NANDs hold opposite states, so o1 and o2 carry unequal loads
that follow the stored bit. The core's outputs are the nodes that regenerate, so a load imbalance
there is an input offset.

**Fix.** One inverter on each of o1 and o2 (both outputs are precharged high, so both inverters are
in the same state when the decision starts) and a NOR SR latch behind them. Four devices more.

**Run that shows it.** Scratch bisection deck on the block (tt, q preset low and high by .ic):
offset +0.13 / -0.13 mV, within the bisection step; blk_sa_latch tt: offset_mean_mv = 0.4 over
16 mismatch seeds.
