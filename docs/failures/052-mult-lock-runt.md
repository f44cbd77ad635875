# 052 mult: a marginal wide pulse half-reset the lock counter

**What failed.** The first cp_lock stretched its "wide pulse" flag (UP xor DN outlasting a 50 ps copy
of itself) through four slow inverters and used it directly as the counter's reset. In a scratch deck
with ideal PFD pulses (tt), one event with a 70 ps phase error gave a 20 ps runt flag: lock fell at
1.81002 us and rose again 12 ps later, with the counter partly cleared.

**Cause.** A runt near the window edge does not reach every flip-flop's reset threshold; the slave
latch of the lock stage was never flipped, so its output came back when the reset ended.

**Fix.** The flag now sets an SR latch (NAND pair), which holds the reset at full swing until just
after that PFD event ends (cleared by the event-end clock through one inverter), so the event's own
end does not count either. Same deck: lock fell at 1.8101 us and stayed low; lock rose at 1.2508 us,
the end of the 32nd narrow event.
