# 319 logic: flaxlock_ctrl did not compile in Icarus, so the reset test could not run

**What failed.** The specification asks the logic to pass "a reset test in Icarus that fails on any
unknown output". The logic bench ran the RTL in Verilator only; no reset test existed, and
`iverilog -g2012` (Icarus 13.0) stopped on rtl/sns_table_pkg.sv: "sorry: unpacked array parameters
are not supported yet" at both decoder tables. The logic bench's new case reset_icarus showed it:
`SIGNOFF_DIR=/tmp/rtl_step1 python3 benches/rtl.py --only registers` on commit 894a0d9 gave
failures = 1, case reset_icarus MISS, the Icarus compile failed at lines 12 and 365.

**Cause.** Verilator takes an unpacked array localparam; Icarus 13 does not, nor a packed
two-dimensional one. Past the tables, Icarus also wants an explicit cast where a conditional between
two enum constants is assigned to an enum: band_set's mode_nx, seq's st in acquire and the argument
of seq's to_fail.

**Fix.** rtl/gen_sns_table.py writes each table as a function of the entry's index (a case a line,
0 past the last entry; a ROM in synthesis): `sns_table(i)`, `sns_table_b(i)`; sns_decode calls them
where it indexed the arrays, and model/ftl.py reads the entries from the functions' case lines (the
same 350 and 438 entries as before, compared by hand entry for entry). The three assignments carry
`mode_t'(...)`, `state_t'(...)`, `fail_t'(...)`.

**Run that shows it.** The logic bench by hand, `SIGNOFF_DIR=/tmp/rtl_fix python3 benches/rtl.py`
(all cases): failures 0 of 53 cases, reset_icarus 0 unknown outputs at 400 clk_ref edges (8 in
reset, 392 after the release, over 1 us); lint 0 warnings; ftl_decisions 11439 with 0 differences,
seq_edges 2237910 with 0 differences, and every other figure and seeded note the same as the bench
on the tree before the change (/tmp/rtl_base). Icarus still prints "sorry: constant selects in
always_* processes are not fully supported" for some always_comb blocks: it makes such a block
sensitive to the whole vector, which changes no value, and the compile exits 0.
