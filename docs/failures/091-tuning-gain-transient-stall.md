# 091 tuning: the gain transient stalled at ff_hot with one trial cgm_bias

**What failed.** With a trial cgm_bias (Rb tap K = 0.487, divider gain A = 2.81; failure note 090's
fourth row) the tuning bench at ff_hot finished its range transient normally (20239 time points,
about 1.7 minutes) and then ran its gain transient for more than 9 CPU-minutes without finishing;
it was stopped by hand. Rerun alone, the same deck printed no time point in 5 minutes. ngspice
reported no error: its operating point needed dynamic gmin stepping ("singular matrix: check nodes
n.xring.nb0a#di and outn", "check node n.xring.nb4e#di": internal nodes of the ring's bank
capacitors, whose drain, source and bulk share one net), and the transient then made no progress
from the .ic start (outp = 0, outn = 0.5 V).

**Cause.** Not established. The same gain deck ran in about 50 s at ff_hot with the previous
cgm_bias and with three other trial values of K and A, so it is not the bench's settings alone; the
trial moved vreg by a few mV at ff_hot and the band codes of the gain transient (6, 10, 14). A
stall is not a pass: under signoff the bench's 20-minute limit ends it as a failed run.

**Fix.** None in the bench. The committed cgm_bias (K = 0.61, A = 2.76) runs the tuning bench at
all five corners without it; if it recurs, the gain transient's start (.ic on the ring nodes from
a ring held static by the operating point) is where to look.

**Run that shows it.** Not reproducible from committed files (the trial netlist was a scratch
copy); the committed run is `signoff sim signoff/flaxlock.toml tuning --corner ff_hot`.
