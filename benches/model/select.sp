model fit: select kick, pd capacitance, column and buffer settling

.include benches/model/column.sp
.include benches/model/row_lines.sp

* rows 1, 0 and 3 dark at 10 pA, so the column barely moves as they take turns, then row 2 at
* 1 uA and row 4 dark again, for a falling and a rising step
.param iph0=10p iph1=10p iph3=10p iph2=1u iph4=10p
* each row selected half a clock after the previous row's deselect
.param sel1_first=1 sel1_second=0 sel1_edge1=0.5u
.param sel0_first=0 sel0_second=1 sel0_third=0 sel0_edge1=0.5078u sel0_edge2=1.5u
.param sel3_first=0 sel3_second=1 sel3_third=0 sel3_edge1=1.5078u sel3_edge2=2.0u
.param sel2_first=0 sel2_second=1 sel2_third=0 sel2_edge1=2.0078u sel2_edge2=2.5u
.param sel4_first=0 sel4_second=1 sel4_third=1 sel4_edge1=2.5078u
* every store on the line, which the reference pixel holds
.param hold0_first=1 hold1_first=1 hold2_first=1 hold3_first=1 hold4_first=1 hold5_first=1
.param hold6_first=1 hold7_first=1 hold8_first=1 hold9_first=1 hold10_first=1 hold11_first=1
.param hold12_first=1 hold13_first=1 hold14_first=1 hold15_first=1

* 1 fC out of row 0's pd node, behind the photodiode switch, from 2.6 to 2.7 us, after its kicks
Icharge xdut.xpixels.xrow0.pd vss pwl(0 0 2.6u 0 2.601u 10n 2.7u 10n 2.701u 0)

.control
save v(xdut.xpixels.xrow0.pd) v(xdut.col) v(out)
tran 1n 3.1u
meas tran pd_before_rise find v(xdut.xpixels.xrow0.pd) at=0.5u
* The converter samples 109 ns after the select edge.
meas tran pd_after_rise find v(xdut.xpixels.xrow0.pd) at=0.6168u
meas tran pd_before_charge find v(xdut.xpixels.xrow0.pd) at=2.59u
meas tran pd_after_charge find v(xdut.xpixels.xrow0.pd) at=2.72u
meas tran pd_after_fall find v(xdut.xpixels.xrow0.pd) at=1.8u
* settling to 1 mV as row 2 at 1 uA follows row 3 at 10 pA, and as row 4 at 10 pA follows row 2
foreach edge 2.0078u 2.5078u
  let start = $edge - 5n
  let stop = $edge + 450n
  meas tran column_start find v(xdut.col) at=$&start
  meas tran column_end find v(xdut.col) at=$&stop
  meas tran out_start find v(out) at=$&start
  meas tran out_end find v(out) at=$&stop
  let column_band = column_end + 1m * (column_start - column_end) / abs(column_start - column_end)
  let out_band = out_end + 1m * (out_start - out_end) / abs(out_start - out_end)
  meas tran column_time when v(xdut.col) = $&column_band cross=last from=$edge to=$&stop
  meas tran out_time when v(out) = $&out_band cross=last from=$edge to=$&stop
  let column_settle = column_time - $edge
  let out_settle = out_time - $edge
  let column_step = column_end - column_start
  let out_step = out_end - out_start
  echo "settling $&column_settle $&column_step $&out_settle $&out_step"
end
let kick_rise = pd_after_rise - pd_before_rise
* The rest of the cycle: pd's own settling while selected, and the deselect
let kick_fall = pd_after_fall - pd_after_rise
let charge_step = pd_after_charge - pd_before_charge
echo "kick_rise_v = $&kick_rise"
echo "kick_fall_v = $&kick_fall"
echo "charge_step_v = $&charge_step"
.endc
.end
