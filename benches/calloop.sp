calibration loop settling of one row lit at 1 uA

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp
.param vstart=0.9

* supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
* 1 nA pushed into iref, 5 uA pushed into ibias
Iref vdd iref 1n
Ibias vdd ibias 5u
* buffer load
Cload out vss 2p

* photodiodes
XPD0 pd0 vss photodiode
Iph0 pd0 vss 1u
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

* row 0 calibrates with its hold closed from the start
* row lines, each through 1 kohm of driver
Vlinehigh linehigh 0 {vdd}
Vlinelow linelow 0 0
Rline_sel0 sel0 linehigh 1k
Rline_selb0 selb0 linelow 1k
Rline_cal0 cal0 linehigh 1k
Rline_hold0 hold0 linehigh 1k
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
Rline_cal_en cal_en linehigh 1k
Rline_preset preset linelow 1k

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ out shoal_column

* stores
* The calibrating store and the correction line start at vstart. Every other store floats, so it gets
* an .ic too, at a typical level.
.ic v(xdut.xpixels.xrow0.store)={vstart} v(xdut.vcorr)={vstart}
.ic v(xdut.xpixels.xreference.store)=0.9 v(xdut.xpixels.xrow1.store)=0.9 v(xdut.xpixels.xrow2.store)=0.9 v(xdut.xpixels.xrow3.store)=0.9
.ic v(xdut.xpixels.xrow4.store)=0.9 v(xdut.xpixels.xrow5.store)=0.9 v(xdut.xpixels.xrow6.store)=0.9 v(xdut.xpixels.xrow7.store)=0.9 v(xdut.xpixels.xrow8.store)=0.9 v(xdut.xpixels.xrow9.store)=0.9
.ic v(xdut.xpixels.xrow10.store)=0.9 v(xdut.xpixels.xrow11.store)=0.9 v(xdut.xpixels.xrow12.store)=0.9 v(xdut.xpixels.xrow13.store)=0.9 v(xdut.xpixels.xrow14.store)=0.9 v(xdut.xpixels.xrow15.store)=0.9

.control
save v(xdut.xpixels.xrow0.store)

* long run for the final value
tran 50n 150u
let final = v(xdut.xpixels.xrow0.store)[length(v(xdut.xpixels.xrow0.store)) - 1]
wrdata calloop_final.txt v(xdut.xpixels.xrow0.store)
let below = final - 0.03
let above = final + 0.03
set below = "$&below"
set above = "$&above"

* started 30 mV below and above
* The runs go on to 80 us, so a store that leaves the band after the hold has been closed
* for 40 us is still seen to do so.
alterparam vstart = $below
reset
tran 50n 80u
wrdata calloop_below.txt v(xdut.xpixels.xrow0.store)
alterparam vstart = $above
reset
tran 50n 80u
wrdata calloop_above.txt v(xdut.xpixels.xrow0.store)
.endc
.end
