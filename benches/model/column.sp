* Column of the model's fitting decks, as the drawn core's deck sets it up
* The photocurrents are parameters iph0 to iph15, at the reference current unless a deck sets them.

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp

.option noinit
* KLU solves the column in about half the time of the default solver.
.options klu

* supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
* 1 nA pushed into iref, 5 uA pushed into ibias
Iref vdd iref 1n
Ibias vdd ibias 5u
.param vstep=0
* buffer load
Cload out vss 2p

* photodiodes
.param iph0=1n iph1=1n iph2=1n iph3=1n iph4=1n iph5=1n iph6=1n iph7=1n iph8=1n iph9=1n iph10=1n iph11=1n iph12=1n iph13=1n iph14=1n iph15=1n
XPD0 pd0 vss photodiode
Iph0 pd0 vss {iph0}
XPD1 pd1 vss photodiode
Iph1 pd1 vss {iph1}
XPD2 pd2 vss photodiode
Iph2 pd2 vss {iph2}
XPD3 pd3 vss photodiode
Iph3 pd3 vss {iph3}
XPD4 pd4 vss photodiode
Iph4 pd4 vss {iph4}
XPD5 pd5 vss photodiode
Iph5 pd5 vss {iph5}
XPD6 pd6 vss photodiode
Iph6 pd6 vss {iph6}
XPD7 pd7 vss photodiode
Iph7 pd7 vss {iph7}
XPD8 pd8 vss photodiode
Iph8 pd8 vss {iph8}
XPD9 pd9 vss photodiode
Iph9 pd9 vss {iph9}
XPD10 pd10 vss photodiode
Iph10 pd10 vss {iph10}
XPD11 pd11 vss photodiode
Iph11 pd11 vss {iph11}
XPD12 pd12 vss photodiode
Iph12 pd12 vss {iph12}
XPD13 pd13 vss photodiode
Iph13 pd13 vss {iph13}
XPD14 pd14 vss photodiode
Iph14 pd14 vss {iph14}
XPD15 pd15 vss photodiode
Iph15 pd15 vss {iph15}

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

* reference voltage, moved by vstep at 1.3 us where a deck asks
Xvref vdd vss generated vref_gen
Vstep vref generated pwl(0 0 1.3u 0 1.4u {vstep})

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

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ out stepped_column
