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

* line moved up by the reference pixel's loop as vref steps 0.1 V
* The line settles with the loop over the whole window and couples into the store through the
* switch's overlap, so the samples let the fit tell coupling from leakage. Samples give the store
* in microvolts from its level at 2 us, since its droop over the window is a few microvolts at
* the slow corner.
alterparam vstep=0.1
reset
tran 20n 22u
meas tran before find v(xdut.xpixels.xrow0.store) at=0.99u
meas tran early find v(xdut.xpixels.xrow0.store) at=2u
meas tran late find v(xdut.xpixels.xrow0.store) at=21u
meas tran line avg v(xdut.vcorr) from=2u to=21u
echo "moved $&before $&early $&late $&line"
foreach time 2u 5u 8u 11u 14u 17u 20u
  meas tran store_now find v(xdut.xpixels.xrow0.store) at=$time
  meas tran line_now find v(xdut.vcorr) at=$time
  let time_now = $time
  let store_microvolts = 1e6 * (store_now - early)
  echo "moved_sample $&time_now $&store_microvolts $&line_now"
end

* line where the row left it
alterparam vstep=0
reset
tran 20n 22u
meas tran before find v(xdut.xpixels.xrow0.store) at=0.99u
meas tran early find v(xdut.xpixels.xrow0.store) at=2u
meas tran late find v(xdut.xpixels.xrow0.store) at=21u
meas tran line avg v(xdut.vcorr) from=2u to=21u
echo "idle $&before $&early $&late $&line"
foreach time 2u 5u 8u 11u 14u 17u 20u
  meas tran store_now find v(xdut.xpixels.xrow0.store) at=$time
  meas tran line_now find v(xdut.vcorr) at=$time
  let time_now = $time
  let store_microvolts = 1e6 * (store_now - early)
  echo "idle_sample $&time_now $&store_microvolts $&line_now"
end
.endc
.end
