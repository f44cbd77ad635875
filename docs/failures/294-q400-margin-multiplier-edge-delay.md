# 294: the model's q400 margin read 21.6 ps at ss_hot, on the latch's delay with the multiplier's clock edge

**What failed.** model/standby.py prints q400's sampling point after the tap's rising crossing at
lock, d = lat400 + the latch's delay − e_lock (locked.Loop.q400_distance_s), and its margin to the
nearer crossing of the 5.6 GHz tap (the architecture asks ≥ 30 ps, W8). By hand on the model
bench's block runs with the acquisition and latch keys of this working tree (build/stby,
run_corner.py; lat400 from the model bench's ss_pulser run, the latch's delay from
benches/model_latch.py): d = 53.6 / 66.6 / 67.7 / 45.1 / 43.9 ps and margin 35.7 / 22.6 / 21.6 / 44.2 / 43.9 ps at
tt / ss_cold / ss_hot / ff_hot / ff_cold (N = 14; the same on the acquisition runs of the ldo of
11:43, build/stby/CORNER_final.out). At ss the margin is 7–8 ps short of the 30 ps.

**Cause.** p["latch"]["delay_s"] is sa_latch's sampling point measured with cp_mult's own clock
edge (design review L4): 19.3 / 25.9 / 26.5 / 15.9 / 14.7 ps after the clock's vdd/2 at tt /
ss_cold / ss_hot / ff_hot / ff_cold, on edges of 63–129 ps 10–90 %. The q400 latch is clocked by
ss_pulser's lat400, not by a multiplier; blk_sa_latch, with 20 ps clock edges, samples 11.3–16.2 ps
after the clock (16.2 at ss_hot). Taken with that figure, d at ss_hot would be about 57 ps and the
margin about 32 ps. The model has one latch delay for all three latches.

**Fix.** Not made in the model: it has no measured delay of the latch on lat400's edge. The model
bench's latch run could measure the q400 latch on lat400's own edge (ss_pulser driving sa_latch's
clock pin) and p["latch"] carry it beside the multiplier-edge delay; locked.Loop.q400_instant_s
would read it. Until then the model's q400 margin is a bound on the late side, and the loop bench's
transistor q400 margin (benches/loop.py, q400_margin_ps) is the figure to judge W8 by.

**Run that shows it.** `python3 build/stby/run_corner.py ss_hot stby/mb` (model_q400_distance_ps,
model_q400_margin_ps), and the delays in build/latchm/CORNER/latch_params.json; working tree of
2026-12-21.
