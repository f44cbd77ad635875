# 322 tuning: an initial solution with one trk line at 0 V read as drift

**What failed.** On attempt 3 of failure note 321 (a cgm_bias not landed), the tuning bench at
ff_hot read drift_ppm_per_c 1040: the 95 C transient ran the 4.8 GHz channel band at 4.778 GHz
against 4.797 at 100 C and 4.794 at 105 C, though vreg moved 2.1 mV a step at each of the three
(build/i28/tun_new_ff_hot). The deck's "Initial Transient Solution" held the ring's trk line l1 at
1e-10 V while l0 and l2-l5, on the same pin through the same divider, sat at 0.475 V: a solution
that breaks l1's own resistor divider, after dynamic gmin stepping ("singular matrix" at an inner
node of a trk capacitor). With l1 at 0 V the cell's capacitor is in, and the ring ran 0.4 % slow.

**Cause.** ngspice's operating point, not the circuit: the same deck with any of `klu`,
`pivtol=1e-15 pivrel=1e-4` or `cshunt=1e-15` on its .options line (or rshunt 1e11) put l1 at
0.475 V and read 4.7988 GHz. The bench saved only outp, outn and vreg, so nothing saw it.

**Fix.** Each tuning transient also saves the twelve trk lines; where the lines of one pin (0-5,
6-11) are more than 1 mV apart at t = 0, the transient is run again with the next option set
(OP_OPTIONS, as the mismatch bench's operating points), and none left is a bench error. The bench
prints op_retries, and the reruns count in its simulated time. pll.run_ngspice takes the options.
On attempt 3's block the ff_hot drift then read -120 ppm/C with one rerun (build/i28/tun2_ff_hot);
on the committed block at ff_hot (`python3 benches/tuning.py --corner ff_hot`, build/i28/
tun_fix_base_ff_hot) the figures are those before the fix (f_low 4.47132 GHz, drift -120.2 ppm/C),
op_retries 0. The CI run of commit 7101a9a ran the fixed bench at five corners (SIGNOFF OPEN).
