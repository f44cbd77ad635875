# 024 out_buffer: a comparator on the triangle made the latch tap too late

**What failed.** The triangle crosses zero a quarter ring period after the ring phase, so a latch
tap taken straight from the ring phase would put q400 (45 ps after the sampling instant) on the
tap's falling edge in lock. A comparator on the triangle (AC-coupled self-biased inverters on smp
and smn, then an inverter) gave a tap in quadrature, but its rising edge came 25-42 ps after the
triangle's crossing over the corners (scratch decks), leaving q400 only 3-20 ps after the edge.
Stronger or lower-threshold inverters did not help; a weak cross-coupled pair made it 37-54 ps.

**Cause.** The triangle is slow at a single-ended input (2 mV/ps, 1.8 after the coupling), and a
self-biased inverter at a few uA needs tens of ps to swing its output through the next trip point.

**Fix.** The latch tap is taken from the clocks through one inverter each: the ring phase delayed
by the clock chain. Its rising edge lands 6 ps before to 19 ps after the triangle's rising
crossing at 5.6 GHz (lat_edge_ps), so q400 at 45 ps after the sampling instant samples 26-51 ps
after the tap's rising edge and 40-69 ps before its falling edge.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_out_buffer --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`: lat_edge_ps.
