whole column with the sequencer: row 0 calibrates and reads back

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp
.include benches/include/sequencer_drive.sp

* KLU solves the column in about half the time of the default solver, with the same figures at
* tt.
.options klu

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

* sequencer through d_cosim, its clock made inside the digital domain
Xsequencer vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13
+ selb14 selb15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14
+ cal15 hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13
+ hold14 hold15 cal_en preset sample sequencer_drive

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ out shoal_column

* Every hold line is high while the sequencer is in reset, so the operating point already finds the
* preset state with each store on the correction line. The stores therefore need no .ic here.

.control
* Icarus cannot step back. The step is held at 1 ns, the Verilog time unit, so that a rejected analog
* step never lands more than one unit behind the digital time.
tran 1n 95u 0 1n
* second sample of row 0: the row is read at the reference current after its hold opened
meas tran sample_time when v(sample)=0.9 rise=2
meas tran column_at_sample find v(xdut.col) at=sample_time
meas tran reference_at_sample find v(xdut.vref) at=sample_time
let cal_error = 1000 * (column_at_sample - reference_at_sample)
echo "cal_error_mv = $&cal_error"
meas tran supply_current avg i(Vsupply) from=1u to=sample_time
let power = -1000 * supply_current * v(vdd)[0]
echo "power_mw = $&power"
wrdata column_waveforms.txt v(xdut.col) v(out) v(xdut.vcorr) v(xdut.xpixels.xrow0.store) v(sel0) v(hold0) v(cal_en) v(sample)
.endc
.end
