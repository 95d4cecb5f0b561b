model check: row 0 read at 10 pA and 1 uA on the store that its calibration left

.include benches/model/column.sp
.include benches/model/row_lines.sp

* row 0 selected in read mode, its hold open, the reference pixel on the line
.param sel0_first=1

* store
* The model bench sets calibrated_store to row 0's store at the core deck's readback, 20 us after
* its hold opened, so the hold switch's injection is in it. The store is held there, so b's
* coupling into a floating store as the light changes is left out, as the model leaves it out.
Vforce force 0 {calibrated_store}
Rforce force xdut.xpixels.xrow0.store 1

.control
* Compared with the model: the buffer output with pd settled, as the converter would sample it
* after the row's recovery. A dark pd takes a millisecond to settle, so both are operating points.
alter iph0 = 1e-11
op
let value = v(out)
echo "dark_out_v = $&value"
let value = v(xdut.col)
echo "dark_column_v = $&value"

alter iph0 = 1e-6
op
let value = v(out)
echo "bright_out_v = $&value"
let value = v(xdut.col)
echo "bright_column_v = $&value"
.endc
.end
