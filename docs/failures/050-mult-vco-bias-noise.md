# 050 mult: the first multiplier VCO was far over its jitter budget

**What failed.** The first cp_vco was a current-fed three-stage ring: vctrl drove a degenerated slvt
NMOS (7.5 kOhm), whose current a PMOS mirror copied eight times into the ring's supply node. Its range
was right at every corner, but its noise was not: `.noise` of the ring's supply current at the
425 MHz bias point (tt, scratch deck) gave 17 pA/rtHz white on 116 uA, with a flicker corner near
100 kHz. Through the ring's 2.5 MHz/uA and a linear model of the multiplier loop (crossover 2.2 MHz),
that is about 15.6 ps rms against the 3 ps budget (flaxlock architecture, Blocks: cp_mult).

**Cause.** In a current-controlled ring the relative current noise is the relative frequency noise,
and the mirror multiplies the reference branch's noise (its diode's, mostly) by its ratio. A second
version, a ring fed from a PMOS current source and held by a PMOS source follower (gate = vctrl),
helped only where the follower dominates: with a 160 kHz RC filter on the source's bias, `.noise` of
vring was still 13 nV/rtHz at 1 MHz (8-10 ps rms); with the bias ideal it fell to 2.5 nV/rtHz, so the
bias chain was the cause.

**Fix.** cp_vco now holds vring with the follower and feeds it from a current source whose gate is
filtered at 10 kHz (400 kOhm, 40 pF, kept charged while en is low so that the ring starts at once),
and runs the ring at about 0.55 mA (typical) for its own thermal noise. `.noise` at the 425 MHz point
(tt): vring 2.3 nV/rtHz at 3 MHz. Estimated jitter (linear loop model, crossover 2.9 MHz, the ring's
own thermal noise from the ring phase-noise formula with P = 0.25 mW): about 1.5 ps from the
regulator and bias, 1.9 ps from the ring, 2.5-3 ps rms together. This is an estimate, not a
simulated jitter; the cost was VCO power (0.50-0.65 mW over corners, cp_vco deck).
