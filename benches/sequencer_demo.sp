sequencer drive into capacitive line loads

* Not a signoff bench. Run from the project root after make cosim:
* ngspice -b benches/sequencer_demo.sp

.param vdd=1.8
.include include/sequencer_drive.sp

vsupply vdd 0 {vdd}
vground vss 0 0

xdrive vdd vss
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9
+ selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3 cal4 cal5
+ cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2
+ hold3 hold4 hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13
+ hold14 hold15 cal_en preset sample
+ sequencer_drive

* Gate and wire load of each line, a plain capacitor as a stand-in
cload_sel0 sel0 0 100f
cload_sel1 sel1 0 100f
cload_sel2 sel2 0 100f
cload_sel3 sel3 0 100f
cload_sel4 sel4 0 100f
cload_sel5 sel5 0 100f
cload_sel6 sel6 0 100f
cload_sel7 sel7 0 100f
cload_sel8 sel8 0 100f
cload_sel9 sel9 0 100f
cload_sel10 sel10 0 100f
cload_sel11 sel11 0 100f
cload_sel12 sel12 0 100f
cload_sel13 sel13 0 100f
cload_sel14 sel14 0 100f
cload_sel15 sel15 0 100f
cload_selb0 selb0 0 100f
cload_selb1 selb1 0 100f
cload_selb2 selb2 0 100f
cload_selb3 selb3 0 100f
cload_selb4 selb4 0 100f
cload_selb5 selb5 0 100f
cload_selb6 selb6 0 100f
cload_selb7 selb7 0 100f
cload_selb8 selb8 0 100f
cload_selb9 selb9 0 100f
cload_selb10 selb10 0 100f
cload_selb11 selb11 0 100f
cload_selb12 selb12 0 100f
cload_selb13 selb13 0 100f
cload_selb14 selb14 0 100f
cload_selb15 selb15 0 100f
cload_cal0 cal0 0 100f
cload_cal1 cal1 0 100f
cload_cal2 cal2 0 100f
cload_cal3 cal3 0 100f
cload_cal4 cal4 0 100f
cload_cal5 cal5 0 100f
cload_cal6 cal6 0 100f
cload_cal7 cal7 0 100f
cload_cal8 cal8 0 100f
cload_cal9 cal9 0 100f
cload_cal10 cal10 0 100f
cload_cal11 cal11 0 100f
cload_cal12 cal12 0 100f
cload_cal13 cal13 0 100f
cload_cal14 cal14 0 100f
cload_cal15 cal15 0 100f
cload_hold0 hold0 0 100f
cload_hold1 hold1 0 100f
cload_hold2 hold2 0 100f
cload_hold3 hold3 0 100f
cload_hold4 hold4 0 100f
cload_hold5 hold5 0 100f
cload_hold6 hold6 0 100f
cload_hold7 hold7 0 100f
cload_hold8 hold8 0 100f
cload_hold9 hold9 0 100f
cload_hold10 hold10 0 100f
cload_hold11 hold11 0 100f
cload_hold12 hold12 0 100f
cload_hold13 hold13 0 100f
cload_hold14 hold14 0 100f
cload_hold15 hold15 0 100f
cload_cal_en cal_en 0 100f
cload_preset preset 0 100f
cload_sample sample 0 100f

.control
set norefvalue
save sel0 selb0 cal0 hold0 sel1 cal_en preset sample
tran 10n 95u
meas tran preset_fall when v(preset)=0.9 fall=1
meas tran hold0_preset_fall when v(hold0)=0.9 fall=1
meas tran sel0_rise when v(sel0)=0.9 rise=1
meas tran selb0_fall when v(selb0)=0.9 fall=1
meas tran first_sample when v(sample)=0.9 rise=1
meas tran cal_en_rise when v(cal_en)=0.9 rise=1
meas tran hold0_rise when v(hold0)=0.9 rise=1
meas tran hold0_fall when v(hold0)=0.9 fall=2
meas tran second_sample when v(sample)=0.9 rise=2
meas tran cal0_fall when v(cal0)=0.9 fall=1
meas tran sel0_fall when v(sel0)=0.9 fall=1
meas tran cal_en_fall when v(cal_en)=0.9 fall=1
meas tran sel1_rise when v(sel1)=0.9 rise=1
rusage time
.endc
.end
