log slope of each of the 16 pixels at the buffer output, DC, under mismatch

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp

* KLU solves the column in about half the time of the default solver, with the same figures at
* tt.
.options klu
.csparam supply={vdd}

* supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
* 1 nA pushed into iref, 5 uA pushed into ibias
Iref vdd iref 1n
Ibias vdd ibias 5u
* buffer load
Cload out vss 2p

* photodiodes
XPD0 pd0 vss photodiode
Iph0 pd0 vss 1n
XPD1 pd1 vss photodiode
Iph1 pd1 vss 1n
XPD2 pd2 vss photodiode
Iph2 pd2 vss 1n
XPD3 pd3 vss photodiode
Iph3 pd3 vss 1n
XPD4 pd4 vss photodiode
Iph4 pd4 vss 1n
XPD5 pd5 vss photodiode
Iph5 pd5 vss 1n
XPD6 pd6 vss photodiode
Iph6 pd6 vss 1n
XPD7 pd7 vss photodiode
Iph7 pd7 vss 1n
XPD8 pd8 vss photodiode
Iph8 pd8 vss 1n
XPD9 pd9 vss photodiode
Iph9 pd9 vss 1n
XPD10 pd10 vss photodiode
Iph10 pd10 vss 1n
XPD11 pd11 vss photodiode
Iph11 pd11 vss 1n
XPD12 pd12 vss photodiode
Iph12 pd12 vss 1n
XPD13 pd13 vss photodiode
Iph13 pd13 vss 1n
XPD14 pd14 vss photodiode
Iph14 pd14 vss 1n
XPD15 pd15 vss photodiode
Iph15 pd15 vss 1n

* every row in read mode with its hold closed, so each store sits on the correction line that the
* reference pixel sets; one row at a time is selected
* row lines, each through 1 kohm of driver
Vlinehigh linehigh 0 {vdd}
Vlinelow linelow 0 0
Vdrive_sel0 drive_sel0 0 0
Rline_sel0 sel0 drive_sel0 1k
Vdrive_selb0 drive_selb0 0 {vdd}
Rline_selb0 selb0 drive_selb0 1k
Rline_cal0 cal0 linelow 1k
Rline_hold0 hold0 linehigh 1k
Vdrive_sel1 drive_sel1 0 0
Rline_sel1 sel1 drive_sel1 1k
Vdrive_selb1 drive_selb1 0 {vdd}
Rline_selb1 selb1 drive_selb1 1k
Rline_cal1 cal1 linelow 1k
Rline_hold1 hold1 linehigh 1k
Vdrive_sel2 drive_sel2 0 0
Rline_sel2 sel2 drive_sel2 1k
Vdrive_selb2 drive_selb2 0 {vdd}
Rline_selb2 selb2 drive_selb2 1k
Rline_cal2 cal2 linelow 1k
Rline_hold2 hold2 linehigh 1k
Vdrive_sel3 drive_sel3 0 0
Rline_sel3 sel3 drive_sel3 1k
Vdrive_selb3 drive_selb3 0 {vdd}
Rline_selb3 selb3 drive_selb3 1k
Rline_cal3 cal3 linelow 1k
Rline_hold3 hold3 linehigh 1k
Vdrive_sel4 drive_sel4 0 0
Rline_sel4 sel4 drive_sel4 1k
Vdrive_selb4 drive_selb4 0 {vdd}
Rline_selb4 selb4 drive_selb4 1k
Rline_cal4 cal4 linelow 1k
Rline_hold4 hold4 linehigh 1k
Vdrive_sel5 drive_sel5 0 0
Rline_sel5 sel5 drive_sel5 1k
Vdrive_selb5 drive_selb5 0 {vdd}
Rline_selb5 selb5 drive_selb5 1k
Rline_cal5 cal5 linelow 1k
Rline_hold5 hold5 linehigh 1k
Vdrive_sel6 drive_sel6 0 0
Rline_sel6 sel6 drive_sel6 1k
Vdrive_selb6 drive_selb6 0 {vdd}
Rline_selb6 selb6 drive_selb6 1k
Rline_cal6 cal6 linelow 1k
Rline_hold6 hold6 linehigh 1k
Vdrive_sel7 drive_sel7 0 0
Rline_sel7 sel7 drive_sel7 1k
Vdrive_selb7 drive_selb7 0 {vdd}
Rline_selb7 selb7 drive_selb7 1k
Rline_cal7 cal7 linelow 1k
Rline_hold7 hold7 linehigh 1k
Vdrive_sel8 drive_sel8 0 0
Rline_sel8 sel8 drive_sel8 1k
Vdrive_selb8 drive_selb8 0 {vdd}
Rline_selb8 selb8 drive_selb8 1k
Rline_cal8 cal8 linelow 1k
Rline_hold8 hold8 linehigh 1k
Vdrive_sel9 drive_sel9 0 0
Rline_sel9 sel9 drive_sel9 1k
Vdrive_selb9 drive_selb9 0 {vdd}
Rline_selb9 selb9 drive_selb9 1k
Rline_cal9 cal9 linelow 1k
Rline_hold9 hold9 linehigh 1k
Vdrive_sel10 drive_sel10 0 0
Rline_sel10 sel10 drive_sel10 1k
Vdrive_selb10 drive_selb10 0 {vdd}
Rline_selb10 selb10 drive_selb10 1k
Rline_cal10 cal10 linelow 1k
Rline_hold10 hold10 linehigh 1k
Vdrive_sel11 drive_sel11 0 0
Rline_sel11 sel11 drive_sel11 1k
Vdrive_selb11 drive_selb11 0 {vdd}
Rline_selb11 selb11 drive_selb11 1k
Rline_cal11 cal11 linelow 1k
Rline_hold11 hold11 linehigh 1k
Vdrive_sel12 drive_sel12 0 0
Rline_sel12 sel12 drive_sel12 1k
Vdrive_selb12 drive_selb12 0 {vdd}
Rline_selb12 selb12 drive_selb12 1k
Rline_cal12 cal12 linelow 1k
Rline_hold12 hold12 linehigh 1k
Vdrive_sel13 drive_sel13 0 0
Rline_sel13 sel13 drive_sel13 1k
Vdrive_selb13 drive_selb13 0 {vdd}
Rline_selb13 selb13 drive_selb13 1k
Rline_cal13 cal13 linelow 1k
Rline_hold13 hold13 linehigh 1k
Vdrive_sel14 drive_sel14 0 0
Rline_sel14 sel14 drive_sel14 1k
Vdrive_selb14 drive_selb14 0 {vdd}
Rline_selb14 selb14 drive_selb14 1k
Rline_cal14 cal14 linelow 1k
Rline_hold14 hold14 linehigh 1k
Vdrive_sel15 drive_sel15 0 0
Rline_sel15 sel15 drive_sel15 1k
Vdrive_selb15 drive_selb15 0 {vdd}
Rline_selb15 selb15 drive_selb15 1k
Rline_cal15 cal15 linelow 1k
Rline_hold15 hold15 linehigh 1k
Rline_cal_en cal_en linelow 1k
Rline_preset preset linelow 1k

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ out shoal_column

.control
echo "* row, photocurrent (A), buffer output (V)" > slopevar_points.txt
foreach current 1e-11 1e-10 1e-9 1e-8 1e-7 1e-6
  alter Iph0 $current
  alter Iph1 $current
  alter Iph2 $current
  alter Iph3 $current
  alter Iph4 $current
  alter Iph5 $current
  alter Iph6 $current
  alter Iph7 $current
  alter Iph8 $current
  alter Iph9 $current
  alter Iph10 $current
  alter Iph11 $current
  alter Iph12 $current
  alter Iph13 $current
  alter Iph14 $current
  alter Iph15 $current
  alter Vdrive_sel0 = $&supply
  alter Vdrive_selb0 = 0
  op
  echo "0 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel0 = 0
  alter Vdrive_selb0 = $&supply
  alter Vdrive_sel1 = $&supply
  alter Vdrive_selb1 = 0
  op
  echo "1 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel1 = 0
  alter Vdrive_selb1 = $&supply
  alter Vdrive_sel2 = $&supply
  alter Vdrive_selb2 = 0
  op
  echo "2 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel2 = 0
  alter Vdrive_selb2 = $&supply
  alter Vdrive_sel3 = $&supply
  alter Vdrive_selb3 = 0
  op
  echo "3 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel3 = 0
  alter Vdrive_selb3 = $&supply
  alter Vdrive_sel4 = $&supply
  alter Vdrive_selb4 = 0
  op
  echo "4 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel4 = 0
  alter Vdrive_selb4 = $&supply
  alter Vdrive_sel5 = $&supply
  alter Vdrive_selb5 = 0
  op
  echo "5 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel5 = 0
  alter Vdrive_selb5 = $&supply
  alter Vdrive_sel6 = $&supply
  alter Vdrive_selb6 = 0
  op
  echo "6 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel6 = 0
  alter Vdrive_selb6 = $&supply
  alter Vdrive_sel7 = $&supply
  alter Vdrive_selb7 = 0
  op
  echo "7 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel7 = 0
  alter Vdrive_selb7 = $&supply
  alter Vdrive_sel8 = $&supply
  alter Vdrive_selb8 = 0
  op
  echo "8 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel8 = 0
  alter Vdrive_selb8 = $&supply
  alter Vdrive_sel9 = $&supply
  alter Vdrive_selb9 = 0
  op
  echo "9 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel9 = 0
  alter Vdrive_selb9 = $&supply
  alter Vdrive_sel10 = $&supply
  alter Vdrive_selb10 = 0
  op
  echo "10 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel10 = 0
  alter Vdrive_selb10 = $&supply
  alter Vdrive_sel11 = $&supply
  alter Vdrive_selb11 = 0
  op
  echo "11 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel11 = 0
  alter Vdrive_selb11 = $&supply
  alter Vdrive_sel12 = $&supply
  alter Vdrive_selb12 = 0
  op
  echo "12 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel12 = 0
  alter Vdrive_selb12 = $&supply
  alter Vdrive_sel13 = $&supply
  alter Vdrive_selb13 = 0
  op
  echo "13 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel13 = 0
  alter Vdrive_selb13 = $&supply
  alter Vdrive_sel14 = $&supply
  alter Vdrive_selb14 = 0
  op
  echo "14 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel14 = 0
  alter Vdrive_selb14 = $&supply
  alter Vdrive_sel15 = $&supply
  alter Vdrive_selb15 = 0
  op
  echo "15 $current $&v(out)" >> slopevar_points.txt
  alter Vdrive_sel15 = 0
  alter Vdrive_selb15 = $&supply
end
.endc
.end
