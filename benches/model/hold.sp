model fit: charge injection and droop of row 0's store

.include benches/model/column.sp
.include benches/model/row_lines.sp
.param vcal=0.9

* row 0 calibrating, its hold opening at 1 us
.param sel0_first=1 cal0_first=1 cal_en_first=1
.param hold0_first=1 hold0_second=0 hold0_third=0 hold0_edge1=1u

* stores
* The operating point with the loop closed gives the calibrated level, where every store starts.
.ic v(xdut.xpixels.xrow0.store)={vcal} v(xdut.vcorr)={vcal}
.ic v(xdut.xpixels.xreference.store)={vcal} v(xdut.xpixels.xrow1.store)={vcal} v(xdut.xpixels.xrow2.store)={vcal} v(xdut.xpixels.xrow3.store)={vcal}
.ic v(xdut.xpixels.xrow4.store)={vcal} v(xdut.xpixels.xrow5.store)={vcal} v(xdut.xpixels.xrow6.store)={vcal} v(xdut.xpixels.xrow7.store)={vcal} v(xdut.xpixels.xrow8.store)={vcal} v(xdut.xpixels.xrow9.store)={vcal}
.ic v(xdut.xpixels.xrow10.store)={vcal} v(xdut.xpixels.xrow11.store)={vcal} v(xdut.xpixels.xrow12.store)={vcal} v(xdut.xpixels.xrow13.store)={vcal} v(xdut.xpixels.xrow14.store)={vcal} v(xdut.xpixels.xrow15.store)={vcal}

.control
op
let value = v(xdut.vcorr)
echo "calibrated_v = $&value"
alterparam vcal = $&value
save v(xdut.xpixels.xrow0.store) v(xdut.vcorr)

* cal_en falls two clocks after the hold and the reference pixel takes the line
alterparam cal_en_second=0
alterparam cal_en_third=0
alterparam cal_en_edge1=1.031u

* The store settles for some microseconds after the hold opens, as pd and b settle behind M1's gate,
* and the readback comes 20 us after the edge. The step to 21 us is taken as the injection, and the
* droop from 50 to 500 us, when the reference pixel's loop has settled the line. Store levels are
* given in microvolts from the level before the edge, since the droop over the window is a few
* microvolts at tt.

* line moved up by the reference pixel's loop as vref steps 0.1 V
alterparam vstep=0.1
reset
tran 20n 500u 0 1u
meas tran before find v(xdut.xpixels.xrow0.store) at=0.99u
meas tran settled find v(xdut.xpixels.xrow0.store) at=21u
meas tran start find v(xdut.xpixels.xrow0.store) at=50u
meas tran stop find v(xdut.xpixels.xrow0.store) at=500u
meas tran line avg v(xdut.vcorr) from=50u to=500u
let settled_microvolts = 1e6 * (settled - before)
let start_microvolts = 1e6 * (start - before)
let stop_microvolts = 1e6 * (stop - before)
let gap = line - 0.5 * (start + stop)
echo "moved $&settled_microvolts $&start_microvolts $&stop_microvolts $&gap"

* line where the row left it
alterparam vstep=0
reset
tran 20n 500u 0 1u
meas tran before find v(xdut.xpixels.xrow0.store) at=0.99u
meas tran settled find v(xdut.xpixels.xrow0.store) at=21u
meas tran start find v(xdut.xpixels.xrow0.store) at=50u
meas tran stop find v(xdut.xpixels.xrow0.store) at=500u
meas tran line avg v(xdut.vcorr) from=50u to=500u
let settled_microvolts = 1e6 * (settled - before)
let start_microvolts = 1e6 * (start - before)
let stop_microvolts = 1e6 * (stop - before)
let gap = line - 0.5 * (start + stop)
echo "idle $&settled_microvolts $&start_microvolts $&stop_microvolts $&gap"
.endc
.end
