# 261 mult model: the multipliers' block runs took 15 times their CPU budget

**What failed.** The model bench has 90 CPU-seconds a corner for the multipliers' runs (brief of the
issue "Acquisition and standby in the model"). The first runs at tt (build/mult/scratch/tt, by hand):
cp_pfd with cp_lock and a cp_pump, 40 events (10 lags and 34 coinciding events for the count), 5 ps
largest step, chgtol 1e-19, trtol 1: 632 CPU-s (65386 points for 92 ns); cp_lock alone with ideal
inputs and the same events: 126 s (32227 points for 51 ns); cp_div, both ratios, 60 clocks: 93 s
(12512 points); the VCO's start-up and curve with both rings: 75 s; the start with both rings
running 70 ns after they started: 44 s.

**Cause.** The kit's flip-flop netlists (cp_pfd: 2 DFFASRHQNx1 with their extracted networks) cost
about 10 ms a time point; BSIM-CMG through OSDI about 25 us a device and point; and the charge
tolerance that the kit's small nodes need (chgtol 1e-17 to 1e-19, failure note 057) sets 100-300
points a clock period on every switching circuit.

**Fix.** cp_pfd one event, div lagging by 100 ps (its reset delay, clock-to-output and the window
delay; 2084 points, 19 s, default trtol); cp_lock's threshold from 15 ideal events whose lags are
multiples of that window delay (chgtol 1e-18, default trtol), its count (32) read from the netlist's
ripple counter instead of 34 simulated events; one VCO (both pins read the same current, printed);
the start run stopped at the ring's first edge (ngspice's `stop when`); the pump ramps at 100 ps
steps; cp_div to its first full cycle at chgtol 1e-17 (3427 points at 1e-18, the same edge counts
and delays as 1e-19). mult_cpu_s at tt 76.5 s, ss_hot 71.1 s (build/mult/CORNER, machine load 6-8).
