# 201 model bench's block runs: the sampler copies read in their first cycle

**What failed.** Run 6 of `benches/model_blocks.py` (ss_sampler copies on a replayed tap, the real
ss_pulser's smp_pulse) first read the held value in the first reference cycle, from initial values
on the hold nodes, to save the 2.5 ns of a second cycle. Against the second cycle at tt it read the
characteristic's zero 0.04-0.05 ps late and its slope 0.3 % high, with up to 2.2 mV between the two
characteristics near their peaks (N = 12, 13, 14). Starting the hold nodes at the tap's value 6 ps
before smp_pulse's fall, where the switch opens, moved the zero to 0.02 ps early and left the slope
0.3-0.4 % high and the largest difference at 1.8 mV.

**Cause.** In the first cycle each hold node starts from a value set by hand, not from its own last
sample as in lock; between pulses the off switch couples the tap's swing onto the hold node, so the
state before the pulse is not the initial value either. Which part dominates was not separated.

**Fix.** Run 6 reads the second cycle (SAMPLER_CYCLE = 1), each node then starting from its own
sample; it costs about 14 CPU-seconds at tt. The pulser's timing (run 4) is alike in cycles 0, 1 and
2 within 0.003 ps at tt and ss_cold, and is read in the first.

**Run that shows it.** Scratch comparison of both readings on the same taps (build/mblk, working
tree of 2026-12-21); the committed reading is `python3 benches/model_blocks.py --corner tt`.
