* gm_pump (behavioural): a gated transconductance with a tanh limit, the nsel table and the assist
* currents. Not a sign-off cell.
* Ports: en nsel1 nsel0 ib vsp vsn pump_pulse fll_up fll_dn vctrl vdd vss (as blocks/gm_pump.sp).
* i(into vctrl) = Gm(N) * Vlin * tanh((vsn - vsp)/Vlin) while pump_pulse is high; Gm(N) = Gm14 * 14/N.
.param bh_gm14=148u       $ Gm at N = 14, S: docs/loop.md
.param bh_vlin=0.25       $ input range of the pair, V
.param bh_ifll=2u         $ assist current, A
.subckt gm_pump en nsel1 nsel0 ib vsp vsn pump_pulse fll_up fll_dn vctrl vdd vss
Rib ib vss 30k
Bn nn vss V = 12 + (v(nsel0)>0.35) + 2*(v(nsel1)>0.35)
Bi vss vctrl I = (v(en)>0.35)*(bh_gm14*14/v(nn)*bh_vlin*tanh((v(vsn)-v(vsp))/bh_vlin)*0.5*(1+tanh((v(pump_pulse)-0.35)/0.02)) + bh_ifll*((v(fll_up)>0.35) - (v(fll_dn)>0.35)))
.ends gm_pump
