# 296 standby on transistors: the ring wakes 263 MHz fast on a vreg that rose in standby

**What failed.** The standby bench at tt (benches/standby.py: the whole transistor loop locked at
5.6 GHz, 1 us of standby, wake on a reference edge) woke the ring on a vreg 33.9 mV above its locked
0.5306 V. From its first full differential swing (278 ps after the enables' rise) to the end of
the first reference cycle after wake the ring ran 263 MHz fast, then 143, 47 and 4.8 MHz over the
next three cycles, while the ring's current brought vreg back (within 1 mV 7.6 ns after wake).
The architecture's wake budget (Main loop: every handover, wake included, within 5 MHz; design
review R8) counts drift over 5 C and vctrl's droop only. The loop relocked all the same:
first phase error +78.2 ps, within 10 ps 7.5 ns after wake and for the 592.5 ns left, no slip,
one q400 change. But the ring gained 1.04 of its periods over the first 50 ns, so the phase
that the detector meets at wake is set by how far vreg rose, and so by the standby's length and
the temperature, not by the wake edge: the short check of the same bench (100 ns of standby, vreg
+20.6 mV, ring +154 MHz over the first cycle) met -31.4 ps and took 37.5 ns. One run's relock
time is not the worst over wake phases.

**Cause.** The ldo as that run simulated it (blocks/ldo.sp as it stood before its minimum load Nbl
and Cx) has no load but the stopped ring's leakage: its pass device leaks more than that, and vreg
climbs. In the transistor run it climbed 13.9 mV in the first 10 ns, 20.6 mV in 100 ns and 33.9 mV
in 1 us, still rising 0.8 mV per 100 ns at wake; its DC end is near vdd (failure notes 272 and
292, which also give the leakage into vctrl that the risen vreg brings).

**Fix.** In the ldo, not in this bench: blocks/ldo.sp now carries a minimum load (Nbl, 4 x ib) and
Cx, so that the amplifier regulates with the ring stopped. The bench's short check on that ldo
(failure note 297: 100 ns of standby) found vreg 13.6 mV above its locked value in standby and
regulated there, but the ring's returning 4.6 mA then pulled vreg 9.9 mV low on Cx's slow tail and
the wake slipped four cycles; the 1 us run of the bench on that ldo (`make standby`) was not made.
Whatever vreg does, the wake phase is not the bench's to choose: the model's standby_relock row has
to cover every phase at wake.

**Runs that show it.** build/stbyt/tt (`python3 benches/standby.py --corner tt --out
build/stbyt/tt`, working tree of 2026-12-21, 10:52-12:08: vreg_rise_mv 33.9, f_wake_err_mhz 263.4,
wake_first_ps 78.2, relock_ns 7.5) and build/stbyt/trial (the short check: lock to 110 ns, 40
cycles of standby; vreg_rise_mv 20.6, f_wake_err_mhz 153.6, wake_first_ps -31.4, relock_ns 37.5).
The later cycles' frequencies, the periods gained and vreg's return are from the run's standby.dat
by hand. Both runs' figures are the bench's final analysis of their simulations
(build/stbyt/reanalyse.py: the bench's measure() on the runs' own ngspice data).
