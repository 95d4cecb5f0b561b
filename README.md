# SHOAL

SHOAL is a self-calibrating logarithmic pixel column for a high-dynamic-range machine-vision imager on
SKY130. Sixteen pixels turn photocurrent from 10 pA to 1 uA into a voltage that falls by a fixed step per
decade. Two NMOS loads carry the photocurrent from vdd into each photodiode's cathode: a native device
whose gate sits on a correction voltage held on a MIM capacitor in the pixel, and a diode-connected
low-threshold device. Any row can be switched from its photodiode to a 1 nA reference current, and a
column amplifier then trims that pixel's correction until it reads the reference voltage. The trim
removes the threshold mismatch that makes untrimmed logarithmic pixels unusable. The column is read at
8 MHz through a flipped voltage follower into 2 pF, and a SystemVerilog sequencer drives the rows.

```
 pd0..pd15 (photodiode cathodes)              preset, cal_en
     |                                               |
 +---v--------------------------+  col   +-----------v-----------+        +------------+  out
 | pixel column                 |------->| cal_ota               |        | fvf_buffer |------> 2 pF
 |  16 pixels + reference pixel |------->| col or refcol vs vref |        +------------+
 |  sel, selb, cal, hold a row  | refcol +-----------------------+          ^ col   ^ vbn, vbp
 +------------------------------+<--------- vcorr      ^ tail4, tail16      |       |
   ^ ref, refpix (1 nA sinks)                          |              +------------+
   | ibias (follower sinks)                            |              | col_source |<-- ibias
 +------------+----------------------------------------+              +------------+
 | ref_mirror |<-- iref                                          5 uA sinks on col and refcol
 +------------+
```

## Results

Figures from the whole sign-off (`signoff run signoff/shoal.toml`, run by `make test`), on the schematic
with estimated wire loads: no block is drawn yet, so no figure is extracted. Mismatch rows give the worst
of three fixed-seed samples.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function, calibration error at the column | within 10 mV | -1.02 mV | 1.11 mV | -3.55 mV | met |
| residual FPN at 1 nA (fpn) | 5% of a decade | 0.13% | 0.08% | 0.18% | met on the schematic |
| uncalibrated spread (fpn) | reported | 8.8% | 7.9% | 9.1% | reported |
| log response, worst decade (logresp) | 10% | 27.0% | 14.7% | 26.0% | missed |
| buffer settling to 1 mV (step) | 125 ns | 82 ns | 88 ns | 80 ns | met on the schematic |
| loop settling to 0.5 mV (calloop) | 40 us | 30.2 us | 31.2 us | 28.8 us | met |
| droop over 20 us (droop) | 2 mV | 0.21 mV | 0.15 mV | 0.27 mV | met |
| column power (column) | 0.5 mW | 0.18 mW | | | met |
| loop phase margin (calloop_ac) | 45 deg | 65.7 | 68.4 | 62.0 | met |
| buffer phase margin (buffer_ac) | 45 deg | 68.7 | 70.1 | 67.7 | met |
| start-up (startup) | 200 us | 130 us | 128 us | 139 us | met |
| OTA offset (ota) | reported | -4.9 to 3.6 mV | | | reported |
| slope variation (slopevar) | 1% (stretch) | 0.04% | | | met |
| sequencer outputs unknown after reset (seqreset) | 0 | 0 | | | met |
| log response, store floating (logfloat, own row) | 10% | 28.9% | 15.0% | 28.3% | missed |
| log response, 8 MHz samples (readout, own row) | 10% | 27.6% | 26.1% | 26.8% | missed |
| sample margin after settling (step, own row) | above 0 | 34.7 ns | 29.2 ns | 37.2 ns | met |

The log response misses its limit at every corner because both load transistors leave weak inversion
near 1 uA and the top decade is steeper than the rest. Rows marked own row come from the design review
and hold the same limit as the specification's row they extend. The open items stand in signoff/pending.
The documents Design review, Design failures, Headroom, Crossings and CPU time per bench are in doc.

![Row 0 calibrates and reads back](doc/column_demo.png)

## Use

| Command | What it does |
|---|---|
| `make demo` | runs the whole column at the typical corner: the sequencer presets the stores, row 0 calibrates and is read back, and doc/column_demo.png is drawn from the transient |
| `make test` | builds the gm/ID tables and the sequencer's co-simulation object, runs the unit tests, prints the open items and runs the whole sign-off; CI runs exactly this, in about 10 minutes on 8 cores |

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the
specification at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS
is signed off. While items stand in signoff/pending it ends SIGNOFF OPEN.

It also needs ngspice 45 with XSPICE and the Icarus co-simulation shim, Icarus Verilog, the SKY130 kit
under `$PDK_ROOT`, and Python 3 with venv. The first `make` installs the packages of requirements.txt in
build/venv, and every Python step and the sign-off's post scripts run there. A checkout whose path has
capitals reaches the co-simulation object through a link that `make cosim` makes in /tmp, because
ngspice lowercases that path.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| pd0 to pd15 | analog in | photodiode cathodes, 10 pA to 1 uA drawn out of the pin |
| sel0 to sel15, selb0 to selb15, cal0 to cal15, hold0 to hold15 | digital in | row lines from the sequencer |
| cal_en, preset | digital in | a row calibrates; every store is preset |
| iref | analog in | 1 nA pushed into the pin |
| ibias | analog in | 5 uA pushed into the pin |
| vref | analog in | calibration target for the column, a quarter of vdd |
| out | analog out | buffered column into 2 pF |

vref follows the supply so that the column's window moves with it: at a fixed 0.45 V a bright column
sat near 0.07 V at the fast corner, under the column sinks' compliance (Headroom).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a block, with the reason for each size beside the device |
| benches | ngspice decks, one a row of the specification, and the bench photodiode and sequencer drive |
| rtl | the sequencer and its co-simulation wrapper |
| shoal | measurements on the benches' output, and the gm/ID table reader |
| sizing | sizing scripts that read the gm/ID tables and the netlists |
| signoff | the configuration, its copy of the specification's limits, and the open items |
| doc | headroom table, design review, design failures, CPU time per bench |
| tests | unit tests, test inputs and planted faults |
