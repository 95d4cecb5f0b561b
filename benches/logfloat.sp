log response of row 0 with its store floating after calibration, at the buffer output

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp
.param light=1n

* supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
* 1 nA pushed into iref, 5 uA pushed into ibias
Iref vdd iref 1n
Ibias vdd ibias 5u
* buffer load
Cload out vss 2p

* photodiodes
* Row 0 is lit at light until 100 us and then steps up a decade every 15 us, with 10 ns edges.
XPD0 pd0 vss photodiode
Iph0 pd0 vss pwl(0 {light} 100u {light} 100.01u 10n 115u 10n 115.01u 100n 130u 100n 130.01u 1u)
XPD1 pd1 vss photodiode
Iph1 pd1 vss 10p
XPD2 pd2 vss photodiode
Iph2 pd2 vss 10p
XPD3 pd3 vss photodiode
Iph3 pd3 vss 10p
XPD4 pd4 vss photodiode
Iph4 pd4 vss 10p
XPD5 pd5 vss photodiode
Iph5 pd5 vss 10p
XPD6 pd6 vss photodiode
Iph6 pd6 vss 10p
XPD7 pd7 vss photodiode
Iph7 pd7 vss 10p
XPD8 pd8 vss photodiode
Iph8 pd8 vss 10p
XPD9 pd9 vss photodiode
Iph9 pd9 vss 10p
XPD10 pd10 vss photodiode
Iph10 pd10 vss 10p
XPD11 pd11 vss photodiode
Iph11 pd11 vss 10p
XPD12 pd12 vss photodiode
Iph12 pd12 vss 10p
XPD13 pd13 vss photodiode
Iph13 pd13 vss 10p
XPD14 pd14 vss photodiode
Iph14 pd14 vss 10p
XPD15 pd15 vss photodiode
Iph15 pd15 vss 10p

* row lines, each through 1 kohm of driver with 1 ns edges
* Every hold is high at time zero, as at the end of the preset, so the operating points put each
* store on the correction line with row 0 selected in read mode. Row 0 then calibrates as the
* sequencer does it, in 64 MHz clocks: hold0 opens with the other rows' holds, cal0 rises, cal_en
* follows, hold0 closes for 40 us and opens, cal_en falls a clock later and cal0 one clock after that.
* sel0 stays high, so row 0 is read with its store floating from 42.05 us on.
Vlinehigh linehigh 0 {vdd}
Vlinelow linelow 0 0
Vdrive_hold_idle drive_hold_idle 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Rline_sel0 sel0 linehigh 1k
Rline_selb0 selb0 linelow 1k
Vdrive_cal0 drive_cal0 0 pwl(0 0 1u 0 1.001u {vdd} 42.046875u {vdd} 42.047875u 0)
Rline_cal0 cal0 drive_cal0 1k
Vdrive_hold0 drive_hold0 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2.015625u 0 2.016625u {vdd} 42.015625u {vdd} 42.016625u 0)
Rline_hold0 hold0 drive_hold0 1k
Rline_sel1 sel1 linelow 1k
Rline_selb1 selb1 linehigh 1k
Rline_cal1 cal1 linelow 1k
Rline_hold1 hold1 drive_hold_idle 1k
Rline_sel2 sel2 linelow 1k
Rline_selb2 selb2 linehigh 1k
Rline_cal2 cal2 linelow 1k
Rline_hold2 hold2 drive_hold_idle 1k
Rline_sel3 sel3 linelow 1k
Rline_selb3 selb3 linehigh 1k
Rline_cal3 cal3 linelow 1k
Rline_hold3 hold3 drive_hold_idle 1k
Rline_sel4 sel4 linelow 1k
Rline_selb4 selb4 linehigh 1k
Rline_cal4 cal4 linelow 1k
Rline_hold4 hold4 drive_hold_idle 1k
Rline_sel5 sel5 linelow 1k
Rline_selb5 selb5 linehigh 1k
Rline_cal5 cal5 linelow 1k
Rline_hold5 hold5 drive_hold_idle 1k
Rline_sel6 sel6 linelow 1k
Rline_selb6 selb6 linehigh 1k
Rline_cal6 cal6 linelow 1k
Rline_hold6 hold6 drive_hold_idle 1k
Rline_sel7 sel7 linelow 1k
Rline_selb7 selb7 linehigh 1k
Rline_cal7 cal7 linelow 1k
Rline_hold7 hold7 drive_hold_idle 1k
Rline_sel8 sel8 linelow 1k
Rline_selb8 selb8 linehigh 1k
Rline_cal8 cal8 linelow 1k
Rline_hold8 hold8 drive_hold_idle 1k
Rline_sel9 sel9 linelow 1k
Rline_selb9 selb9 linehigh 1k
Rline_cal9 cal9 linelow 1k
Rline_hold9 hold9 drive_hold_idle 1k
Rline_sel10 sel10 linelow 1k
Rline_selb10 selb10 linehigh 1k
Rline_cal10 cal10 linelow 1k
Rline_hold10 hold10 drive_hold_idle 1k
Rline_sel11 sel11 linelow 1k
Rline_selb11 selb11 linehigh 1k
Rline_cal11 cal11 linelow 1k
Rline_hold11 hold11 drive_hold_idle 1k
Rline_sel12 sel12 linelow 1k
Rline_selb12 selb12 linehigh 1k
Rline_cal12 cal12 linelow 1k
Rline_hold12 hold12 drive_hold_idle 1k
Rline_sel13 sel13 linelow 1k
Rline_selb13 selb13 linehigh 1k
Rline_cal13 cal13 linelow 1k
Rline_hold13 hold13 drive_hold_idle 1k
Rline_sel14 sel14 linelow 1k
Rline_selb14 selb14 linehigh 1k
Rline_cal14 cal14 linelow 1k
Rline_hold14 hold14 drive_hold_idle 1k
Rline_sel15 sel15 linelow 1k
Rline_selb15 selb15 linehigh 1k
Rline_cal15 cal15 linelow 1k
Rline_hold15 hold15 drive_hold_idle 1k
Vdrive_cal_en drive_cal_en 0 pwl(0 0 2u 0 2.001u {vdd} 42.03125u {vdd} 42.03225u 0)
Rline_cal_en cal_en drive_cal_en 1k
Rline_preset preset linelow 1k

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ out shoal_column

.control
* hold closed, DC
* The two lowest decades take milliseconds to settle in a transient, so they come from operating
* points with the hold closed, as in the log response bench. 1 nA and 1 uA are taken the same way
* to compare with the floating store.
echo "* photocurrent and buffer output, one decade a line" > logfloat_points.txt
foreach current 1e-11 1e-10 1e-9 1e-6
  alterparam light = $current
  reset
  op
  let closed = v(out)
  if $current = 1e-11
    echo "$current $&closed" >> logfloat_points.txt
  end
  if $current = 1e-10
    echo "$current $&closed" >> logfloat_points.txt
  end
  if $current = 1e-9
    set closed_1na = "$&closed"
  end
  if $current = 1e-6
    set closed_1ua = "$&closed"
  end
end

* floating store, transient
* Each step is read at its end, and again 10 us (1 nA) or 5 us before it to show that it settled.
* The time step is held to 20 ns. At 200 ns the trapezoidal rule rang on the row lines and moved
* the 1 nA reading by 4 mV.
alterparam light = 1n
reset
save v(out)
tran 5n 145u 0 20n
meas tran floating_1na find v(out) at=99.9u
meas tran floating_10na find v(out) at=114.9u
meas tran floating_100na find v(out) at=129.9u
meas tran floating_1ua find v(out) at=144.9u
meas tran early_1na find v(out) at=89.9u
meas tran early_10na find v(out) at=109.9u
meas tran early_100na find v(out) at=124.9u
meas tran early_1ua find v(out) at=139.9u
echo "1e-9 $&floating_1na" >> logfloat_points.txt
echo "1e-8 $&floating_10na" >> logfloat_points.txt
echo "1e-7 $&floating_100na" >> logfloat_points.txt
echo "1e-6 $&floating_1ua" >> logfloat_points.txt

let shift_1ua = 1000 * (floating_1ua - $closed_1ua)
let shift_1na = 1000 * (floating_1na - $closed_1na)
echo "floating_shift_mv = $&shift_1ua"
echo "floating_shift_1na_mv = $&shift_1na"
let changes = vector(4)
let changes[0] = abs(floating_1na - early_1na)
let changes[1] = abs(floating_10na - early_10na)
let changes[2] = abs(floating_100na - early_100na)
let changes[3] = abs(floating_1ua - early_1ua)
let unsettled = 1000 * vecmax(changes)
echo "unsettled_mv = $&unsettled"
.endc
.end
