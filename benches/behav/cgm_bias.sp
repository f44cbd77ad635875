* cgm_bias (behavioural): ideal currents and reference voltages. Not a sign-off cell.
* Ports: en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd vss.
.subckt cgm_bias en ib_pump ib_sspd ib_ldo ib_buf ib_m375 ib_m425 vref vth_lo vth_hi vdd vss
Bi1 vdd ib_pump I = 10u*(v(en)>0.35)
Bi2 vdd ib_sspd I = 10u*(v(en)>0.35)
Bi3 vdd ib_ldo I = 10u*(v(en)>0.35)
Bi4 vdd ib_buf I = 10u*(v(en)>0.35)
Bi5 vdd ib_m375 I = 10u*(v(en)>0.35)
Bi6 vdd ib_m425 I = 10u*(v(en)>0.35)
Bvr vref vss V = 0.53*(v(en)>0.35)
Bvl vth_lo vss V = 0.185*(v(en)>0.35)
Bvh vth_hi vss V = 0.465*(v(en)>0.35)
.ends cgm_bias
