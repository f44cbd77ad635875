# 022 out_buffer: an amplitude loop on a replica ramp could not hold the tap's slope

**What failed.** A first attempt to hold the triangle's slope used a replica: a copy of the tail
current charged a capacitor from a reset level for half a ring period, an RC averaged the ramp
and an OTA compared the average with a fraction of vdd. Scratch decks, ideal square drive, 5.6 GHz:
S was 0.80-2.66 V/ns over the corners with the PMOS-tail version, 3.5-6.8 V/ns with the NMOS-tail
one; the averaged ramp missed its reference by 4-9 mV (of 55 mV).

**Cause.** Three things. The loop gain was about 5: the average moves only T/(8 C_r) = 3 kohm per
ampere of replica current, times the replica's gm. The OTA's output sat at the edge of its range
(its input pair at 0.05 V put its tail node 0.4 V up, and the tail gate needed 0.22-0.33 V). And
the reset switch did not bring the replica back to its start level within half a period at ss
(0.62 instead of 0.665 V), so the average read low and the loop cut the current. Twice, too, the
OTA was wired with the wrong sign (caught in the first scratch run each time).

**Fix.** No replica: the switched capacitor draws ob_csw*ns*f from the node ns, which the OTA holds
at ob_kns*vdd, so the master current is set by a capacitor, a voltage ratio and the period, with
loop gain about 40 and no averaging. Its switches settle within a half period at every corner.

**Run that shows it.** Scratch decks (not kept) for the failure; the block deck for the fix: `signoff sim signoff/flaxlock.toml blk_out_buffer --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`, s_5g6_v_per_ns.
