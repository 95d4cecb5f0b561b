row 0 read at 8 MHz in turn with a dark row, hold closed, sampled as the converter does

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp

* KLU solves the column in about half the time of the default solver, with the same figures at
* tt.
.options klu
.param light=1n
.param vcal=0.9
.param pdstart=1

* supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
* 1 nA pushed into iref, 5 uA pushed into ibias
Iref vdd iref 1n
Ibias vdd ibias 5u
* buffer load
Cload out vss 2p

* photodiodes
* row 0 lit at light, row 1 and the rest dark
XPD0 pd0 vss photodiode
Iph0 pd0 vss {light}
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

* row select, each line through 1 kohm of driver with 1 ns edges
* Rows 0 and 1 take turns every 125 ns. A row is selected for 117.1875 ns, so row 0's select edges
* fall at k 250 ns, and the converter samples 109.375 ns after each. Row 0 is selected at time zero,
* so its follower's source starts each deselected phase from the column level, as it does later.
Vdrive_sel0 drive_sel0 0 pulse({vdd} 0 117.1875n 1n 1n 131.8125n 250n)
Rline_sel0 sel0 drive_sel0 1k
Vdrive_selb0 drive_selb0 0 pulse(0 {vdd} 117.1875n 1n 1n 131.8125n 250n)
Rline_selb0 selb0 drive_selb0 1k
Vdrive_sel1 drive_sel1 0 pulse(0 {vdd} 125n 1n 1n 116.1875n 250n)
Rline_sel1 sel1 drive_sel1 1k
Vdrive_selb1 drive_selb1 0 pulse({vdd} 0 125n 1n 1n 116.1875n 250n)
Rline_selb1 selb1 drive_selb1 1k

* idle lines, through the same 1 kohm
* Rows 0 and 1 hold closed, so that only the select kickback moves pd. The loop runs on the
* reference pixel.
Vlinehigh linehigh 0 {vdd}
Vlinelow linelow 0 0
Rline_cal0 cal0 linelow 1k
Rline_hold0 hold0 linehigh 1k
Rline_cal1 cal1 linelow 1k
Rline_hold1 hold1 linehigh 1k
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
Rline_cal_en cal_en linelow 1k
Rline_preset preset linelow 1k

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ out shoal_column

* stores
* The idle rows' stores float, so they start at the level that the reference loop holds.
.nodeset v(xdut.vcorr)=0.9
.ic v(xdut.xpixels.xrow2.store)={vcal} v(xdut.xpixels.xrow3.store)={vcal} v(xdut.xpixels.xrow4.store)={vcal} v(xdut.xpixels.xrow5.store)={vcal} v(xdut.xpixels.xrow6.store)={vcal} v(xdut.xpixels.xrow7.store)={vcal} v(xdut.xpixels.xrow8.store)={vcal}
.ic v(xdut.xpixels.xrow9.store)={vcal} v(xdut.xpixels.xrow10.store)={vcal} v(xdut.xpixels.xrow11.store)={vcal} v(xdut.xpixels.xrow12.store)={vcal} v(xdut.xpixels.xrow13.store)={vcal} v(xdut.xpixels.xrow14.store)={vcal} v(xdut.xpixels.xrow15.store)={vcal}

* row 0's pixel node at the start of each run, set in the control section
* The operating point ignores .ic, so each run's own operating point stays free of it.
.ic v(xdut.xpixels.xrow0.pd)={pdstart}

.control
* calibrated level from the reference loop
op
let calibrated = v(xdut.vcorr)
echo "calibrated_v = $&calibrated"
alterparam vcal = $&calibrated

* The time step is held to 1 ns. At 5 ns the sampled response read 6.1% at tt against 1.1% at 1 ns,
* because each select edge trades charge between pd and the follower within a few nanoseconds.
set wr_vecnames
set wr_singlescale = false
echo "* photocurrent and row 0's pd at the operating point" > readout_pd_dc.txt

* start of each run
* The operating point has row 0 selected and no kickback in it, so pd starts about half a kick
* above its periodic level. Below 10 nA pd needs milliseconds to lose that. There we run 1 us
* first, take the mean of pd over its last read cycle, and start the run proper that far below the
* operating point instead. What this leaves out, mainly the curvature of the log load, shows as
* the drift of the sample over the last 10% of the run.

* 1 uA, 4 reads of row 0
alterparam light = 1e-6
reset
op
let pd_dc = v(xdut.xpixels.xrow0.pd)
set pd_dc = "$&pd_dc"
echo "1e-6 $pd_dc" >> readout_pd_dc.txt
alterparam pdstart = $pd_dc
reset
save v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
tran 1n 1.112u 0.49u 1n
wrdata readout_1ua.txt v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
destroy all

* 100 nA, 4 reads of row 0
alterparam light = 1e-7
reset
op
let pd_dc = v(xdut.xpixels.xrow0.pd)
set pd_dc = "$&pd_dc"
echo "1e-7 $pd_dc" >> readout_pd_dc.txt
alterparam pdstart = $pd_dc
reset
save v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
tran 1n 1.112u 0.49u 1n
wrdata readout_100na.txt v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
destroy all

* 10 nA, 16 reads of row 0
alterparam light = 1e-8
reset
op
let pd_dc = v(xdut.xpixels.xrow0.pd)
set pd_dc = "$&pd_dc"
echo "1e-8 $pd_dc" >> readout_pd_dc.txt
alterparam pdstart = $pd_dc
reset
save v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
tran 1n 4.112u 3.49u 1n
wrdata readout_10na.txt v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
destroy all

* 1 nA, 96 reads of row 0
alterparam light = 1e-9
reset
op
let pd_dc = v(xdut.xpixels.xrow0.pd)
set pd_dc = "$&pd_dc"
echo "1e-9 $pd_dc" >> readout_pd_dc.txt
alterparam pdstart = $pd_dc
reset
save v(xdut.xpixels.xrow0.pd)
tran 1n 1.112u 0 1n
meas tran pd_mean avg v(xdut.xpixels.xrow0.pd) from=0.75u to=1u
let shifted = 2 * $pd_dc - pd_mean
alterparam pdstart = $&shifted
let shift = 1000 * (shifted - $pd_dc)
echo "start_shift_1na_mv = $&shift"
reset
save v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
tran 1n 24.112u 21.49u 1n
wrdata readout_1na.txt v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
destroy all

* 100 pA, 64 reads of row 0
alterparam light = 1e-10
reset
op
let pd_dc = v(xdut.xpixels.xrow0.pd)
set pd_dc = "$&pd_dc"
echo "1e-10 $pd_dc" >> readout_pd_dc.txt
alterparam pdstart = $pd_dc
reset
save v(xdut.xpixels.xrow0.pd)
tran 1n 1.112u 0 1n
meas tran pd_mean avg v(xdut.xpixels.xrow0.pd) from=0.75u to=1u
let shifted = 2 * $pd_dc - pd_mean
alterparam pdstart = $&shifted
let shift = 1000 * (shifted - $pd_dc)
echo "start_shift_100pa_mv = $&shift"
reset
save v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
tran 1n 16.112u 14.24u 1n
wrdata readout_100pa.txt v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
destroy all

* 10 pA, 64 reads of row 0
alterparam light = 1e-11
reset
op
let pd_dc = v(xdut.xpixels.xrow0.pd)
set pd_dc = "$&pd_dc"
echo "1e-11 $pd_dc" >> readout_pd_dc.txt
alterparam pdstart = $pd_dc
reset
save v(xdut.xpixels.xrow0.pd)
tran 1n 1.112u 0 1n
meas tran pd_mean avg v(xdut.xpixels.xrow0.pd) from=0.75u to=1u
let shifted = 2 * $pd_dc - pd_mean
alterparam pdstart = $&shifted
let shift = 1000 * (shifted - $pd_dc)
echo "start_shift_10pa_mv = $&shift"
reset
save v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
tran 1n 16.112u 14.24u 1n
wrdata readout_10pa.txt v(out) v(sel0) v(xdut.xpixels.xrow0.pd)
destroy all

.endc
.end
