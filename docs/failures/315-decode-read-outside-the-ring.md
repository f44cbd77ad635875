# 315 logic: an acquisition took a read that the ring cannot make (10650 MHz at ss_hot)

**What failed.** In the cold-start model at ss_hot (model/acquire.py's 384 cold starts on
build/acq/ss_hot/p.json with build/acq/multfix.py, the working tree with the start band BAND0 and the
FLL's |e| <= 2; build/acq/ss_hot/rows.out), the first decode of N = 13 from vctrl 0.665 V, on band 15
with the ring at 4653.3 MHz, was accepted as 10650 MHz; band_set went to band 31 and took six decodes
in all: lock at 15.92 us against the cold_start row's 12 us, the worst of the run (failure notes 283
and 307 give the mechanism: a latch whose alias sits at a fold reads its own noise, and a far
candidate then fits the counts within the tolerance and the margin).

**Cause.** The decoder's table spans 1.5-12 GHz (the flaxlock architecture, Frequency plan), but the
ring spans only 3.684-8.792 GHz over the five corners and every band, vctrl 0.15-0.50 V (tuning;
docs/blocks.md), and an acquisition's decode reads it with vctrl centred. Nothing checked a read
against what the ring can make, so a read 2.3 times the ring's frequency was taken as the truth.
A window to 8.5 GHz would itself have been wrong: ff_hot's band 31 runs at 8.547 GHz with vctrl
centred and 8.787 GHz at 0.50 V (build/acqb/ff_hot/acq_params.json, bands_acq).

**Fix.** rtl/seq.sv refuses, in an acquisition, a read outside F_LO_Q..F_HI_Q = 3.0-9.6 GHz
(7680-24576 FQ): 0.68 GHz (18 %) below ss_hot's band 0 at 0.15 V, room for the doubled wire (not
run; it only slows the ring) and vreg's spread; 0.81 GHz (9 %) above ff_hot's band 31 at 0.50 V,
where vreg's +3 % at Kvdd <= 12.6 GHz/V adds at most 0.2 GHz. The read is the one seq takes
(f_q, or f_q + dstep_q after the third window); a refusal goes the way of any refusal (the third
window, then longer windows). sns_decode itself is unchanged: its table, tolerance and margin are
as they were, and the measure command and the ftl_read row still read its whole 1.5-12 GHz
(C3's pairs at 2650 and 2987.5 MHz, the logic bench's decoder vectors). The sequencer's mirror,
model/seq.py, applies the same window from seq.sv's parameters, and model/ftl.py's sns_decode stays
the module's own (the trace check compares it).

**The run that shows it.** The same 384 cold starts on the changed model
(`python3 build/dec/run_corner_root.py /work/main ss_hot build/dec/gate/ss_hot`): the case's first
read refused, the third window read it right, lock at 10.92 us; no other case changed; coldstart_us
14.44 us, set by two N = 14 starts with two refusals at a fold each (failure note 283, not this
window's), decode_wrong 0, decode_refused 10 (9 before). At tt, ss_cold and ff_hot the window
changed nothing (build/dec/gate/CORNER/rows.out).
