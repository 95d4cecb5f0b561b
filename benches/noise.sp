read noise of row 0 at the buffer output, and the store's sampled kT/C

.include spice/shoal_column.sp
.include spice/pixel_column.sp
.include benches/include/photodiode.sp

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
* Iph0 is the input source of the noise analysis.
Iph0 pd0 vss dc 1n ac 0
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

* row 0 selected in read mode with its hold open, every other row idle
* row lines, each through 1 kohm of driver
Vlinehigh linehigh 0 {vdd}
Vlinelow linelow 0 0
Rline_sel0 sel0 linehigh 1k
Rline_selb0 selb0 linelow 1k
Rline_cal0 cal0 linelow 1k
Rline_hold0 hold0 linelow 1k
Rline_sel1 sel1 linelow 1k
Rline_selb1 selb1 linehigh 1k
Rline_cal1 cal1 linelow 1k
Rline_hold1 hold1 linelow 1k
Rline_sel2 sel2 linelow 1k
Rline_selb2 selb2 linehigh 1k
Rline_cal2 cal2 linelow 1k
Rline_hold2 hold2 linelow 1k
Rline_sel3 sel3 linelow 1k
Rline_selb3 selb3 linehigh 1k
Rline_cal3 cal3 linelow 1k
Rline_hold3 hold3 linelow 1k
Rline_sel4 sel4 linelow 1k
Rline_selb4 selb4 linehigh 1k
Rline_cal4 cal4 linelow 1k
Rline_hold4 hold4 linelow 1k
Rline_sel5 sel5 linelow 1k
Rline_selb5 selb5 linehigh 1k
Rline_cal5 cal5 linelow 1k
Rline_hold5 hold5 linelow 1k
Rline_sel6 sel6 linelow 1k
Rline_selb6 selb6 linehigh 1k
Rline_cal6 cal6 linelow 1k
Rline_hold6 hold6 linelow 1k
Rline_sel7 sel7 linelow 1k
Rline_selb7 selb7 linehigh 1k
Rline_cal7 cal7 linelow 1k
Rline_hold7 hold7 linelow 1k
Rline_sel8 sel8 linelow 1k
Rline_selb8 selb8 linehigh 1k
Rline_cal8 cal8 linelow 1k
Rline_hold8 hold8 linelow 1k
Rline_sel9 sel9 linelow 1k
Rline_selb9 selb9 linehigh 1k
Rline_cal9 cal9 linelow 1k
Rline_hold9 hold9 linelow 1k
Rline_sel10 sel10 linelow 1k
Rline_selb10 selb10 linehigh 1k
Rline_cal10 cal10 linelow 1k
Rline_hold10 hold10 linelow 1k
Rline_sel11 sel11 linelow 1k
Rline_selb11 selb11 linehigh 1k
Rline_cal11 cal11 linelow 1k
Rline_hold11 hold11 linelow 1k
Rline_sel12 sel12 linelow 1k
Rline_selb12 selb12 linehigh 1k
Rline_cal12 cal12 linelow 1k
Rline_hold12 hold12 linelow 1k
Rline_sel13 sel13 linelow 1k
Rline_selb13 selb13 linehigh 1k
Rline_cal13 cal13 linelow 1k
Rline_hold13 hold13 linelow 1k
Rline_sel14 sel14 linelow 1k
Rline_selb14 selb14 linehigh 1k
Rline_cal14 cal14 linelow 1k
Rline_hold14 hold14 linelow 1k
Rline_sel15 sel15 linelow 1k
Rline_selb15 selb15 linehigh 1k
Rline_cal15 cal15 linelow 1k
Rline_hold15 hold15 linelow 1k
Rline_cal_en cal_en linelow 1k
Rline_preset preset linelow 1k

Xdut vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 cal0 cal1 cal2 cal3
+ cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hold0 hold1 hold2 hold3 hold4
+ hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 cal_en preset iref ibias
+ out shoal_column

* store keeper
* The hold switch is open as in a read, so the store would float where leakage meets gmin. A 1 TH
* inductor from the correction line holds it at the calibrated level in the operating point and is
* open above a hertz, so in the band the store floats on its own capacitance and the correction
* line's noise does not reach it. Vstore steps the store for its gain.
Vstore xdut.vcorr keeper dc 0
Lkeeper keeper xdut.xpixels.xrow0.store 1e12

* store capacitance probe
Iprobe 0 xdut.xpixels.xrow0.store dc 0 ac 0

* circuit temperature (C)
Btemperature temperature 0 v=temper

* KLU gives wrong .noise results, so the deck keeps the Sparse solver.
.option sparse
.nodeset v(xdut.vcorr)=0.9

* An estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.
* The band runs from 1 kHz, about the rate at which each row is calibrated again (16 rows of 70 us),
* to 1 GHz, far above the buffer's bandwidth, because the 8 MHz sample folds in all the noise that
* the buffer passes.

.control
foreach current 1e-9 1e-11
  if $current = 1e-9
    set suffix = "_uv"
  else
    set suffix = "_10pa_uv"
  end
  alter iph0 dc = $current

  * operating point of the read
  alter vstore dc = 0
  op
  let kelvin = v(temperature) + 273.15
  set kelvin = "$&kelvin"
  let out_level = v(out)
  let store_level = v(xdut.xpixels.xrow0.store)
  set out_level = "$&out_level"
  set store_level = "$&store_level"

  * store to output gain, 1 mV step
  alter vstore dc = 1m
  op
  let gain = (v(out) - $out_level) / (v(xdut.xpixels.xrow0.store) - $store_level)
  set gain = "$&gain"
  alter vstore dc = 0

  * store capacitance at 1 MHz
  alter iprobe acmag = 1
  ac lin 1 1meg 1meg
  let capacitance = imag(1 / v(xdut.xpixels.xrow0.store)) / (2 * pi * 1e6)
  set capacitance = "$&capacitance"
  alter iprobe acmag = 0

  * output noise over the band
  alter iph0 acmag = 1
  noise v(out) iph0 dec 20 1k 1g
  let read = 1e6 * onoise_total
  alter iph0 acmag = 0

  * kT/C at the store, seen at the output
  let ktc = 1e6 * sqrt(1.380649e-23 * $kelvin / $capacitance) * abs($gain)
  let total = sqrt(read^2 + ktc^2)
  let femtofarads = 1e15 * $capacitance
  if $current = 1e-9
    echo "store_to_out_gain = $gain"
    echo "store_capacitance_ff = $&femtofarads"
  else
    echo "store_to_out_gain_10pa = $gain"
  end
  echo "read_noise$suffix = $&read"
  echo "ktc_noise$suffix = $&ktc"
  echo "total_noise$suffix = $&total"
end
.endc
.end
