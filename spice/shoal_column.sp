* SHOAL column top
.subckt shoal_column vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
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

* reference voltage
Xvref vdd vss vref vref_gen

* calibration amplifier
Xota vdd vss vref col refcol cal_en preset tail preset_tail vcorr hold_ref cal_ota

* reference mirror
Xmirror vdd vss iref ref refpix tail preset_tail ref_mirror

* column current source
Xsource vdd vss ibias col refcol vbn vbp col_source

* output buffer
* the buffer's loop closes here, shunt gate to x
Xbuffer vdd vss col out vbn vbp buffer_x buffer_x fvf_buffer
.ends shoal_column
