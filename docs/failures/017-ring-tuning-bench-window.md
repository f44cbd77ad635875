# 017 ring: the tuning bench's first schedule read one crossing and a lagging sampler slope

**What failed.** The first tuning bench was one transient over 32 bands x 3 control voltages, 1.0 ns
a point, frequency and S from the last 0.45 ns. At tt it stopped with "band 0 at 0.5 V: 1 ring
crossings in its window", ran 4 min 13 s (budget 3 core-minutes), and S drifted within each point
(4.69 to 4.82 V/ns over one nanosecond at constant frequency).

**Cause.** A 0.45 ns window holds only 1.9 periods at 4.2 GHz, so it can contain a single rising
crossing. out_buffer's tap amplitude loop takes about 2 ns to follow a 5 % frequency step (scratch
deck: ring and out_buffer, vctrl step), longer than a point. The ring's own frequency settles within
one period of a step (per-period frequencies equal to 0.1 % from the first period), so the ring did
not need the long dwell.

**Fix.** Two transients: the range (64 points, 0.85 ns each, 0.6 ns window: two periods at 3.4 GHz)
and the gain (the three channel bands at three control voltages, 2.5 ns each, after 8 ns for the tap
loop's cold start), 3 ps largest step. tt: 89.9 ns, 30467 steps, 1 min 56 s under signoff; 1 min 23
s to 1 min 39 s at the other corners.

**Run that shows it.** `signoff sim signoff/flaxlock.toml tuning --corner tt`: sim_time_ns,
sim_steps; the run's wall time in its log.
