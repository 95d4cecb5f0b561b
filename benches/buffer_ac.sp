SHOAL buffer loop gain by a Tian probe

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* column at 0.6 V and reference column at vref (0.45 V), each through a pixel follower's output resistance
* The 5 uA column sink draws through Rcol, so the source sits 40 mV above the column.
Vcol column_source 0 0.64
Rcol column_source col 8k
Ccol col 0 300f
Vrefcol refcol_source 0 0.49
Rrefcol refcol_source refcol 8k

Xsource vdd 0 ibias col refcol vbn vbp col_source
* loop break between x and the shunt device's gate, the two ports that the column's top level joins
Xbuffer vdd 0 col out vbn vbp x gate fvf_buffer
Vloop x gate 0
Cload out 0 2p

* current injection at the loop break
Iloop 0 x dc 0 ac 0

.control
op
echo "column_v = $&v(col)"
echo "out_v = $&v(out)"

alter @vloop[acmag] = 1
ac dec 40 1e3 10e9
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1e3 10e9

* Tian's combination of the two runs, T of a negative-feedback loop (phase near 0 at DC)
let loop_gain_v = 2 * (ac1.i(vloop) * ac2.v(x) - ac1.v(x) * ac2.i(vloop)) + ac1.v(x) + ac2.i(vloop)
let loop_gain = loop_gain_v / (1 - loop_gain_v)
let loop_mag = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac unity_hz when loop_mag = 1 fall = 1
meas ac unity_phase_deg find loop_phase when loop_mag = 1 fall = 1

let phase_margin = 180 + unity_phase_deg
let ugf = unity_hz / 1e6
let dc_gain = db(loop_mag[0])
echo "phase_margin_deg = $&phase_margin"
echo "ugf_mhz = $&ugf"
echo "loop_gain_db = $&dc_gain"
.endc

.end
