start-up: supply ramp, reset and preset until the correction line settles

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp

* supply, bias currents and vref ramp up together over 10 us
* supply and bias
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vground vss 0 0
* 1 nA pushed into iref, 5 uA pushed into ibias
Iref vdd iref pwl(0 0 10u 1n)
Ibias vdd ibias pwl(0 0 10u 5u)
* buffer load
Cload out vss 2p

* photodiodes
XPD0 pd0 vss photodiode_junction
Iph0 pd0 vss 10p
XPD1 pd1 vss photodiode_junction
Iph1 pd1 vss 10p
XPD2 pd2 vss photodiode_junction
Iph2 pd2 vss 10p
XPD3 pd3 vss photodiode_junction
Iph3 pd3 vss 10p
XPD4 pd4 vss photodiode_junction
Iph4 pd4 vss 10p
XPD5 pd5 vss photodiode_junction
Iph5 pd5 vss 10p
XPD6 pd6 vss photodiode_junction
Iph6 pd6 vss 10p
XPD7 pd7 vss photodiode_junction
Iph7 pd7 vss 10p
XPD8 pd8 vss photodiode_junction
Iph8 pd8 vss 10p
XPD9 pd9 vss photodiode_junction
Iph9 pd9 vss 10p
XPD10 pd10 vss photodiode_junction
Iph10 pd10 vss 10p
XPD11 pd11 vss photodiode_junction
Iph11 pd11 vss 10p
XPD12 pd12 vss photodiode_junction
Iph12 pd12 vss 10p
XPD13 pd13 vss photodiode_junction
Iph13 pd13 vss 10p
XPD14 pd14 vss photodiode_junction
Iph14 pd14 vss 10p
XPD15 pd15 vss photodiode_junction
Iph15 pd15 vss 10p

* The sequencer holds preset and every hold line high from reset for 100 us (6400 clocks), then
* lets the holds fall one clock before preset.
* row lines through 1 kohm; a high line follows the supply as it ramps
Vpreset_drive drive_preset 0 pwl(0 0 10u {vdd} 100u {vdd} 100.001u 0)
Rline_preset preset drive_preset 1k
Vhold_drive drive_hold 0 pwl(0 0 10u {vdd} 99.984u {vdd} 99.985u 0)
Rline_sel0 sel0 vss 1k
Rline_selb0 selb0 vdd 1k
Rline_cal0 cal0 vss 1k
Rline_hold0 hold0 drive_hold 1k
Rline_sel1 sel1 vss 1k
Rline_selb1 selb1 vdd 1k
Rline_cal1 cal1 vss 1k
Rline_hold1 hold1 drive_hold 1k
Rline_sel2 sel2 vss 1k
Rline_selb2 selb2 vdd 1k
Rline_cal2 cal2 vss 1k
Rline_hold2 hold2 drive_hold 1k
Rline_sel3 sel3 vss 1k
Rline_selb3 selb3 vdd 1k
Rline_cal3 cal3 vss 1k
Rline_hold3 hold3 drive_hold 1k
Rline_sel4 sel4 vss 1k
Rline_selb4 selb4 vdd 1k
Rline_cal4 cal4 vss 1k
Rline_hold4 hold4 drive_hold 1k
Rline_sel5 sel5 vss 1k
Rline_selb5 selb5 vdd 1k
Rline_cal5 cal5 vss 1k
Rline_hold5 hold5 drive_hold 1k
Rline_sel6 sel6 vss 1k
Rline_selb6 selb6 vdd 1k
Rline_cal6 cal6 vss 1k
Rline_hold6 hold6 drive_hold 1k
Rline_sel7 sel7 vss 1k
Rline_selb7 selb7 vdd 1k
Rline_cal7 cal7 vss 1k
Rline_hold7 hold7 drive_hold 1k
Rline_sel8 sel8 vss 1k
Rline_selb8 selb8 vdd 1k
Rline_cal8 cal8 vss 1k
Rline_hold8 hold8 drive_hold 1k
Rline_sel9 sel9 vss 1k
Rline_selb9 selb9 vdd 1k
Rline_cal9 cal9 vss 1k
Rline_hold9 hold9 drive_hold 1k
Rline_sel10 sel10 vss 1k
Rline_selb10 selb10 vdd 1k
Rline_cal10 cal10 vss 1k
Rline_hold10 hold10 drive_hold 1k
Rline_sel11 sel11 vss 1k
Rline_selb11 selb11 vdd 1k
Rline_cal11 cal11 vss 1k
Rline_hold11 hold11 drive_hold 1k
Rline_sel12 sel12 vss 1k
Rline_selb12 selb12 vdd 1k
Rline_cal12 cal12 vss 1k
Rline_hold12 hold12 drive_hold 1k
Rline_sel13 sel13 vss 1k
Rline_selb13 selb13 vdd 1k
Rline_cal13 cal13 vss 1k
Rline_hold13 hold13 drive_hold 1k
Rline_sel14 sel14 vss 1k
Rline_selb14 selb14 vdd 1k
Rline_cal14 cal14 vss 1k
Rline_hold14 hold14 drive_hold 1k
Rline_sel15 sel15 vss 1k
Rline_selb15 selb15 vdd 1k
Rline_cal15 cal15 vss 1k
Rline_hold15 hold15 drive_hold 1k
Rline_cal_en cal_en vss 1k

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ out shoal_column

* stores and correction line start discharged
.ic v(xdut.vcorr)=0 v(xdut.xpixels.xreference.store)=0 v(xdut.xpixels.xrow0.store)=0 v(xdut.xpixels.xrow1.store)=0 v(xdut.xpixels.xrow2.store)=0 v(xdut.xpixels.xrow3.store)=0
.ic v(xdut.xpixels.xrow4.store)=0 v(xdut.xpixels.xrow5.store)=0 v(xdut.xpixels.xrow6.store)=0 v(xdut.xpixels.xrow7.store)=0 v(xdut.xpixels.xrow8.store)=0 v(xdut.xpixels.xrow9.store)=0
.ic v(xdut.xpixels.xrow10.store)=0 v(xdut.xpixels.xrow11.store)=0 v(xdut.xpixels.xrow12.store)=0 v(xdut.xpixels.xrow13.store)=0 v(xdut.xpixels.xrow14.store)=0 v(xdut.xpixels.xrow15.store)=0

.control
tran 100n 300u 0 100n
wrdata startup_vcorr.txt v(xdut.vcorr)
.endc
.end
