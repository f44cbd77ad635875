# 318 loop bench: the 20 ps step taken while the loop still tracked the ldo's Cx settling (model_match 36 % at ss_hot)

**What failed.** In the CI run of commit 940994c (`.ci/run` on a clean clone), the loop bench's
step against the model (row model_match, step_error_pct) was 36.5 % at ss_hot and over 20 % at a
second corner (five values 7.05-36.48 %); 15.6 % at tt by hand (build/lead/loop_tt, commit
5d5b400's benches), where the CI of 1d62df7, before the ldo's Cx (failure notes 300-304), had 9.96 %.
At tt the transistors' response overshot to 5.3 ps against the model's 3.4 ps and then stood about
2.7 ps off the model's to the end of the run; the phase error before the step (the baseline) had
moved from -5.9 ps to -2.9 ps over the 50 ns before the step, and after it the error settled near
-0.3 ps: the baseline was not the loop's locked state.

**Cause.** The ldo's Cx (10 pF in series with Rx, failure note 304) starts at the operating point's
value, where the ring is stopped and draws 4.82 mA; running, it draws 4.99 mA (tt). Cx then settles
through the Rx Cx doublet: with vctrl held by a source (ring, ldo, cgm_bias, out_buffer; by hand,
build/lead/drift_tt, 400 ns) xr fell from 457.3 to 451.9 mV, vreg rose from 529.79 to 530.25 mV
with a time constant of about 55 ns, and the ring by 4.5 MHz (Kvdd 10 GHz/V). In the closed loop
the ring's frequency at a fixed vctrl (its frequency less Kv times vctrl's move, 10 ns windows of
build/lead/loop_tt) rose by the same 5 MHz over the first 200 ns: a frequency ramp, which a type-II
loop follows with a phase error that moves with the ramp's rate, so the error was still moving
through the locked window and the step's baseline. The model has no such ramp (it starts locked).
The creep is the ldo's (any step of the ring's current moves vreg by about 2.6 ohm times the step
for some 200 ns), but in the lock it is small: the step moves vctrl by 4 mV, the ring's current by
about 4 uA, vreg by about 10 uV, the ring by about 0.1 MHz.

**Fix.** At DC Rx carries no current, so xr settles to the pass gate o, and o itself follows the
ring's load within a few ns. The loop bench's refine run now reads o with the ring running at the
preset band and vctrl, and the phase and loop runs start Cx there (`.ic v(xldo.xr)`, benches/loop.py
ldo_settled; the refine run itself starts Cx at the band search's o at 0.325 V, so its frequencies
are read on a settled vreg too). With vctrl held, the ring then moved by 0.2 MHz over 120 ns in
place of 4.5 MHz (build/lead/drift2_tt). benches/standby.py takes the same start. In the product
the ring runs through the whole acquisition (8-13 us, row cold_start) before the main loop takes
over, so Cx has settled long before; the start from the operating point was the bench's own.
By hand after the fix (build/lead/fix_tt, fix_ss_hot with the block runs of loop_tt and loop_sshot;
fixm_ss_cold, fixm_ff_hot, fixm_ff_cold whole): model_match 10.4 / 7.8 / 8.1 / 5.4 / 9.1 % at tt /
ss_hot / ss_cold / ff_hot / ff_cold, locked at every corner (ss_hot had been unlocked, -11.9 ps in
the locked window, build/lead/loop_sshot), the locked phase error +0.34 ps at tt (was -5.07 ps).

**The fix's first CI run.** `.ci/run` on commit e2ede3a stopped the loop bench at every corner with
AttributeError: under signoff, benches/pll.py's Setup had no `behav` (the list of behavioural views
is a by-hand option), which ldo_settled reads; the by-hand runs above could not show it. Setup now
holds an empty list under signoff. Checked by hand through the signoff path (SIGNOFF_* variables on
that run's header and netlist, build/lead/sigtest): preset band 18, vctrl 0.3625 V, pass gate
0.45192 V, and the loop deck carries `.ic v(xldo.xr)=0.451920`; that CI run was stopped in its faults.
The CI run of commit 7de5b05 then passed (SIGNOFF OPEN): model_match 5.36-10.37 % over the five
corners, the worst at tt.
