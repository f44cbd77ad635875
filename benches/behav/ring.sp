* ring (behavioural): a voltage-controlled quadrature oscillator standing in for the transistor ring,
* with the transistor block's ports. Not a sign-off cell; used by the behavioural loop deck only.
* Ports: en vctrl b4 b3 b2 b1 b0 trk11 .. trk0 trk_fast outp outn vreg vss (as blocks/ring.sp).
* All twelve trk cells act, each at once (the transistor cells' slew-limited ramp is not modelled,
* so trk_fast is a port only).
* f = f_band(b) * (1 + Kv/f0 * (vctrl - 0.325 V)) * (1 + trk_step * (trk count - 6))
*   f_band(b) = bh_fmin * bh_kband^b: 32 bands of a constant ratio, as a binary bank gives roughly,
*   with trk at mid-travel (six of twelve cells on, as the logic loads it).
* outp/outn are the two phases of a sine of amplitude vreg/2 about vreg/2 (a sine-like ring).
.param bh_fmin=4.0e9      $ band 0 at mid control voltage, Hz
.param bh_kband=1.0175    $ band-to-band ratio: 1.75 % a step
.param bh_kvf0=0.10       $ Kv/f0 in 1/V, flat over bands (the plan's aim)
.param bh_trk=0.0044      $ one trk cell: a quarter of a band step (the ring's cells: 24-35 MHz at 5.6 GHz, 0.43-0.63 %)
.subckt ring en vctrl b4 b3 b2 b1 b0 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 trk_fast outp outn vreg vss
Bcode code vss V = 16*(v(b4)>0.35) + 8*(v(b3)>0.35) + 4*(v(b2)>0.35) + 2*(v(b1)>0.35) + (v(b0)>0.35)
Btrk ntrk vss V = (v(trk11)>0.35) + (v(trk10)>0.35) + (v(trk9)>0.35) + (v(trk8)>0.35) + (v(trk7)>0.35)
+ + (v(trk6)>0.35) + (v(trk5)>0.35) + (v(trk4)>0.35) + (v(trk3)>0.35) + (v(trk2)>0.35)
+ + (v(trk1)>0.35) + (v(trk0)>0.35)
Bw w vss V = 2*3.14159265359e-9*bh_fmin*pwr(bh_kband, v(code))*(1 + bh_kvf0*(v(vctrl)-0.325))*(1 + bh_trk*(v(ntrk) - 6))
* Quadrature integrators in units of ns: dx/dt = -w y + a x (1 - r^2), dy/dt = w x + a y (1 - r^2)
Bx vss x I = 1e-9*(-v(w)*v(y) + 0.05*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))*(v(en)>0.35)
By vss y I = 1e-9*( v(w)*v(x) + 0.05*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))*(v(en)>0.35)
Cx x vss 1e-18
Cy y vss 1e-18
Rx x vss 1e12
Ry y vss 1e12
Bp outp vss V = 0.5*v(vreg)*(1 + v(x))
Bn outn vss V = 0.5*v(vreg)*(1 - v(x))
.ends ring
