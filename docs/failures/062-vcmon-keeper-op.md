# 062 vc_monitor: clocked-inverter keepers left floating nodes; operating points failed

**What failed.** The first vc_monitor sampled each comparator with a static master-slave
flip-flop whose keepers were clocked inverters. The operating point of two or more copies did not
converge at reltol below 1e-3 (5e-4 and 1e-4 both failed, gmin and source stepping included); one
copy alone converged. The mismatch bisection and the kickback run both need operating points of
four copies.

**Cause.** In a disabled clocked inverter the node between the two series devices sits between two
off transistors whenever the data device is off: its voltage is set by leakage alone, and Newton
iterations on several such nodes did not meet the tighter tolerance. Removing the master keepers
made it converge, which located it.

**Fix.** First, keepers of an always-driven inverter and a transmission gate (no node between two
off devices): the two-copy operating point then converged at 1e-4. The flip-flops were later
replaced altogether (failure note on the vc_monitor time step); the SR stages that hold the result
now get a .nodeset in the bench.

**Run that shows it.** Scratch operating-point deck, two copies, tt, reltol = 1e-4: five failure
messages before, none after.
