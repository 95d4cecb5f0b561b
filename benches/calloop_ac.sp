calibration loop gain by a Tian probe, one row and the preset

.include spice/pixel_column.sp
.include benches/include/photodiode.sp
* calibrate = 1 puts row 0 in calibration, calibrate = 0 presets every store through the reference pixel.
.param calibrate=1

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

* row lines, each through 1 kohm of driver
Vlinehigh linehigh 0 {vdd}
Vlinelow linelow 0 0
Vcalibrate calibrateline 0 {vdd * calibrate}
Vpreset presetline 0 {vdd * (1 - calibrate)}
Rline_sel0 sel0 calibrateline 1k
Rline_selb0 selb0 presetline 1k
Rline_cal0 cal0 calibrateline 1k
Rline_hold0 hold0 linehigh 1k
Rline_sel1 sel1 linelow 1k
Rline_selb1 selb1 linehigh 1k
Rline_cal1 cal1 linelow 1k
Rline_hold1 hold1 presetline 1k
Rline_sel2 sel2 linelow 1k
Rline_selb2 selb2 linehigh 1k
Rline_cal2 cal2 linelow 1k
Rline_hold2 hold2 presetline 1k
Rline_sel3 sel3 linelow 1k
Rline_selb3 selb3 linehigh 1k
Rline_cal3 cal3 linelow 1k
Rline_hold3 hold3 presetline 1k
Rline_sel4 sel4 linelow 1k
Rline_selb4 selb4 linehigh 1k
Rline_cal4 cal4 linelow 1k
Rline_hold4 hold4 presetline 1k
Rline_sel5 sel5 linelow 1k
Rline_selb5 selb5 linehigh 1k
Rline_cal5 cal5 linelow 1k
Rline_hold5 hold5 presetline 1k
Rline_sel6 sel6 linelow 1k
Rline_selb6 selb6 linehigh 1k
Rline_cal6 cal6 linelow 1k
Rline_hold6 hold6 presetline 1k
Rline_sel7 sel7 linelow 1k
Rline_selb7 selb7 linehigh 1k
Rline_cal7 cal7 linelow 1k
Rline_hold7 hold7 presetline 1k
Rline_sel8 sel8 linelow 1k
Rline_selb8 selb8 linehigh 1k
Rline_cal8 cal8 linelow 1k
Rline_hold8 hold8 presetline 1k
Rline_sel9 sel9 linelow 1k
Rline_selb9 selb9 linehigh 1k
Rline_cal9 cal9 linelow 1k
Rline_hold9 hold9 presetline 1k
Rline_sel10 sel10 linelow 1k
Rline_selb10 selb10 linehigh 1k
Rline_cal10 cal10 linelow 1k
Rline_hold10 hold10 presetline 1k
Rline_sel11 sel11 linelow 1k
Rline_selb11 selb11 linehigh 1k
Rline_cal11 cal11 linelow 1k
Rline_hold11 hold11 presetline 1k
Rline_sel12 sel12 linelow 1k
Rline_selb12 selb12 linehigh 1k
Rline_cal12 cal12 linelow 1k
Rline_hold12 hold12 presetline 1k
Rline_sel13 sel13 linelow 1k
Rline_selb13 selb13 linehigh 1k
Rline_cal13 cal13 linelow 1k
Rline_hold13 hold13 presetline 1k
Rline_sel14 sel14 linelow 1k
Rline_selb14 selb14 linehigh 1k
Rline_cal14 cal14 linelow 1k
Rline_hold14 hold14 presetline 1k
Rline_sel15 sel15 linelow 1k
Rline_selb15 selb15 linehigh 1k
Rline_cal15 cal15 linelow 1k
Rline_hold15 hold15 presetline 1k
Rline_cal_en cal_en calibrateline 1k
Rline_preset preset presetline 1k

* column top, instance for instance as in spice/shoal_column.sp, with the probe in the correction line
Xpixels vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 hold_ref line ref refpix
+ col refcol ibias pixel_column
Xvref vdd vss vref vref_gen
Xota vdd vss vref col refcol cal_en preset tail preset_tail amplifier hold_ref cal_ota
Xmirror vdd vss iref ref refpix tail preset_tail ref_mirror
Xsource vdd vss ibias col refcol vbn vbp col_source
Xbuffer vdd vss col out vbn vbp buffer_x buffer_x fvf_buffer

* Tian probe
* Both sources are zero at DC, so the operating point has the loop closed.
Vprobe line amplifier dc 0 ac 0
Iprobe 0 amplifier dc 0 ac 0

* The closed loop sets the line and the stores on it, the guess only helps the operating point.
* Stores with their hold open float where leakage meets gmin, but they sit off the loop.
.nodeset v(line)=0.9 v(xpixels.xrow0.store)=0.9 v(xpixels.xreference.store)=0.9

.control
save v(line) v(amplifier) i(vprobe)
foreach setting 1 0
  alterparam calibrate = $setting
  reset

  * line level at the operating point
  op
  let level = v(line)
  set level = "$&level"

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 10meg
  let voltage_ratio = -v(amplifier) / v(line)
  set first = $curplot

  * current injection
  * i(vprobe) runs from line to amplifier inside the probe, so the current into the line is its negative.
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 10meg
  let forward = -i(vprobe)
  let current_ratio = (1 - forward) / forward

  * loop gain, Middlebrook's combination of the two ratios
  * The index ends the variable's name in $first[0], where a dot would not.
  let voltage_ratio = $first[0].voltage_ratio
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let gain = mag(loop)
  let phase = 180 / pi * cph(loop)
  meas ac crossing when gain=1 fall=1
  meas ac crossing_phase find phase at=$&crossing
  let margin = 180 + crossing_phase
  let unity = crossing / 1000
  let lowest = gain[0]

  if $setting = 1
    set row_margin = "$&margin"
    echo "row_line_v = $level"
    echo "row_dc_gain = $&lowest"
    echo "ugf_khz = $&unity"
  else
    set preset_margin = "$&margin"
    echo "preset_line_v = $level"
    echo "preset_dc_gain = $&lowest"
    echo "preset_ugf_khz = $&unity"
    echo "preset_phase_margin_deg = $&margin"
  end
end

* worse of the two loops
let worse = min($row_margin, $preset_margin)
echo "row_phase_margin_deg = $row_margin"
echo "phase_margin_deg = $&worse"
.endc
.end
