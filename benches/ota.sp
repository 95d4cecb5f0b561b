calibration amplifier offset in unity feedback

.include benches/include/photodiode.sp

* supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
* 1 nA pushed into iref
Iref vdd iref 1n
* vref from its generator, and a bench level that copies it for the column nodes
Xvref vdd vss vref vref_gen
Elevel level 0 vref 0 1

* control lines through 1 kohm of driver
Vlinehigh linehigh 0 {vdd}
Vlinelow linelow 0 0
Rline_cal_en cal_en linehigh 1k
Rline_preset preset linelow 1k

* amplifier and its tail, wired as in the column top
* The output drives the column input, so the amplifier follows vref and its offset shows at the output.
Xota vdd vss vref follow refcol cal_en preset tail preset_tail follow hold_ref cal_ota
Xmirror vdd vss iref ref refpix tail preset_tail ref_mirror

* deselected input
* refcol sits near vref, as the reference pixel holds it, and reaches the amplifier only through
* its open input switch.
Rrefcol refcol level 10k

* load, a pixel in calibration with its hold closed
* Its reference switch takes the mirror's row output, so M1's gate under the store is biased as in
* a calibration. The pixel is deselected onto a column node held near vref, with its follower sink
* off.
XPD cathode vss photodiode
Iph cathode vss 10p
Xload vdd vss cathode linelow linehigh linehigh linehigh follow ref column vss pixel
Rcolumn column level 10k
* refpix feeds the reference pixel at about 1 V, a resistor to a bench level stands in for it.
Vrefpix refpixlevel 0 1
Rrefpix refpix refpixlevel 1meg

.control
op
let offset = 1000 * (v(follow) - v(vref))
echo "offset_mv = $&offset"
.endc
.end
