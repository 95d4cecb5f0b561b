vref from its generator: level, supply current and noise in the calibration loop's band

* supply
Vsupply vdd 0 dc {vdd} ac 0
Vground vss 0 0

* generator, loaded by the amplifier's input gate
Xvref vdd vss vref vref_gen
Cgate vref vss 30f

* KLU gives wrong .noise results, so the deck keeps the Sparse solver.
.option sparse

* The noise is an estimate from .noise, since ngspice's devices are silent in transient. Each hold
* samples vref through the calibration loop, whose band ends near 25 kHz (calloop_ac). Below
* 1 kHz, the rate at which a row is calibrated again, the noise moves every row of a burst alike.
.control
op
let level = v(vref)
echo "vref_v = $&level"
let current = -i(vsupply)
let power = 1e6 * current * v(vdd)
echo "power_uw = $&power"

noise v(vref) vsupply dec 20 1k 25k
setplot noise2
let band = 1e6 * onoise_total
echo "noise_uv = $&band"
setplot noise1
noise v(vref) vsupply dec 20 1 25k
setplot noise4
let wide = 1e6 * onoise_total
echo "noise_from_1hz_uv = $&wide"
.endc
.end
