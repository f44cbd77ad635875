* ss_sampler (behavioural): ideal switches onto hold capacitors, tracking while smp_pulse is high.
* Not a sign-off cell. Ports: smp_pulse inp inn vsp vsn vdd vss (as blocks/ss_sampler.sp).
.model bh_sw sw vt=0.35 vh=0 ron=500 roff=1e12
.subckt ss_sampler smp_pulse inp inn vsp vsn vdd vss
S1 inp vsp smp_pulse vss bh_sw
S2 inn vsn smp_pulse vss bh_sw
Ch1 vsp vss 5f
Ch2 vsn vss 5f
.ends ss_sampler
