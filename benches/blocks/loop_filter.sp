loop_filter block bench: impedance seen at vctrl, at the corner's rfac and cfac
* Measures |Z| at 1, 6.1 (f_c) and 100 MHz in kohm and the phase lead at f_c in degrees.
* Row: none (block deck; the loop's rows use the filter through the loop bench).
iin 0 vctrl dc 0 ac 1
x1 vctrl 0 loop_filter
rdc vctrl 0 1g
.save all
.ac dec 50 10k 1g
.meas ac z1 find vm(vctrl) at=1e6
.meas ac z6 find vm(vctrl) at=6.1e6
.meas ac z100 find vm(vctrl) at=100e6
.meas ac p6 find vp(vctrl) at=6.1e6
.meas ac z_1mhz_kohm param='z1/1e3'
.meas ac z_fc_kohm param='z6/1e3'
.meas ac z_100mhz_kohm param='z100/1e3'
.meas ac phase_fc_deg param='p6*180/3.14159265+90'
.end
