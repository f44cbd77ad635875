# 042 detector: transmission gate too weak for the pump current

**What failed.** After the pump's tails were raised for linear range, its output still compressed:
at ss_hot the DC current at vsn - vsp = -0.2 V was 59 % of Gm x 0.2 V (DC sweep, ideal 10 uA ib,
vctrl held at 0.33 V).

**Cause.** The 1-fin lvt transmission gate between o and vctrl dropped 0.2 V at 18 uA (o at
0.13 V with vctrl at 0.33 V); the sink mirror left saturation and the source and sink no longer
copied Ia and Ib.

**Fix.** 4-fin gate halves (under 50 mV at 20 uA) and 2-fin drivers. The gate's off leakage, with
o held near mid-range between windows, stays in the tens of pA (note 043).

**Run that shows it.** blk_gm_pump: lin_m200_pct / lin_p200_pct 96.7 / 97.0 at tt, 93.8 / 97.5 at
ff_hot (see the datasheet figures of the other corners).
