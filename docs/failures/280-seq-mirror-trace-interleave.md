# 280 model: the sequencer mirror's first trace check read broken lines

**What failed.** model/seq.py (the mirror of rtl/seq.sv, lock_det, fll, band_set and sns_decode's
latency, one clk_ref edge a call) is checked against the RTL by replaying the logic bench's traces:
the inputs before each clk_ref edge (`IN` lines: lock375, lock425, vc_lo, vc_hi, q400, the three
alias counts in clk_ref, the register fields seq reads, rstref_n) and the pins after it (`OUT`
lines: state, the centring's and the decode's sub-phases, fll_up, fll_dn, b, lock, fail,
fail_cause, pump_en, boost, trk_fast). The first replay, on a copy of tests/rtl/tb_main.cpp that
wrote these lines into the trace file itself (build/acq/tb, cases cold_n14_early, cold_n12_late375,
assist_ss_cold, centre_from_0v), gave 21 differences, all in FLL (the mirror's assist pulse three
cycles late or early, a state change to DET 22 edges early), and model/ftl.py --check on the same
traces stopped with a parse error.

**Cause.** The bench writes an FLL evaluation (`FLLE ... ->`) in two halves, the outputs on the next
edge; a line written between the halves joined it (`FLLE 4 5 12 2 0 12 ->IN 2135 ...`), so the
mirror lost the inputs of that edge (the counts at the FLL's evaluation) and ftl.py lost the line.
The mirror itself was right: with the inputs intact it follows the RTL edge for edge.

**Fix.** The mirror's lines go to a file of their own, TRACE.seq beside TRACE (the bench's own
trace unchanged). On all 48 cases of the logic bench (K = 12, working tree of 2026-12-21,
build/acq/tb): `python3 model/seq.py --check build/acq/tb/tr/*.seq`: 2239953 edges, 3228 state
changes, seq_differences = 0; `python3 model/ftl.py --check build/acq/tb/tr/*.txt`: 11366
decisions, 0 differences. The lines are not yet in tests/rtl/tb_main.cpp (the logic bench's
harness); until they are, the check runs on the copy in build/acq/tb.
