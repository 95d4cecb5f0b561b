model fit: log law of row 0 on its store

.include benches/model/column.sp
.include benches/model/row_lines.sp

* row 0 selected with its hold open and its store forced
.param sel0_first=1
Vforce force 0 0.9
Rforce force xdut.xpixels.xrow0.store 1
* pd forced for the follower's and the buffer's transfer, open until then
Vpd pd_force 0 1
Rpd pd_force xdut.xpixels.xrow0.pd 1e15

.control
* Each op makes a new plot, so results are kept in variables.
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
alter vforce = $level
op
let value = v(xdut.col)
set column_level = $&value
* Where the level lies well above 1 V, as at the slow corner, the column bends away from the chord
* and one more step along the chord left the column 20 mV below vref. Two steps along its own slope,
* taken 10 mV above the first guess, bring it within microvolts.
let value = $level + 0.01
alter vforce = $&value
op
let value = (v(xdut.col) - $column_level) / 0.01
set column_per_level = $&value
repeat 2
  let value = $level + ($reference - $column_level) / $column_per_level
  set level = $&value
  alter vforce = $level
  op
  let value = v(xdut.col)
  set column_level = $&value
end
echo "reference_v = $reference"
echo "store_reference = $level"
let value = v(xdut.xpixels.xrow0.pd)
echo "calibrating_pd = $&value"
let value = v(xdut.col)
echo "calibrating_column = $&value"

* store step, calibrating
let value = $level + 0.01
set stepped = $&value
alter vforce = $stepped
op
let value = v(xdut.xpixels.xrow0.pd)
echo "calibrating_pd_stepped = $&value"

* photodiode currents, read mode
* Half decades from 30 pA to 300 nA. The model bench compares the model with the transistors at
* 10 pA and 1 uA, so the law's points stop half a decade short of both.
alterparam cal0_first=0
reset
alter vforce = $level
foreach current 3e-11 1e-10 3e-10 1e-9 3e-9 1e-8 3e-8 1e-7 3e-7
  alter iph0 = $current
  op
  let pd_now = v(xdut.xpixels.xrow0.pd)
  let column_now = v(xdut.col)
  let out_now = v(out)
  echo "law $current $&pd_now $&column_now $&out_now"
end

* store step, read mode at the reference current
alter iph0 = 1e-9
alter vforce = $stepped
op
let value = v(xdut.xpixels.xrow0.pd)
echo "read_pd_stepped = $&value"

* dark, read mode
alter vforce = $level
alter iph0 = 0
op
let value = v(xdut.xpixels.xrow0.pd)
echo "dark_pd = $&value"

* follower and buffer transfer, pd forced, closer where the buffer bends at a low column
alter rpd = 1
foreach level 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vpd = $level
  op
  let column_now = v(xdut.col)
  let out_now = v(out)
  echo "transfer $level $&column_now $&out_now"
end
.endc
.end
