pixel FPN at the reference current, before and after each row calibrates

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp

* supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
* 1 nA pushed into iref, 5 uA pushed into ibias
Iref vdd iref pwl(0 1n 804.2980u 1n 805.2980u 10n)
Ibias vdd ibias 5u
* vref at a quarter of the supply, from a 10 kohm divider output with its decoupling
Vreference vrefsource 0 {vdd / 4}
Rreference vrefsource vref 10k
Creference vref vss 1p
* buffer load
Cload out vss 2p

* photodiodes lit from 10 pA to 1 uA, three pixels a decade
* photodiodes
XPD0 pd0 vss photodiode
Iph0 pd0 vss 1e-11
XPD1 pd1 vss photodiode
Iph1 pd1 vss 2.154e-11
XPD2 pd2 vss photodiode
Iph2 pd2 vss 4.642e-11
XPD3 pd3 vss photodiode
Iph3 pd3 vss 1e-10
XPD4 pd4 vss photodiode
Iph4 pd4 vss 2.154e-10
XPD5 pd5 vss photodiode
Iph5 pd5 vss 4.642e-10
XPD6 pd6 vss photodiode
Iph6 pd6 vss 1e-09
XPD7 pd7 vss photodiode
Iph7 pd7 vss 2.154e-09
XPD8 pd8 vss photodiode
Iph8 pd8 vss 4.642e-09
XPD9 pd9 vss photodiode
Iph9 pd9 vss 1e-08
XPD10 pd10 vss photodiode
Iph10 pd10 vss 2.154e-08
XPD11 pd11 vss photodiode
Iph11 pd11 vss 4.642e-08
XPD12 pd12 vss photodiode
Iph12 pd12 vss 1e-07
XPD13 pd13 vss photodiode
Iph13 pd13 vss 2.154e-07
XPD14 pd14 vss photodiode
Iph14 pd14 vss 4.642e-07
XPD15 pd15 vss photodiode
Iph15 pd15 vss 1e-06

* row lines as the sequencer drives a calibration pass, each through 1 kohm
* Preset runs for the first microsecond. Row 15 stays in calibration at the end, where a one-decade
* step of iref gives the slope at the buffer output. The mirror's gates carry over a picofarad, so the
* second reading waits 30 us.
Vdrive_sel0 drive_sel0 0 pwl(0 0 1.0500u 0 1.0510u {vdd} 51.1130u {vdd} 51.1140u 0)
Rline_sel0 sel0 drive_sel0 1k
Vdrive_selb0 drive_selb0 0 pwl(0 {vdd} 1.0500u {vdd} 1.0510u 0 51.1130u 0 51.1140u {vdd})
Rline_selb0 selb0 drive_selb0 1k
Vdrive_cal0 drive_cal0 0 pwl(0 0 1.0500u 0 1.0510u {vdd} 51.1130u {vdd} 51.1140u 0)
Rline_cal0 cal0 drive_cal0 1k
Vdrive_hold0 drive_hold0 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 11.0810u 0 11.0820u {vdd} 51.0810u {vdd} 51.0820u 0)
Rline_hold0 hold0 drive_hold0 1k
Vdrive_sel1 drive_sel1 0 pwl(0 0 51.1280u 0 51.1290u {vdd} 101.1910u {vdd} 101.1920u 0)
Rline_sel1 sel1 drive_sel1 1k
Vdrive_selb1 drive_selb1 0 pwl(0 {vdd} 51.1280u {vdd} 51.1290u 0 101.1910u 0 101.1920u {vdd})
Rline_selb1 selb1 drive_selb1 1k
Vdrive_cal1 drive_cal1 0 pwl(0 0 51.1280u 0 51.1290u {vdd} 101.1910u {vdd} 101.1920u 0)
Rline_cal1 cal1 drive_cal1 1k
Vdrive_hold1 drive_hold1 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 61.1590u 0 61.1600u {vdd} 101.1590u {vdd} 101.1600u 0)
Rline_hold1 hold1 drive_hold1 1k
Vdrive_sel2 drive_sel2 0 pwl(0 0 101.2060u 0 101.2070u {vdd} 151.2690u {vdd} 151.2700u 0)
Rline_sel2 sel2 drive_sel2 1k
Vdrive_selb2 drive_selb2 0 pwl(0 {vdd} 101.2060u {vdd} 101.2070u 0 151.2690u 0 151.2700u {vdd})
Rline_selb2 selb2 drive_selb2 1k
Vdrive_cal2 drive_cal2 0 pwl(0 0 101.2060u 0 101.2070u {vdd} 151.2690u {vdd} 151.2700u 0)
Rline_cal2 cal2 drive_cal2 1k
Vdrive_hold2 drive_hold2 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 111.2370u 0 111.2380u {vdd} 151.2370u {vdd} 151.2380u 0)
Rline_hold2 hold2 drive_hold2 1k
Vdrive_sel3 drive_sel3 0 pwl(0 0 151.2840u 0 151.2850u {vdd} 201.3470u {vdd} 201.3480u 0)
Rline_sel3 sel3 drive_sel3 1k
Vdrive_selb3 drive_selb3 0 pwl(0 {vdd} 151.2840u {vdd} 151.2850u 0 201.3470u 0 201.3480u {vdd})
Rline_selb3 selb3 drive_selb3 1k
Vdrive_cal3 drive_cal3 0 pwl(0 0 151.2840u 0 151.2850u {vdd} 201.3470u {vdd} 201.3480u 0)
Rline_cal3 cal3 drive_cal3 1k
Vdrive_hold3 drive_hold3 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 161.3150u 0 161.3160u {vdd} 201.3150u {vdd} 201.3160u 0)
Rline_hold3 hold3 drive_hold3 1k
Vdrive_sel4 drive_sel4 0 pwl(0 0 201.3620u 0 201.3630u {vdd} 251.4250u {vdd} 251.4260u 0)
Rline_sel4 sel4 drive_sel4 1k
Vdrive_selb4 drive_selb4 0 pwl(0 {vdd} 201.3620u {vdd} 201.3630u 0 251.4250u 0 251.4260u {vdd})
Rline_selb4 selb4 drive_selb4 1k
Vdrive_cal4 drive_cal4 0 pwl(0 0 201.3620u 0 201.3630u {vdd} 251.4250u {vdd} 251.4260u 0)
Rline_cal4 cal4 drive_cal4 1k
Vdrive_hold4 drive_hold4 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 211.3930u 0 211.3940u {vdd} 251.3930u {vdd} 251.3940u 0)
Rline_hold4 hold4 drive_hold4 1k
Vdrive_sel5 drive_sel5 0 pwl(0 0 251.4400u 0 251.4410u {vdd} 301.5030u {vdd} 301.5040u 0)
Rline_sel5 sel5 drive_sel5 1k
Vdrive_selb5 drive_selb5 0 pwl(0 {vdd} 251.4400u {vdd} 251.4410u 0 301.5030u 0 301.5040u {vdd})
Rline_selb5 selb5 drive_selb5 1k
Vdrive_cal5 drive_cal5 0 pwl(0 0 251.4400u 0 251.4410u {vdd} 301.5030u {vdd} 301.5040u 0)
Rline_cal5 cal5 drive_cal5 1k
Vdrive_hold5 drive_hold5 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 261.4710u 0 261.4720u {vdd} 301.4710u {vdd} 301.4720u 0)
Rline_hold5 hold5 drive_hold5 1k
Vdrive_sel6 drive_sel6 0 pwl(0 0 301.5180u 0 301.5190u {vdd} 351.5810u {vdd} 351.5820u 0)
Rline_sel6 sel6 drive_sel6 1k
Vdrive_selb6 drive_selb6 0 pwl(0 {vdd} 301.5180u {vdd} 301.5190u 0 351.5810u 0 351.5820u {vdd})
Rline_selb6 selb6 drive_selb6 1k
Vdrive_cal6 drive_cal6 0 pwl(0 0 301.5180u 0 301.5190u {vdd} 351.5810u {vdd} 351.5820u 0)
Rline_cal6 cal6 drive_cal6 1k
Vdrive_hold6 drive_hold6 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 311.5490u 0 311.5500u {vdd} 351.5490u {vdd} 351.5500u 0)
Rline_hold6 hold6 drive_hold6 1k
Vdrive_sel7 drive_sel7 0 pwl(0 0 351.5960u 0 351.5970u {vdd} 401.6590u {vdd} 401.6600u 0)
Rline_sel7 sel7 drive_sel7 1k
Vdrive_selb7 drive_selb7 0 pwl(0 {vdd} 351.5960u {vdd} 351.5970u 0 401.6590u 0 401.6600u {vdd})
Rline_selb7 selb7 drive_selb7 1k
Vdrive_cal7 drive_cal7 0 pwl(0 0 351.5960u 0 351.5970u {vdd} 401.6590u {vdd} 401.6600u 0)
Rline_cal7 cal7 drive_cal7 1k
Vdrive_hold7 drive_hold7 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 361.6270u 0 361.6280u {vdd} 401.6270u {vdd} 401.6280u 0)
Rline_hold7 hold7 drive_hold7 1k
Vdrive_sel8 drive_sel8 0 pwl(0 0 401.6740u 0 401.6750u {vdd} 451.7370u {vdd} 451.7380u 0)
Rline_sel8 sel8 drive_sel8 1k
Vdrive_selb8 drive_selb8 0 pwl(0 {vdd} 401.6740u {vdd} 401.6750u 0 451.7370u 0 451.7380u {vdd})
Rline_selb8 selb8 drive_selb8 1k
Vdrive_cal8 drive_cal8 0 pwl(0 0 401.6740u 0 401.6750u {vdd} 451.7370u {vdd} 451.7380u 0)
Rline_cal8 cal8 drive_cal8 1k
Vdrive_hold8 drive_hold8 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 411.7050u 0 411.7060u {vdd} 451.7050u {vdd} 451.7060u 0)
Rline_hold8 hold8 drive_hold8 1k
Vdrive_sel9 drive_sel9 0 pwl(0 0 451.7520u 0 451.7530u {vdd} 501.8150u {vdd} 501.8160u 0)
Rline_sel9 sel9 drive_sel9 1k
Vdrive_selb9 drive_selb9 0 pwl(0 {vdd} 451.7520u {vdd} 451.7530u 0 501.8150u 0 501.8160u {vdd})
Rline_selb9 selb9 drive_selb9 1k
Vdrive_cal9 drive_cal9 0 pwl(0 0 451.7520u 0 451.7530u {vdd} 501.8150u {vdd} 501.8160u 0)
Rline_cal9 cal9 drive_cal9 1k
Vdrive_hold9 drive_hold9 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 461.7830u 0 461.7840u {vdd} 501.7830u {vdd} 501.7840u 0)
Rline_hold9 hold9 drive_hold9 1k
Vdrive_sel10 drive_sel10 0 pwl(0 0 501.8300u 0 501.8310u {vdd} 551.8930u {vdd} 551.8940u 0)
Rline_sel10 sel10 drive_sel10 1k
Vdrive_selb10 drive_selb10 0 pwl(0 {vdd} 501.8300u {vdd} 501.8310u 0 551.8930u 0 551.8940u {vdd})
Rline_selb10 selb10 drive_selb10 1k
Vdrive_cal10 drive_cal10 0 pwl(0 0 501.8300u 0 501.8310u {vdd} 551.8930u {vdd} 551.8940u 0)
Rline_cal10 cal10 drive_cal10 1k
Vdrive_hold10 drive_hold10 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 511.8610u 0 511.8620u {vdd} 551.8610u {vdd} 551.8620u 0)
Rline_hold10 hold10 drive_hold10 1k
Vdrive_sel11 drive_sel11 0 pwl(0 0 551.9080u 0 551.9090u {vdd} 601.9710u {vdd} 601.9720u 0)
Rline_sel11 sel11 drive_sel11 1k
Vdrive_selb11 drive_selb11 0 pwl(0 {vdd} 551.9080u {vdd} 551.9090u 0 601.9710u 0 601.9720u {vdd})
Rline_selb11 selb11 drive_selb11 1k
Vdrive_cal11 drive_cal11 0 pwl(0 0 551.9080u 0 551.9090u {vdd} 601.9710u {vdd} 601.9720u 0)
Rline_cal11 cal11 drive_cal11 1k
Vdrive_hold11 drive_hold11 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 561.9390u 0 561.9400u {vdd} 601.9390u {vdd} 601.9400u 0)
Rline_hold11 hold11 drive_hold11 1k
Vdrive_sel12 drive_sel12 0 pwl(0 0 601.9860u 0 601.9870u {vdd} 652.0490u {vdd} 652.0500u 0)
Rline_sel12 sel12 drive_sel12 1k
Vdrive_selb12 drive_selb12 0 pwl(0 {vdd} 601.9860u {vdd} 601.9870u 0 652.0490u 0 652.0500u {vdd})
Rline_selb12 selb12 drive_selb12 1k
Vdrive_cal12 drive_cal12 0 pwl(0 0 601.9860u 0 601.9870u {vdd} 652.0490u {vdd} 652.0500u 0)
Rline_cal12 cal12 drive_cal12 1k
Vdrive_hold12 drive_hold12 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 612.0170u 0 612.0180u {vdd} 652.0170u {vdd} 652.0180u 0)
Rline_hold12 hold12 drive_hold12 1k
Vdrive_sel13 drive_sel13 0 pwl(0 0 652.0640u 0 652.0650u {vdd} 702.1270u {vdd} 702.1280u 0)
Rline_sel13 sel13 drive_sel13 1k
Vdrive_selb13 drive_selb13 0 pwl(0 {vdd} 652.0640u {vdd} 652.0650u 0 702.1270u 0 702.1280u {vdd})
Rline_selb13 selb13 drive_selb13 1k
Vdrive_cal13 drive_cal13 0 pwl(0 0 652.0640u 0 652.0650u {vdd} 702.1270u {vdd} 702.1280u 0)
Rline_cal13 cal13 drive_cal13 1k
Vdrive_hold13 drive_hold13 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 662.0950u 0 662.0960u {vdd} 702.0950u {vdd} 702.0960u 0)
Rline_hold13 hold13 drive_hold13 1k
Vdrive_sel14 drive_sel14 0 pwl(0 0 702.1420u 0 702.1430u {vdd} 752.2050u {vdd} 752.2060u 0)
Rline_sel14 sel14 drive_sel14 1k
Vdrive_selb14 drive_selb14 0 pwl(0 {vdd} 702.1420u {vdd} 702.1430u 0 752.2050u 0 752.2060u {vdd})
Rline_selb14 selb14 drive_selb14 1k
Vdrive_cal14 drive_cal14 0 pwl(0 0 702.1420u 0 702.1430u {vdd} 752.2050u {vdd} 752.2060u 0)
Rline_cal14 cal14 drive_cal14 1k
Vdrive_hold14 drive_hold14 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 712.1730u 0 712.1740u {vdd} 752.1730u {vdd} 752.1740u 0)
Rline_hold14 hold14 drive_hold14 1k
Vdrive_sel15 drive_sel15 0 pwl(0 0 752.2200u 0 752.2210u {vdd})
Rline_sel15 sel15 drive_sel15 1k
Vdrive_selb15 drive_selb15 0 pwl(0 {vdd} 752.2200u {vdd} 752.2210u 0)
Rline_selb15 selb15 drive_selb15 1k
Vdrive_cal15 drive_cal15 0 pwl(0 0 752.2200u 0 752.2210u {vdd})
Rline_cal15 cal15 drive_cal15 1k
Vdrive_hold15 drive_hold15 0 pwl(0 {vdd} 1.0000u {vdd} 1.0010u 0 762.2510u 0 762.2520u {vdd} 802.2510u {vdd} 802.2520u 0)
Rline_hold15 hold15 drive_hold15 1k
Vdrive_cal_en drive_cal_en 0 pwl(0 0 11.0660u 0 11.0670u {vdd} 51.1130u {vdd} 51.1140u 0 61.1440u 0 61.1450u {vdd} 101.1910u {vdd} 101.1920u 0 111.2220u 0 111.2230u {vdd} 151.2690u {vdd} 151.2700u 0 161.3000u 0 161.3010u {vdd} 201.3470u {vdd} 201.3480u 0 211.3780u 0 211.3790u {vdd} 251.4250u {vdd} 251.4260u 0 261.4560u 0 261.4570u {vdd} 301.5030u {vdd} 301.5040u 0 311.5340u 0 311.5350u {vdd} 351.5810u {vdd} 351.5820u 0 361.6120u 0 361.6130u {vdd} 401.6590u {vdd} 401.6600u 0 411.6900u 0 411.6910u {vdd} 451.7370u {vdd} 451.7380u 0 461.7680u 0 461.7690u {vdd} 501.8150u {vdd} 501.8160u 0 511.8460u 0 511.8470u {vdd} 551.8930u {vdd} 551.8940u 0 561.9240u 0 561.9250u {vdd} 601.9710u {vdd} 601.9720u 0 612.0020u 0 612.0030u {vdd} 652.0490u {vdd} 652.0500u 0 662.0800u 0 662.0810u {vdd} 702.1270u {vdd} 702.1280u 0 712.1580u 0 712.1590u {vdd} 752.2050u {vdd} 752.2060u 0 762.2360u 0 762.2370u {vdd} 802.2830u {vdd} 802.2840u 0)
Rline_cal_en cal_en drive_cal_en 1k
Vdrive_preset drive_preset 0 pwl(0 {vdd} 1.0160u {vdd} 1.0170u 0)
Rline_preset preset drive_preset 1k

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ vref out shoal_column

* Every hold line is high at time zero, so the operating point finds the preset state with each
* store on the correction line, and the stores need no .ic.

.control
tran 50n 834.7980u 0 50n
echo "* row, store before calibration, out before and after calibration (V)" > fpn_points.txt
meas tran store0 find v(xdut.xpixels.xrow0.store) at=1.0500u
meas tran uncalibrated0 find v(out) at=11.0500u
meas tran calibrated0 find v(out) at=51.0970u
echo "row 0 $&store0 $&uncalibrated0 $&calibrated0" >> fpn_points.txt
meas tran store1 find v(xdut.xpixels.xrow1.store) at=51.1280u
meas tran uncalibrated1 find v(out) at=61.1280u
meas tran calibrated1 find v(out) at=101.1750u
echo "row 1 $&store1 $&uncalibrated1 $&calibrated1" >> fpn_points.txt
meas tran store2 find v(xdut.xpixels.xrow2.store) at=101.2060u
meas tran uncalibrated2 find v(out) at=111.2060u
meas tran calibrated2 find v(out) at=151.2530u
echo "row 2 $&store2 $&uncalibrated2 $&calibrated2" >> fpn_points.txt
meas tran store3 find v(xdut.xpixels.xrow3.store) at=151.2840u
meas tran uncalibrated3 find v(out) at=161.2840u
meas tran calibrated3 find v(out) at=201.3310u
echo "row 3 $&store3 $&uncalibrated3 $&calibrated3" >> fpn_points.txt
meas tran store4 find v(xdut.xpixels.xrow4.store) at=201.3620u
meas tran uncalibrated4 find v(out) at=211.3620u
meas tran calibrated4 find v(out) at=251.4090u
echo "row 4 $&store4 $&uncalibrated4 $&calibrated4" >> fpn_points.txt
meas tran store5 find v(xdut.xpixels.xrow5.store) at=251.4400u
meas tran uncalibrated5 find v(out) at=261.4400u
meas tran calibrated5 find v(out) at=301.4870u
echo "row 5 $&store5 $&uncalibrated5 $&calibrated5" >> fpn_points.txt
meas tran store6 find v(xdut.xpixels.xrow6.store) at=301.5180u
meas tran uncalibrated6 find v(out) at=311.5180u
meas tran calibrated6 find v(out) at=351.5650u
echo "row 6 $&store6 $&uncalibrated6 $&calibrated6" >> fpn_points.txt
meas tran store7 find v(xdut.xpixels.xrow7.store) at=351.5960u
meas tran uncalibrated7 find v(out) at=361.5960u
meas tran calibrated7 find v(out) at=401.6430u
echo "row 7 $&store7 $&uncalibrated7 $&calibrated7" >> fpn_points.txt
meas tran store8 find v(xdut.xpixels.xrow8.store) at=401.6740u
meas tran uncalibrated8 find v(out) at=411.6740u
meas tran calibrated8 find v(out) at=451.7210u
echo "row 8 $&store8 $&uncalibrated8 $&calibrated8" >> fpn_points.txt
meas tran store9 find v(xdut.xpixels.xrow9.store) at=451.7520u
meas tran uncalibrated9 find v(out) at=461.7520u
meas tran calibrated9 find v(out) at=501.7990u
echo "row 9 $&store9 $&uncalibrated9 $&calibrated9" >> fpn_points.txt
meas tran store10 find v(xdut.xpixels.xrow10.store) at=501.8300u
meas tran uncalibrated10 find v(out) at=511.8300u
meas tran calibrated10 find v(out) at=551.8770u
echo "row 10 $&store10 $&uncalibrated10 $&calibrated10" >> fpn_points.txt
meas tran store11 find v(xdut.xpixels.xrow11.store) at=551.9080u
meas tran uncalibrated11 find v(out) at=561.9080u
meas tran calibrated11 find v(out) at=601.9550u
echo "row 11 $&store11 $&uncalibrated11 $&calibrated11" >> fpn_points.txt
meas tran store12 find v(xdut.xpixels.xrow12.store) at=601.9860u
meas tran uncalibrated12 find v(out) at=611.9860u
meas tran calibrated12 find v(out) at=652.0330u
echo "row 12 $&store12 $&uncalibrated12 $&calibrated12" >> fpn_points.txt
meas tran store13 find v(xdut.xpixels.xrow13.store) at=652.0640u
meas tran uncalibrated13 find v(out) at=662.0640u
meas tran calibrated13 find v(out) at=702.1110u
echo "row 13 $&store13 $&uncalibrated13 $&calibrated13" >> fpn_points.txt
meas tran store14 find v(xdut.xpixels.xrow14.store) at=702.1420u
meas tran uncalibrated14 find v(out) at=712.1420u
meas tran calibrated14 find v(out) at=752.1890u
echo "row 14 $&store14 $&uncalibrated14 $&calibrated14" >> fpn_points.txt
meas tran store15 find v(xdut.xpixels.xrow15.store) at=752.2200u
meas tran uncalibrated15 find v(out) at=762.2200u
meas tran calibrated15 find v(out) at=802.2670u
echo "row 15 $&store15 $&uncalibrated15 $&calibrated15" >> fpn_points.txt
meas tran slope_before find v(out) at=804.1980u
meas tran slope_after find v(out) at=834.2980u
echo "slope $&slope_before $&slope_after" >> fpn_points.txt
.endc
.end
