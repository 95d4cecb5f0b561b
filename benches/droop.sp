droop of the stored correction over 20 us while the line moves

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp
.param vcal=0.9
.param vstep=0.1

* supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
* 1 nA pushed into iref, 5 uA pushed into ibias
Iref vdd iref 1n
Ibias vdd ibias 5u
* buffer load
Cload out vss 2p

* photodiodes
* row 0 lit at the reference current
XPD0 pd0 vss photodiode
Iph0 pd0 vss 1n
XPD1 pd1 vss photodiode
Iph1 pd1 vss 10p
XPD2 pd2 vss photodiode
Iph2 pd2 vss 10p
XPD3 pd3 vss photodiode
Iph3 pd3 vss 10p
XPD4 pd4 vss photodiode
Iph4 pd4 vss 10p
XPD5 pd5 vss photodiode
Iph5 pd5 vss 10p
XPD6 pd6 vss photodiode
Iph6 pd6 vss 10p
XPD7 pd7 vss photodiode
Iph7 pd7 vss 10p
XPD8 pd8 vss photodiode
Iph8 pd8 vss 10p
XPD9 pd9 vss photodiode
Iph9 pd9 vss 10p
XPD10 pd10 vss photodiode
Iph10 pd10 vss 10p
XPD11 pd11 vss photodiode
Iph11 pd11 vss 10p
XPD12 pd12 vss photodiode
Iph12 pd12 vss 10p
XPD13 pd13 vss photodiode
Iph13 pd13 vss 10p
XPD14 pd14 vss photodiode
Iph14 pd14 vss 10p
XPD15 pd15 vss photodiode
Iph15 pd15 vss 10p

* row lines, each through 1 kohm of driver
Vlinehigh linehigh 0 {vdd}
Vlinelow linelow 0 0
* hold0 falls at 1 us, cal_en two clocks of 64 MHz later, as the sequencer does at the end of a row
Vhold0 holddrive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vcal_en enabledrive 0 pwl(0 {vdd} 1.031u {vdd} 1.032u 0)
Rline_sel0 sel0 linehigh 1k
Rline_selb0 selb0 linelow 1k
Rline_cal0 cal0 linehigh 1k
Rline_hold0 hold0 holddrive 1k
Rline_sel1 sel1 linelow 1k
Rline_selb1 selb1 linehigh 1k
Rline_cal1 cal1 linelow 1k
Rline_hold1 hold1 linelow 1k
Rline_sel2 sel2 linelow 1k
Rline_selb2 selb2 linehigh 1k
Rline_cal2 cal2 linelow 1k
Rline_hold2 hold2 linelow 1k
Rline_sel3 sel3 linelow 1k
Rline_selb3 selb3 linehigh 1k
Rline_cal3 cal3 linelow 1k
Rline_hold3 hold3 linelow 1k
Rline_sel4 sel4 linelow 1k
Rline_selb4 selb4 linehigh 1k
Rline_cal4 cal4 linelow 1k
Rline_hold4 hold4 linelow 1k
Rline_sel5 sel5 linelow 1k
Rline_selb5 selb5 linehigh 1k
Rline_cal5 cal5 linelow 1k
Rline_hold5 hold5 linelow 1k
Rline_sel6 sel6 linelow 1k
Rline_selb6 selb6 linehigh 1k
Rline_cal6 cal6 linelow 1k
Rline_hold6 hold6 linelow 1k
Rline_sel7 sel7 linelow 1k
Rline_selb7 selb7 linehigh 1k
Rline_cal7 cal7 linelow 1k
Rline_hold7 hold7 linelow 1k
Rline_sel8 sel8 linelow 1k
Rline_selb8 selb8 linehigh 1k
Rline_cal8 cal8 linelow 1k
Rline_hold8 hold8 linelow 1k
Rline_sel9 sel9 linelow 1k
Rline_selb9 selb9 linehigh 1k
Rline_cal9 cal9 linelow 1k
Rline_hold9 hold9 linelow 1k
Rline_sel10 sel10 linelow 1k
Rline_selb10 selb10 linehigh 1k
Rline_cal10 cal10 linelow 1k
Rline_hold10 hold10 linelow 1k
Rline_sel11 sel11 linelow 1k
Rline_selb11 selb11 linehigh 1k
Rline_cal11 cal11 linelow 1k
Rline_hold11 hold11 linelow 1k
Rline_sel12 sel12 linelow 1k
Rline_selb12 selb12 linehigh 1k
Rline_cal12 cal12 linelow 1k
Rline_hold12 hold12 linelow 1k
Rline_sel13 sel13 linelow 1k
Rline_selb13 selb13 linehigh 1k
Rline_cal13 cal13 linelow 1k
Rline_hold13 hold13 linelow 1k
Rline_sel14 sel14 linelow 1k
Rline_selb14 selb14 linehigh 1k
Rline_cal14 cal14 linelow 1k
Rline_hold14 hold14 linelow 1k
Rline_sel15 sel15 linelow 1k
Rline_selb15 selb15 linehigh 1k
Rline_cal15 cal15 linelow 1k
Rline_hold15 hold15 linelow 1k
Rline_cal_en cal_en enabledrive 1k
Rline_preset preset linelow 1k

* column top, instance for instance as in spice/shoal_column.sp, with a step in series with vref
.subckt stepped_column vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1
+ selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0
+ cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2
+ hold3 hold4 hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset
+ iref ibias out

* pixels
Xpixels vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 hold_ref vcorr ref refpix
+ col refcol ibias pixel_column

* reference voltage, moved by vstep after the hold edge
Xvref vdd vss generated vref_gen
Vstep vref generated pwl(0 0 1.2u 0 1.3u {vstep})

* calibration amplifier
Xota vdd vss vref col refcol cal_en preset tail preset_tail vcorr hold_ref cal_ota

* reference mirror
Xmirror vdd vss iref ref refpix tail preset_tail ref_mirror

* column current source
Xsource vdd vss ibias col refcol vbn vbp col_source

* output buffer
* the buffer's loop closes here, shunt gate to x
Xbuffer vdd vss col out vbn vbp buffer_x buffer_x fvf_buffer
.ends stepped_column

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ out stepped_column

* stores
* The operating point, with the loop closed through row 0, gives the calibrated level. Every store and
* the line then start there, so row 0 holds a settled correction and the reference pixel takes over
* the line without a jump.
.nodeset v(xdut.xpixels.xrow0.store)=0.9 v(xdut.vcorr)=0.9
.ic v(xdut.xpixels.xrow0.store)={vcal} v(xdut.vcorr)={vcal}
.ic v(xdut.xpixels.xreference.store)={vcal} v(xdut.xpixels.xrow1.store)={vcal} v(xdut.xpixels.xrow2.store)={vcal} v(xdut.xpixels.xrow3.store)={vcal}
.ic v(xdut.xpixels.xrow4.store)={vcal} v(xdut.xpixels.xrow5.store)={vcal} v(xdut.xpixels.xrow6.store)={vcal} v(xdut.xpixels.xrow7.store)={vcal} v(xdut.xpixels.xrow8.store)={vcal} v(xdut.xpixels.xrow9.store)={vcal}
.ic v(xdut.xpixels.xrow10.store)={vcal} v(xdut.xpixels.xrow11.store)={vcal} v(xdut.xpixels.xrow12.store)={vcal} v(xdut.xpixels.xrow13.store)={vcal} v(xdut.xpixels.xrow14.store)={vcal} v(xdut.xpixels.xrow15.store)={vcal}

.control
* calibrated level, loop closed through row 0
op
let calibrated = v(xdut.vcorr)
echo "calibrated_v = $&calibrated"
alterparam vcal = $&calibrated

* line moved up, then down
* The droop is taken from 1 us after the hold edge, when the charge injection is over, to 21 us.
save v(xdut.xpixels.xrow0.store) v(xdut.vcorr)
reset
tran 20n 22u
meas tran up_start find v(xdut.xpixels.xrow0.store) at=2u
meas tran up_end find v(xdut.xpixels.xrow0.store) at=22u
meas tran up_line find v(xdut.vcorr) at=22u
let up_droop = 1000 * abs(up_end - up_start)
set up_droop = "$&up_droop"
set up_line = "$&up_line"
echo "line_up_v = $up_line"
echo "droop_up_mv = $up_droop"

alterparam vstep = -0.1
reset
tran 20n 22u
meas tran down_start find v(xdut.xpixels.xrow0.store) at=2u
meas tran down_end find v(xdut.xpixels.xrow0.store) at=22u
meas tran down_line find v(xdut.vcorr) at=22u
let down_droop = 1000 * abs(down_end - down_start)
echo "line_down_v = $&down_line"
echo "droop_down_mv = $&down_droop"

* worse direction
let droop = max($up_droop, down_droop)
echo "droop_mv = $&droop"
.endc
.end
