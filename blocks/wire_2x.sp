* Wire load of every local net, doubled-wire variant: 0.3 fF a net (specification: every corner is
* rerun with wire loads doubled). Selected by `signoff run signoff/flaxlock.toml -D wire=2x`.
.param cw=0.3f
