# 203 model bench's block runs: the held slope's fit window held two points

**What failed.** Run 6 of `benches/model_blocks.py` fitted the held characteristic's slope over the
points within 12 ps of its zero. At ss_cold and ff_cold the bench stopped with "sampler run N=12:
fewer than three points within 12 ps of the zero".

**Cause.** The 24 copies a channel sit a period / 24 apart: 8.7 ps at 4.8 GHz, so a zero midway
between two copies leaves only two inside +-12 ps.

**Fix.** The fit takes +-15 ps (SLOPE_SPAN), at least three points at 8.7 ps; the tap is linear to
about +-40 ps of its crossing (peak 0.19-0.23 V over 4.0-5.3 V/ns), so the wider span reads the same
slope.

**Run that shows it.** `python3 benches/model_blocks.py --corner ss_cold` and `--corner ff_cold`.
