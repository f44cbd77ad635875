# 162 cgm_bias: a MOS resistance against the kit's resistors carries no process signal at the corners

**What failed.** The first idea for a slope that follows the process was a gain set by a MOS in
triode against the block's resistors (a tap or a divider with a triode device). Measured conductance
of one fin at Vds = 20 mV, times the corner's rfac, at 25 C: slvt at Vg = 0.53 V 0.338 (ss), 0.340
(tt), 0.326 (ff) (in units of 1e-5 S); rvt 0.228 / 0.239 / 0.238; sram 0.149 / 0.162 / 0.165; at
0 and 100 C alike. It moves 4-11 % from ss to ff (most for sram, the highest threshold), against the 30-50 % that the ring's slope
needs (ss about +0.3, ff about +0.45 mV/C at vref). Scratch operating points, not committed.

**Cause.** The corners pair the resistors with the transistors (rfac 1.2 at ss, 0.8 at ff), and the
kit's ss and ff models differ mostly in oxide thickness, fin size and mobility, which scale a
MOS's conductance by about the same 1.5 between ss and ff; the work functions (phig) are the same at
every process. Any ratio of a MOS's strength to a resistor (a triode resistance, a saturated current
at a fixed gate voltage into a resistor, an overdrive set by the constant-gm current) is then nearly
the same at ss and ff. What does differ is the threshold in weak inversion: at 1 uA a fin an slvt
diode sits at 214 / 198 / 185 mV (ss / tt / ff), so a current at a fixed, process-free gate voltage
goes as exp(-Vth/(n UT)) and changes about 2.5x from ss to ff.

**Fix.** The slope term's tail is a weak-inversion slvt sensor with a process-free gate-source voltage
(a tap of vraw against a PTAT node); see cgm_bias's header and failure note 090. The term's
resistor (Rd1) still follows rfac, so about a third of the sensor's 2.5x is lost in the corners,
and with resistors that did not follow the transistors the slope would move with rfac.

**Run that shows it.** Scratch operating points of single devices (ASAP7 SS/TT/FF models, 0, 25
and 100 C); not committed.
