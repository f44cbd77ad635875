# 131 centring deck: "timestep too small" 1-2 ns after an assist edge, at tt as well

**What failed.** The centring deck as committed with failure note 082's fix, run by hand at tt (its
runs so far were at ss_cold only), stopped with "Timestep too small ... trouble with node xb.ng"
1.25 ns after the switch at vc_hi (1.78134 us). The new controller's runs stopped the same way
1.5-2.2 ns after assist edges: at the switch to C_BACK (2.869 us), and with step-control corners
out to 1.6 ns after each edge at the switch to C_UP instead (1.8697 us); with KLU and chgtol 1e-19
(failure note 057) the start from 0 V ran through, but the start from the rail stopped 2.2 ns
after its switch to C_BACK (3.0297 us). method = gear, itl4 = 100 and gmin = 1e-13 each stopped at
the same instant. With the fix below the five-corner run passed at tt, ss_hot, ss_cold and ff_hot,
but at ff_cold the start from 0 V stopped in the down ramp at 1.63254 us, 485 ns after the last
edge, and the start from the rail found no operating point (vctrl held at 0.735 V).

**Cause.** As in failure note 057: when fll_up falls and fll_dn rises, gm_pump's switches and their
park devices move fu, fd and the ib/2 mirror over a couple of ns; by then the step has grown back
towards the 1 ns maximum, Newton diverges through the step (the kit's BSIM-CMG has no voltage
limiting), and every shorter retry starts from the diverged iterate. The corners at 25-185 ps held
the step short only for the first few hundred ps.

**Fix.** KLU with chgtol 1e-19, and each controller edge carries PWL corners from 20 ps to 12.8 ns
after it, 0.2-0.5 ns apart over the first 5 ns (capped before the source's next edge), so the step
stays short while the switches settle. A reproducer of the failing start (the rail start's
schedule, one run to 3.15 us at tt) stops at 3.0297 us without the dense corners and runs through
with them in the same time (2.0 min each); trtol = 1 also runs through but takes 3.5 min. For
ff_cold's stop away from the edges (vctrl crossing vth_lo in the down ramp, where vc_monitor's
comparator turns over between its clock edges), the largest step is 0.25 ns instead of 1 ns: with
0.5 ns the start from 0 V ran through (5.4 min; trtol = 1 did too, in 9.1 min) but the start from the
rail stopped the same way at 1.46934 us; with 0.25 ns both run through, and tt's figures are the
same as with 0.5 ns to 0.1 uV. The operating point of the rail start gets vctrl's value as its first
guess (.nodeset), with which it is found.

**Run that shows it.** build/assist/t (scratch decks dbg2-dbg13 at tt and ffa-ffh and op1-op4 at
ff_cold, made from the deck with the corner's header; orig_tt: the committed deck at tt); then
`signoff sim signoff/flaxlock.toml blk_centring --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2 --out
build/assist/centring5`: with 1 ns it stopped at ff_cold as above; with 0.5 ns at ff_cold's rail
start (build/assist/centring5_tmax05); with 0.25 ns every corner runs through.
