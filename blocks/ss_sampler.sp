* ss_sampler: differential track and hold of the ring's sampler tap. Tracks inp - inn while
* smp_pulse is high and holds it on vsp - vsn from its falling edge (the sampling instant) for the
* rest of the 2.5 ns reference cycle, where gm_pump reads it.
* Ports (flaxlock architecture, Blocks; flaxlock block interfaces, Main loop):
*   smp_pulse  in   0/vdd, about 20 ps high once a reference cycle, from ss_pulser
*   inp inn    in   out_buffer's smp/smn tap: sine-like, 0.15-0.25 V differential peak, common
*                   mode 0.25-0.35 V
*   vsp vsn    out  held sample (vsp follows inp); drives gm_pump's PMOS pair (0.65 fF each)
*   vdd vss    supply 0.665-0.735 V, ground
* Budget (flaxlock architecture, Main loop): the detector (pulser, sampler, pump) 0.6 mW at tt,
* 0.8 ps rms with an in-band floor <= -105 dBc/Hz, under about 60 devices together; track a
* 5.6 GHz sine within the pulse, small droop, pedestal common mode, small kickback.
* Bench: benches/blocks/ss_sampler.sp (blk_ss_sampler); in the loop: loop.
*
* Sizing: the hold capacitance per side is the pump's input (0.65 fF, blk_gm_pump) plus ssm_ch and the
* switch, about 2 fF: kT/C is 1.4 mV rms a side, 2.0 mV differential, 0.29 ps at S = 7 V/ns, an
* in-band floor near -126 dBc/Hz at 5.6 GHz (sampled white noise: (2 pi f0 sigma_t)^2 / f_ref).
* ssm_ch is an ideal capacitor: linear at the 0.3 V common mode, where a MOS capacitor would sit at
* its threshold; its +-20 % spread moves only the track time constant and the pedestal. The slvt
* switch (4 fins, about 2 kohm at 0.4 V overdrive) gives a track time constant near 4 ps, so the
* held value follows the 5.6 GHz sine within the pulse (slope gain 1.01 at tt, blk_ss_sampler).
* Charge injection and clock feedthrough are common mode: both halves are identical and see the
* same gate edge; in lock vsp = vsn, so what is left differentially is mismatch only. No dummies:
* the common-mode pedestal (about 20 mV down, blk_ss_sampler) suits the pump's PMOS pair and saves
* the pulse driver a complementary edge.
*
.param ssm_ch=1.2f   $ explicit hold capacitance per side, on top of the pump's gate
.subckt ss_sampler smp_pulse inp inn vsp vsn vdd vss
Nsp vsp smp_pulse inp vss nmos_slvt nfin=4   $ switch, positive side: 4 fins, tau = Ron*Chold near 4 ps
Nsn vsn smp_pulse inn vss nmos_slvt nfin=4   $ switch, negative side, identical
Chp vsp vss {ssm_ch*cfac}                     $ hold capacitor, positive side
Chn vsn vss {ssm_ch*cfac}                     $ hold capacitor, negative side
.ends ss_sampler
