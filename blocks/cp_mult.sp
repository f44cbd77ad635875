* cp_mult: plain charge-pump ring multiplier for the tracking loop's latch clocks: clk = 15 x ref25
* (375 MHz) with ratio17 low, 17 x ref25 (425 MHz) with it high. PFD of kit flip-flops with a reset
* delay, 20 uA charge pump, passive filter, follower-regulated ring VCO, /15 or /17 TSPC divider and a
* lock detector. Two instances (one per latch clock) run from the same ref25 (ref_div16).
* Ports: en (in, 0/vdd; low: VCO stopped, filter discharged, lock low; raising it is a cold start)
*        ref25 (in, 25 MHz, 0/vdd)  ratio17 (in, 0/vdd, static)
*        ib (in, its own cgm_bias pin, ib_m375 or ib_m425: 10 uA at tt, 7.3-14.6 uA over the corners
*            (blk_cp_vco_bias); ends in cp_pump's diode, pin about 0.3 V)
*        clk (out, 0/vdd, 375 or 425 MHz, drives one sa_latch clock and the logic's clock buffer)
*        lock (out, 0/vdd; high after 32 consecutive PFD pulses within reset delay + 50 ps)  vdd vss
* Budget (flaxlock architecture, Blocks; design review R6, R10): VCO 300-550 MHz at every corner,
* lock <= 4 us from cold, <= 3 ps rms jitter, <= 0.8 mW. Bench: benches/blocks/cp_mult.sp
* (blk_cp_mult); preset near lock in ftlread.
.include cp_pfd.sp
.include cp_pump.sp
.include cp_filter.sp
.include cp_vco.sp
.include cp_div.sp
.include cp_lock.sp
.subckt cp_mult en ref25 ratio17 ib clk lock vdd vss
Xpfd en ref25 div upb dnb vdd vss cp_pfd          $ phase-frequency detector
Xcp en upb dnb ib vctrl vdd vss cp_pump           $ charge pump, 20 uA; holds the ib diode
Xlf vctrl vss cp_filter                           $ loop filter
Xvco en vctrl ib clk vdd vss cp_vco               $ VCO; its bias mirror's gate is the ib diode node
Xdiv en clk ratio17 div vdd vss cp_div            $ /15 or /17
Xlock en upb dnb lock vdd vss cp_lock             $ lock detector
Cw_div div vss {cw}       $ local wire load
Cw_upb upb vss {cw}       $ local wire load
Cw_dnb dnb vss {cw}       $ local wire load
Cw_vctrl vctrl vss {cw}   $ local wire load
.ends cp_mult
