# 211 model noise: the ring's capacitance lines were split by ngspice's solver notes

**What failed.** The noise bench's ring deck echoes one line `c_noise_ring_K_J = value` for every
bias point and node (the node's capacitance from an AC run). At tt the bench stopped with "0 lines
'c_noise_ring_4_0 = ...' in the log" (build/mnoise/tt3, first try): the line read
`cNote: Starting dynamic gmin stepping ...`, the rest of it further down.

**Cause.** With the six ring nodes held by sources, the operating point of each .noise and .ac run
starts with dynamic gmin stepping (the bank capacitors' internal nodes, "singular matrix: check node
n.xring.nv2p#di"). ngspice prints those notes on stderr; the bench took stdout and stderr through one
pipe, and the two streams' buffers interleaved inside a line.

**Fix.** `run_control` reads stdout and stderr apart; figures are parsed from stdout only, errors are
looked for in both, and the log keeps both (stderr after a marker). A missing or doubled line is
still an error, never a zero.

**Run that shows it.** `python3 benches/model_noise.py --corner tt --band 18 --vctrl 0.364 --out
build/mnoise/tt3` (working tree of 2026-12-21): runs through, 24 x 6 capacitance lines read.
