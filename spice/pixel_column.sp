* SHOAL pixel column: sixteen pixels and the reference pixel at the foot
.subckt pixel_column vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1
+ selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1
+ cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3
+ hold4 hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 hold_ref vcorr ref
+ refpix col refcol bias

* rows
Xrow0 vdd vss pd0 sel0 selb0 cal0 hold0 vcorr ref col bias pixel
Xrow1 vdd vss pd1 sel1 selb1 cal1 hold1 vcorr ref col bias pixel
Xrow2 vdd vss pd2 sel2 selb2 cal2 hold2 vcorr ref col bias pixel
Xrow3 vdd vss pd3 sel3 selb3 cal3 hold3 vcorr ref col bias pixel
Xrow4 vdd vss pd4 sel4 selb4 cal4 hold4 vcorr ref col bias pixel
Xrow5 vdd vss pd5 sel5 selb5 cal5 hold5 vcorr ref col bias pixel
Xrow6 vdd vss pd6 sel6 selb6 cal6 hold6 vcorr ref col bias pixel
Xrow7 vdd vss pd7 sel7 selb7 cal7 hold7 vcorr ref col bias pixel
Xrow8 vdd vss pd8 sel8 selb8 cal8 hold8 vcorr ref col bias pixel
Xrow9 vdd vss pd9 sel9 selb9 cal9 hold9 vcorr ref col bias pixel
Xrow10 vdd vss pd10 sel10 selb10 cal10 hold10 vcorr ref col bias pixel
Xrow11 vdd vss pd11 sel11 selb11 cal11 hold11 vcorr ref col bias pixel
Xrow12 vdd vss pd12 sel12 selb12 cal12 hold12 vcorr ref col bias pixel
Xrow13 vdd vss pd13 sel13 selb13 cal13 hold13 vcorr ref col bias pixel
Xrow14 vdd vss pd14 sel14 selb14 cal14 hold14 vcorr ref col bias pixel
Xrow15 vdd vss pd15 sel15 selb15 cal15 hold15 vcorr ref col bias pixel

* reference pixel
* It has no photodiode, its cal is tied high so that it always runs on refpix, and it is always
* selected onto refcol, so its own follower sink stays off. Its hold closes whenever no row
* calibrates.
Xreference vdd vss vdd vdd vss vdd hold_ref vcorr refpix refcol bias pixel

* estimated wire loads at the foot
* The drawn pixel carries col, vcorr and ref over its pitch. These stand for the undrawn wires from the
* column's foot to the amplifier, the mirror, the column source and the buffer, and for refcol and
* refpix, which run only there.
Cwire_col col vss 10f
Cwire_refcol refcol vss 10f
Cwire_vcorr vcorr vss 10f
Cwire_ref ref vss 5f
Cwire_refpix refpix vss 10f
.ends pixel_column
