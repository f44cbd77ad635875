# 021 out_buffer: a linear first stage put the clock's duty at 47 %

**What failed.** With the first stage as a self-biased linear stage (inverter loaded by a
diode-connected inverter, feedback resistor from output to input) the clock chain's first
inverter saw a compressed, asymmetric copy of the ring (x: 0.23-0.54 V, mean 0.38 V, scratch deck,
tt) and ckp/ckn came out at 47.5/47.3 % duty; y, the next node, was already at 47.5/46.5 %.

**Cause.** The feedback resistor holds the input's mean equal to the output's mean, not to the
next inverter's trip point. A nonlinear stage's output mean sits away from its midpoint, so the
next inverter crossed off-centre.

**Fix.** A high-gain self-biased inverter (rvt, equal fins) as the first stage: its output is
almost a square, the feedback makes its mean equal to the input bias, so the duty is trip/vdd,
about 50 %, and the crossing error from the 3 mV between trip and vdd/2 is under 0.2 ps. The clock
chain alone now sets the duty: 49.4-50.2 % at the five corners (real ring, 5.6 GHz).

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_out_buffer --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`: duty_ckp_pct, duty_ckn_pct.
