# 242 detector: the device-only window's boost ratio moves in steps of whole fins

**What failed.** Boost halves the device-only window's charge current (stack B in parallel with
stack A while boost is low). Stacks of one-fin slvt gave a ratio of 1.67 to 1.93 (the gates' fixed
delay is in each window once, so B must be stronger than A), and each change of one device's fins or
flavour moved it 0.03 to 0.15: 1.89-1.92 (B's last device 1-fin slvt, build/taup/r_t7), 1.95-2.02
(2-fin slvt, r_f1), 2.00-2.07 (3-fin slvt, r_f3), 2.05-2.09 (A's last lvt, r_f5), 2.01-2.06 (r_f6),
against the aim 1.95-2.05 at every corner. A high-threshold device in B (rvt, sram) widened the
spread over the corners (B weaker at ss): 1.94-2.01 with rvt (r_g6), and added supply sensitivity
(note 241). The wire loads of the new stack nodes (0.15 fF each) took about 0.06 off the ratio
(1.92-1.99, build/taup/fin1, against 1.99-2.03 without them, r_t8).

**Cause.** One fin is the smallest step of a device, and a stack of three or four sets the
current: a fin more or a flavour lower on one device moves a branch by 5 to 30 %.

**Fix.** A's last device lvt (A a little weaker at ss than B, which narrows the spread), B's boost
switch lvt and its last device 2-fin lvt: 1.97-2.03 over the five corners (blk_ss_pulser,
build/taup/fin2). Open: the doubled-wire run gives 1.93 at tt (build/taup/wire2x).

**Run that shows it.** The scratch runs named above (ss_pulser variants with blk_ss_pulser's deck,
by hand, build/taup/), then blk_ss_pulser at five corners (build/taup/fin2).
