# 321 cgm_bias: the slope term's offsets, through the sensor's tap on vraw, hold vraw at the supply

**What failed.** Two parts of a 40-part draw at ff_hot (a draw other than the mismatch bench's
fixed seeds) read vref 0.714 V and 0.707 V against 0.560 V nominal: vraw sat at the supply, and
band 0 at vctrl 0.15 V ran above 5.0 GHz, so 4.8 GHz was not reached. The offsets of the slope
term's seven devices alone (Nms, Npd, Nptl, Npp1, Npp2, Nq1, Nq2; nothing elsewhere) reproduce both
parts; they are the mismatch bench's fixed cases a and b (row mismatch_cases). On the block of
commit af2e5ed, `python3 benches/mismatch.py --corner ff_hot` (run folder build/i28/mm_fault_ff_hot):
case a vref 0.7021 V, band 0 at 5.011 GHz; case b 0.6954 V, 5.00 GHz; case_misses 2. The 40
fixed-seed parts there: vreg sigma 15.2 mV, none missing. Operating points of the cases at the five
corners (scratch, build/i28/scratch/base_*): vref moves +33.9 / +33.6 / +17.6 / +142.3 / +28.0 mV
(case a) and +12.4 / +28.9 / +3.8 / +135.6 / +5.7 mV (case b) at tt / ss_hot / ss_cold / ff_hot /
ff_cold.

**Cause.** Two things together. (1) The slope term's devices were single and small (Nq1/Nq2 8
fins, Npp1/Npp2 16, Npd/Nptl 4) and work in weak inversion, where a mirror's current ratio moves by
exp(dVth/(n UT)): case b's 23 mV between Nq1 and Nq2 is a ratio of 1.75. (2) Nms, the process
sensor that sets the tail It, had its gate on a tap of vraw (0.744 vraw). The term adds Rd1*Io to
vraw and Io = It*tanh(x), so vraw up raised It and, with x > 0, Io: a positive feedback whose gain
approaches 0.744*Rd1/Rdeg*tanh(x) (about 3.7 tanh(x)) once Rdeg sets It. An offset that drives
tanh(x) towards 1 at ff_hot, where It is largest, runs vraw to the supply. With Nms's gate on an
ideal source at its nominal voltage (scratch, build/i28/scratch/fixxg_*), the same offsets move vref
+24.8 / +20.9 / +16.7 / +37.1 / +25.0 mV (case a): the feedback made ff_hot's +37 mV into +142.
