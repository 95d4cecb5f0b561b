model fit: calibration amplifier at row 0's calibration level

.include benches/model/column.sp
.include benches/model/row_lines.sp

* row 0 calibrating, row 1's store on the line as its load
.param sel0_first=1 cal0_first=1 hold0_first=1 cal_en_first=1 hold1_first=1
Vforce forcebase 0 dc 0.9 ac 1
* a 0.2 V step of the forced store at 1 us, for the slew
Vstep force forcebase pwl(0 0 1u 0 1.001u 0.2)
Rforce force xdut.xpixels.xrow0.store 1e15

.control
* closed loop, store released
op
let value = v(xdut.xpixels.xrow0.store)
set closed_store = $&value
let value = v(xdut.vcorr)
echo "closed_vcorr = $&value"
let value = v(xdut.col)
echo "closed_column = $&value"
let value = v(xdut.vref)
echo "reference_v = $&value"
echo "closed_store = $closed_store"

* open loop, store forced at the closed-loop level and 10 uV either side
alterparam hold0_first=0
reset
alter rforce = 1
let value = $closed_store - 1e-5
alter vforce dc = $&value
op
let value = v(xdut.col)
set column_below = $&value
let value = v(xdut.vcorr)
set line_below = $&value
let value = $closed_store + 1e-5
alter vforce dc = $&value
op
let value = (v(xdut.vcorr) - $line_below) / (v(xdut.col) - $column_below)
echo "open_gain = $&value"
let value = v(xdut.col) - $column_below
echo "open_column_step = $&value"

* correction line's pole, with and without row 1's store
alter vforce dc = $closed_store
ac dec 20 1 1g
let magnitude = abs(v(xdut.vcorr))
let low = magnitude[0]
let corner = low / sqrt(2)
meas ac pole when magnitude = corner
echo "pole_with_store_hz = $&pole"
alterparam hold1_first=0
reset
alter rforce = 1
alter vforce dc = $closed_store
ac dec 20 1 1g
let magnitude = abs(v(xdut.vcorr))
let low = magnitude[0]
let corner = low / sqrt(2)
meas ac pole when magnitude = corner
echo "pole_bare_hz = $&pole"

* slew after the store steps 0.2 V up, row 1's store on the line
alterparam hold1_first=1
reset
alter rforce = 1
alter vforce dc = $closed_store
tran 20n 9u
meas tran line_early find v(xdut.vcorr) at=3u
meas tran line_late find v(xdut.vcorr) at=7u
let value = (line_late - line_early) / 4e-6
echo "slew_v_per_s = $&value"

* preset
alterparam sel0_first=0
alterparam cal0_first=0
alterparam cal_en_first=0
alterparam preset_first=1
alterparam hold0_first=1
alterparam hold2_first=1
alterparam hold3_first=1
alterparam hold4_first=1
alterparam hold5_first=1
alterparam hold6_first=1
alterparam hold7_first=1
alterparam hold8_first=1
alterparam hold9_first=1
alterparam hold10_first=1
alterparam hold11_first=1
alterparam hold12_first=1
alterparam hold13_first=1
alterparam hold14_first=1
alterparam hold15_first=1
reset
op
let value = v(xdut.vcorr)
echo "preset_level = $&value"
.endc
.end
