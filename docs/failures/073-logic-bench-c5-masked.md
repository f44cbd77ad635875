# 073 logic bench: the beat cases did not test the quiet count

**What failed.** The planted fault lock_quiet_32 (lock after 32 quiet q400 cycles instead of 400)
passed the logic bench in a copy of the project: failures = 0. The C5 cases beat_40_cycles and
beat_67_cycles (a ring that stays 5 or 3 MHz off with the detector on) never raised lock with it.

**Cause.** After acquisition, lock also needs the harmonic proof: the 375 and 425 MHz aliases must
read the channel's counts within one count over 1 us, and a 3-5 MHz beat is 3-5 counts off. The
proof refused the beat by itself, so the cases never reached the quiet count. On wake the
multipliers are off and lock rests on the quiet count alone (with the proof from before standby):
there the rule of C5 is the only guard, and no case covered it.

**Fix.** Two cases, wake_beat_40_cycles and wake_beat_67_cycles: lock, standby, wake with the ring
5 or 3 MHz off and never captured; lock must not rise and lol must. The planted fault now brings
back the 32-cycle count both after acquisition and after wake (reset value and floor of WAKEQ);
with it, wake_beat_40_cycles misses (and the registers case, which reads WAKEQ's reset value).

**Run that shows it.** `python3 benches/rtl.py` in build/rtl/faultcopy_lock_quiet_32 (the project
copied, tests/faults/lock_quiet_32.patch applied) before and after the new cases.
