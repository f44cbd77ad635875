# 313 centring deck: at ff_cold the start from 0 V stopped in its down ramp with the 3 ib/4 assist

**What failed.** blk_centring at ff_cold on gm_pump's 3 ib/4 assist (failure note 310;
build/gm/cent2_4c) stopped the start from 0 V with "Timestep too small; time = 8.71002e-07 ...
trouble with node xb.ng" in the run after the C_PRE pass, so its figures were void (t_centre_us_0v
-0.1075, centre_err_mv_0v -101.5); the start from the rail ran through (done 1.36 us, -10.1 mV).
The other four corners ran both starts.

**Cause.** Not found. The stop comes 3.5 ns after the switch from C_PRE to C_DN (C_DN from
867.5 ns: the ref25 edge at 460 ns, 7.5 ns of latency and PRE_EXTRA's 400 ns), at the node where
failure note 131 met Newton diverging after an assist edge (the kit's BSIM-CMG has no voltage
limiting). It is not the transient's largest step: the same deck by hand with it at 0.2 ns instead
of 0.25 ns (build/gm/cent_ffc_try, `tran 0.2n $&tstop 0 0.2n` in both places) stopped at the same
instant, 8.71002e-07 s, so the edge's own transient is what the solver loses: at 1.5 times the
current the switches move fu, fd and the mirrors faster and farther there than at ib/2.

**Fix.** Not made: the deck's step control after an edge (its PWL corners out to 12.8 ns, KLU with
chgtol 1e-19) is the centring bench's, not changed here, and no netlist change was tried in the
time. Open: the start from 0 V at ff_cold has no figure on the 3 ib/4 assist.

**Run that shows it.** `signoff sim signoff/flaxlock.toml blk_centring --corner
tt,ff_hot,ss_hot,ff_cold -j 1 --out build/gm/cent2_4c`, its ff_cold/run.log.
