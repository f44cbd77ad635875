# 058 mult, ref_div16: no operating point at full supply at ss_cold

**What failed.** blk_cp_mult took its operating point at full vdd with en low. At ss_cold that
failed: gmin stepping, source stepping and ngspice's transient operating point all gave up, with
vctrl at 5076 V and then NaN in the last iteration (scratch, build/mult/cm/op_ss_cold.sp, KLU). At tt
the same deck found it. blk_ref_div16's operating point at full vdd failed at ss_cold as well (056),
with KLU too (build/mult/dv, a50_ss_cold.sp).

**Shortest deck.** cp_pfd alone at ss_cold, en, ref and div low (build/mult/pf1.sp): fails. Parts of
it at the top level (build/mult/tq_*.sp): the two kit DFFASRHQNx1 flip-flops held in reset find it,
and so do one flip-flop with the NOR on its QN or the NOR and delay alone; the two flip-flops with
the NOR of both outputs do not. So the trouble is not one node or device that lacks a DC path: every
node has one, and each part alone solves.

**Cause.** Newton from the all-zero first guess diverges: the kit's BSIM-CMG Verilog-A has no voltage
limiting, an iterate far outside the rails gives NaN in a device evaluation, and no continuation
recovers from NaN. Which circuit diverges depends on the corner and on the linear solver's
rounding: with Sparse 1.3 (this ngspice's default) even one kit DFFHQNx1 at tt with its inputs low
ended in NaN (build/mult/ff2.sp), where KLU solved it; at ss_cold the divider's four flip-flops solved
with nodesets of 0 V on their outputs (build/mult/dv/op2.sp).

**Fix.** Both decks raise vdd from 0 as 1 - exp(-t/0.5 ns) with en low (ref_div16 did already for
056), so that the operating point is the all-zero one and the circuit powers up in the transient,
where the truncation-error control of failure note 057 keeps the steps short; ratio17 follows the
same ramp. Both decks use KLU. Nodesets were not used: they name kit-internal or power-up states
that differ by corner.

**Runs that show it.** blk_ref_div16 at ss_cold from the ramp (build/mult/div_ss_cold) and the
blk_cp_mult runs of the report of this change.
