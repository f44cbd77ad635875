* ldo (behavioural): an ideal follower of vref with a small output resistance. Not a sign-off cell.
* Ports: en vref ib vreg vdd vss (as blocks/ldo.sp).
.subckt ldo en vref ib vreg vdd vss
Rib ib vss 30k
Bv vo vss V = v(vref)*(v(en)>0.35)
Ro vo vreg 1
.ends ldo
