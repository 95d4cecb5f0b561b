log response of row 0 at eight points a decade, store forced at its calibration level

.include benches/model/column.sp
.include benches/model/row_lines.sp

* row 0 selected with its hold open and its store forced
.param sel0_first=1
Vforce force 0 0.9
Rforce force xdut.xpixels.xrow0.store 1

.control
* calibration level: row 0 on the reference current reads vref
alterparam cal0_first=1
reset
alter vforce = 0.8
op
let value = v(xdut.col)
set column_low = $&value
let value = v(xdut.vref)
set reference = $&value
alter vforce = 1.0
op
let value = v(xdut.col)
set column_high = $&value
let value = 0.8 + 0.2 * ($reference - $column_low) / ($column_high - $column_low)
set level = $&value

* photodiode currents, read mode
alterparam cal0_first=0
reset
alter vforce = $level
foreach current 1e-11 1.33e-11 1.78e-11 2.37e-11 3.16e-11 4.22e-11 5.62e-11 7.5e-11 1e-10 1.33e-10 1.78e-10 2.37e-10 3.16e-10 4.22e-10 5.62e-10 7.5e-10 1e-9 1.33e-9 1.78e-9 2.37e-9 3.16e-9 4.22e-9 5.62e-9 7.5e-9 1e-8 1.33e-8 1.78e-8 2.37e-8 3.16e-8 4.22e-8 5.62e-8 7.5e-8 1e-7 1.33e-7 1.78e-7 2.37e-7 3.16e-7 4.22e-7 5.62e-7 7.5e-7 1e-6
  alter iph0 = $current
  op
  let out_now = v(out)
  echo "point $current $&out_now"
end
.endc
.end
