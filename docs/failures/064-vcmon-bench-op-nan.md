# 064 vc_monitor bench: operating points of several copies failed (NaN) at random points

**What failed.** The first blk_vc_monitor deck ran four copies of the block side by side (four
mismatch seeds at once) and found each copy's trip point by bisection on operating points. At
ss_cold one operating point in a few hundred failed ("Transient op failed, timestep too small",
every node NaN), at vctrl values far from any threshold (0.169 V, 0.497 V); the bisection then went
on with a stale reading and one seed's offset came out as 32 mV (sigma 10.3 mV instead of 6.7 mV),
and signoff counts the run as void.

**Cause.** Not found in the circuit: the failures moved when anything unrelated changed (removing
a .nodeset, the calibration capacitor, the step-control sources, rshunt 1e14 -> 1e12, or
noopiter each made one failing case converge and another fail). The log shows singular-matrix
warnings on the devices' internal thermal nodes (#t; the kit's models have shmod = 0) before gmin
stepping, then NaN.

**Fix.** The deck runs one copy and takes the seeds one after another, and sets no .nodeset. The
16-seed bisection at ss_cold then ran with no error (384 operating points), as it did with
noopiter or rshunt 1e12 without a .nodeset.

**Run that shows it.** Scratch offset deck, ss_cold: 9 errors with four copies and a .nodeset;
none with one copy and no .nodeset. blk_vc_monitor at five corners after the change (the final
report lists them).
