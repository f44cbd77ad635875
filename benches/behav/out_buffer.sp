* out_buffer (behavioural): linear sampler tap, hard-limited clock and latch taps, with the transistor
* block's ports. Not a sign-off cell; used by the behavioural loop deck only.
* Ports: en inp inn ckp ckn smp smn latp latn vdd vss (as blocks/out_buffer.sp).
* smp - smn = bh_ks * (inp - inn): 0.2 V differential peak for the ring's 0.53 V phases, about a
* 0.3 V common mode: the sine-like tap of the plan (peak over slope 1 rad).
.param bh_ks=0.377        $ tap gain: 0.2 V / 0.53 V
.param bh_vcm=0.3         $ tap common mode for NMOS sampling switches
.subckt out_buffer en inp inn ckp ckn smp smn latp latn vdd vss
Bsp smp vss V = bh_vcm + 0.5*bh_ks*(v(inp)-v(inn))*(v(en)>0.35)
Bsn smn vss V = bh_vcm - 0.5*bh_ks*(v(inp)-v(inn))*(v(en)>0.35)
Bcp ckp vss V = 0.5*v(vdd)*(1 + tanh(40*(v(inp)-v(inn))))
Bcn ckn vss V = 0.5*v(vdd)*(1 - tanh(40*(v(inp)-v(inn))))
Blp latp vss V = 0.5*v(vdd)*(1 + tanh(40*(v(inp)-v(inn))))
Bln latn vss V = 0.5*v(vdd)*(1 - tanh(40*(v(inp)-v(inn))))
.ends out_buffer
