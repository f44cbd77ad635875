* Wire load of every local net, single-wire variant: 0.15 fF a net (specification: each local net
* carries 0.15 fF). Included by signoff/flaxlock.toml through [spice] include; the doubled-wire run
* takes blocks/wire_2x.sp instead.
.param cw=0.15f
