* ss_pulser (behavioural): delayed copies of ref through ideal delay lines, combined into the
* sampling pulse, the pump pulse and the q400 latch clock. Not a sign-off cell.
* Ports: en boost ref ib smp_pulse pump_pulse lat400 vdd vss (as blocks/ss_pulser.sp).
* smp_pulse: ref + 30 ps to ref + 50 ps (the sampling instant is ref + 50 ps);
* pump_pulse: ref + 60 ps for tau_p = 200 ps (400 ps with boost); lat400: sampling instant + 45 ps.
.subckt ss_pulser en boost ref ib smp_pulse pump_pulse lat400 vdd vss
Rib ib vss 30k
T1 ref vss d30 vss Z0=1k TD=30p
R1 d30 vss 1k
T2 ref vss d50 vss Z0=1k TD=50p
R2 d50 vss 1k
T3 ref vss d60 vss Z0=1k TD=60p
R3 d60 vss 1k
T4 ref vss d260 vss Z0=1k TD=260p
R4 d260 vss 1k
T5 ref vss d460 vss Z0=1k TD=460p
R5 d460 vss 1k
T6 ref vss d95 vss Z0=1k TD=95p
R6 d95 vss 1k
Bsmp smp_pulse vss V = v(vdd)*(v(en)>0.35)*0.25*(1+tanh((v(d30)-0.35)/0.02))*(1-tanh((v(d50)-0.35)/0.02))
Bpmp pump_pulse vss V = v(vdd)*(v(en)>0.35)*0.25*(1+tanh((v(d60)-0.35)/0.02))*(1-tanh(((v(boost)>0.35 ? v(d460) : v(d260))-0.35)/0.02))
Blat lat400 vss V = v(vdd)*(v(en)>0.35)*0.5*(1+tanh((v(d95)-0.35)/0.02))
.ends ss_pulser
