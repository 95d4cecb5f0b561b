# SHOAL

SHOAL is a self-calibrating logarithmic pixel column for a high-dynamic-range machine-vision imager on
SKY130. Sixteen pixels turn photocurrent from 10 pA to 1 uA into a voltage that falls by a fixed step per
decade. Two NMOS loads carry the photocurrent from vdd into each photodiode's cathode: a native device
whose gate sits on a correction voltage held on a MIM capacitor in the pixel, and a diode-connected
low-threshold device. Any row can be switched from its photodiode to a 1 nA reference current, and a
column amplifier then trims that pixel's correction until it reads the reference voltage, which
vref_gen makes inside the column from a replica of the pixel's stack, so that it follows the nfet
thresholds over process and temperature. The trim removes the threshold mismatch that makes untrimmed
logarithmic pixels unusable. The amplifier is a pfet input pair on a cascoded mirror load, two input
devices and four load devices, where the specification names a five-transistor OTA: with a plain mirror
the loop settled 2 to 6 mV off vref, with the cascoded one under 0.3 mV. The column is read at 8 MHz
through a flipped voltage follower into 2 pF, and a SystemVerilog sequencer drives the rows.

```
 pd0..pd15 (photodiode cathodes)              preset, cal_en
     |                                               |
 +---v--------------------------+  col   +-----------v-----------+        +------------+  out
 | pixel column                 |------->| cal_ota               |        | fvf_buffer |------> 2 pF
 |  16 pixels + reference pixel |------->| col or refcol vs vref |        +------------+
 |  sel, selb, cal, hold a row  | refcol +-----------------------+          ^ col   ^ vbn, vbp
 +------------------------------+<--------- vcorr   ^ vref    ^ the two tails |     |
   ^ ref, refpix (1 nA sinks)                       |         |       +------------+
   | ibias (follower sinks)                  +------+-----+   |       | col_source |<-- ibias
   |                                         |  vref_gen  |   |       +------------+
   |                                         +------------+   |   5 uA sinks on col and refcol
 +------------+-----------------------------------------------+
 | ref_mirror |<-- iref
 +------------+
```

The six blocks as drawn, with their sizes under Layout:

![The drawn blocks](doc/core_layout.png)

## Results

Figures from the whole sign-off that `.ci/run` made through `make test` on a clean clone with an empty
HOME on 8 cores, at tt, slow, fast and fast_low. Every block of the column is drawn and
every bench simulates its extracted netlist (Magic's capacitance, no resistance), so every analog figure
is extracted. The model bench fits the real-number model to the extracted blocks at each corner, and its
figures other than the agreement come from the model. seqreset and seqbench are logic simulations, and
seqflow is the OpenROAD flow. The run column names the bench. Mismatch rows give the worst of three
fixed-seed samples at each corner, the OTA offset the range of three samples at tt, and vref's spread
the sigma of 20 samples. The log response is fitted over six points a decade. No locked corner pairs
the slow process with 70 C, where junction leakage into pd is largest, so an own row runs the logresp
bench at the slow corner at 70 C. The datasheet (doc/datasheet.md) gathers these figures with the
curves, the sequence and the guidance on the recalibration interval.

| Row | Limit | tt | slow | fast | fast_low | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function, calibration error at the column | within 10 mV | 0.29 mV | 0.10 mV | -0.12 mV | -0.25 mV | column | extracted | met |
| residual FPN at 1 nA | 5% of a decade | 0.08% | 0.11% | 0.08% | 0.06% | fpn | extracted | met |
| uncalibrated spread | reported | 4.3% | 4.4% | 4.1% | 4.1% | fpn | extracted | reported |
| log response, worst decade | 10% | 3.52% | 4.57% | 5.48% | 6.25% | logresp | extracted | met |
| buffer settling to 1 mV | 125 ns | 88.6 ns | 87.1 ns | 91.7 ns | 91.2 ns | step | extracted | met |
| loop settling to 0.5 mV, pd already on 1 nA | 40 us | 29.7 us | 25.5 us | 32.0 us | 33.5 us | calloop | extracted | met |
| loop settling to 0.5 mV under mismatch, started 30 mV off (own row) | 40 us | 34.2 us | 33.6 us | 34.9 us | 36.7 us | calloop | extracted | met |
| store 40 us after the hold closes under mismatch, started 30 mV off (own row) | 0.5 mV | 0.24 mV | 0.21 mV | 0.07 mV | 0.23 mV | calloop | extracted | met |
| loop settling, store of a 10 pA row after a 1 uA row at 40 us (own row) | 0.5 mV | 0.03 mV | 0.07 mV | 0.04 mV | 0.06 mV | darkcal | extracted | met |
| droop over 20 us | 2 mV | 0.21 mV | 0.18 mV | 0.26 mV | 0.28 mV | droop | extracted | met |
| column power | 0.5 mW | 0.31 mW | | | | column | extracted | met |
| loop phase margin | 45 deg | 69.4 | 73.3 | 64.6 | 65.7 | calloop_ac | extracted | met |
| buffer phase margin | 45 deg | 65.9 | 67.3 | 65.0 | 64.3 | buffer_ac | extracted | met |
| start-up | 200 us | 163 us | 189 us | 136 us | 121 us | startup | extracted | met |
| OTA offset | reported | -5.0 to 12.2 mV | | | | ota | extracted | reported |
| residual FPN (stretch) | 3% of a decade | 0.08% | 0.11% | 0.08% | 0.06% | fpn | extracted | met |
| slope variation (stretch) | 1% | 0.04% | | | | slopevar | extracted | met |
| model against transistors, calibrated column | 1.5 mV | 0.004 mV | 0.001 mV | 0.006 mV | 0.008 mV | model | extracted and model | met |
| sequencer bench, failed checks | 0 | 0 | | | | seqbench | logic on the model | met |
| sequencer outputs unknown after reset | 0 | 0 | | | | seqreset | logic | met |
| sequencer, violations after routing | 0 | 0 | | | | seqflow | flow | met |
| sequencer, worst setup slack at slow and fast | 0 ns or more | 0.98 ns | | | | seqflow | flow | met |
| sequencer, worst hold slack at slow and fast | 0 ns or more | 0.25 ns | | | | seqflow | flow | met |
| model against transistors, row read at 10 pA after calibration (own row) | 1.5 mV | 0.15 mV | 0.37 mV | 0.04 mV | 0.19 mV | model | extracted and model | met |
| model against transistors, row read at 1 uA after calibration (own row) | 1.5 mV | 0.13 mV | 0.00 mV | 0.12 mV | 0.18 mV | model | extracted and model | met |
| reading error over 256 frames, 10 pA and 1 uA rows (own row) | 10% of a decade | 5.2% | 7.4% | 3.6% | 3.8% | model | model | met |
| read noise at 1 nA with the store's kT/C alone (own row) | reported | 443 uV | 413 uV | 490 uV | 479 uV | noise | estimate from .noise | reported |
| log response, store floating (own row) | 10% | 4.2% | 5.6% | 6.4% | 6.8% | logfloat | extracted | met |
| log response, 8 MHz samples, row 0 selected every 250 ns (own row) | 10% | 2.39% | 3.55% | 4.53% | 3.13% | readout | extracted | met |
| log response at the slow process, 1.62 V and 70 C, high passives (own row) | 10% | | 7.39% | | | logresp | extracted | met |
| sample margin after settling (own row) | above 0 | 28.6 ns | 30.1 ns | 25.5 ns | 26.0 ns | step | extracted | met |
| dark and bright rows after the recovery wait (own row) | 5% of a decade | 0.01% | 0.00% | 0.04% | 0.04% | recovery | extracted | met |
| vref's noise from 1 kHz to 25 kHz (own row) | 100 uV | 4.1 uV | 4.2 uV | 4.2 uV | 4.2 uV | vref | estimate from .noise | met |
| vref (own row) | reported | 0.556 V | 0.426 V | 0.703 V | 0.515 V | vref | extracted | reported |
| vref's sigma over 20 mismatch samples (own row) | 11 mV | 1.6 mV | 1.5 mV | 1.8 mV | 1.6 mV | vref | extracted | met |
| drawn column calibrates row 0 (core's row) | within 10 mV | 0.28 mV | 0.10 mV | -0.11 mV | -0.25 mV | core | extracted | met |

Rows marked own row are the project's, from the design review and the model, and hold the same limit as
the specification's row they extend, or a limit of their own for vref. The datasheet's notes say what the
read noise and the 8 MHz row leave out. The core's row is the one row of
signoff/core.toml, which also passes DRC (KLayout and Magic), LVS and extraction on every block. Four
planted faults are caught: the amplifier's inputs swapped in schematic and layout (the core's row), the
store's via to its MIM left out (LVS), the follower's own sink switched by sel instead of selb (the
model's reading error over the frames) and the falling-edge deselect dropped from the sequencer (its
bench). One item stands open in signoff/pending: the window for vref at the slow corner, which the
headroom estimate puts 9 mV under what vref_gen needs there, while every bench at the slow
corner, and every short bench at the five crossings, meets its row. That item is the project's own, so it does not hold the
verdict: both configurations ended SIGNOFF PASS. The documents Datasheet, Design
review, Design failures, Headroom, Crossings, CPU time per bench and Model sweeps are in doc.

![Row 0 calibrates and reads back](doc/column_demo.png)

## Layout

Every block of the column is drawn by layout/draw.py, a gdstk script that places each device and wire from
the kit's layer rules (`make layout` writes build/gds, and `make picture` draws doc/core_layout.png from
it). The pixel is one cell that the column stacks 16 times by translation, so M1 and M2 keep one
orientation in every row, and places once more at the foot as the reference pixel. Column lines (vdd,
vss, col, ref, vcorr and bias) run in metal2 over the cell's full height and join by abutment, and the row
lines (sel, selb, cal and hold) run in metal1 across it. The hold capacitor's metal3 bottom plate is vss
and lies between the store, on its metal4 top plate, and the lines below. The ref line runs between two
col tracks: while a row calibrates, col follows pd, so the line's capacitance hardly loads pd (Design
failures). The photodiode is a bench part, and a 2.5 um square at the pixel's corner is kept free for it,
with the cathode port at its edge. The photodiode switch's pfet half runs its pd region down an arm of
its well as a comb of two 0.15 um teeth, whose p+ edge feeds pd the load pair's junction leakage at
70 C (Design failures). The follower stands in a band of its own across the cell, its four
fingers turned a quarter so that the band is 2.8 um tall. The reference pixel sits beside the column lines at the foot, so its
col and ref ports reach refcol and refpix there.

The amplifier's input pair is one common-centroid row (dummy, A A B B B B A A, dummy) and its load an
interdigitated row with dummies at both ends, and its 250 fF line capacitor is a MIM over both rows. The mirror's units, the column source's sinks and its two
pfets each stand in rows of one orientation, with the diodes central and a shorted dummy at each end. The
buffer's shunt and source are 24 fingers of 10 um each, its output a metal2 sheet, and its Miller
capacitor a MIM over the transistors. The shunt's gate is a port of its own, which the column's top level
joins to x, so that the stability bench can break the drawn buffer's loop there.

The reference generator's two replica transistors each stand in a row of 5 um fingers with a shorted
dummy at each end. Its 55 bars of high-resistance poly stand upright in one row beside them, with a
shorted dummy bar at each end, and metal1 joins them head to head into the three chains. Each bar is the
kit's l=10 bar, and Magic extracts it as such. A substrate tap rings the block and runs between the
transistors and the bars.

| Cell | Size (um) | Area (um2) | Wiring capacitance (fF) |
|---|---|---|---|
| pixel | 13.4 by 14.51 | 194.4 | 55.9 |
| col_source | 34.5 by 15.0 | 517.9 | 49.7 |
| fvf_buffer | 31.7 by 23.5 | 744.7 | 159.1 |
| cal_ota | 56.4 by 9.3 | 524.7 | 111.5 |
| ref_mirror | 55.4 by 10.7 | 594.7 | 109.8 |
| vref_gen | 45.0 by 16.6 | 748.7 | 65.3 |

Areas and wiring capacitance are the figures of `signoff run signoff/core.toml`. Magic's extraction also
gives metal4-to-metal3 capacitance over each MIM's own area, besides the MIM device (8.8 fF on the pixel's
store, about 6% of its MIM), so the store and the buffer's Miller capacitor are simulated that much larger
than drawn.

## Model and sequencer

model/column_model.sv is a real-number model of the column that Verilator runs: each pixel's log law
from weak into moderate inversion with its temperature drift, the relaxation of pd through the log load,
the select kick, the follower's gain along pd, the amplifier's gain, offset, pole and slew on the
correction line, charge sharing as a hold closes, the hold switch's injection, the store's droop with
the line's level and temperature, and the buffer's level shift, its bend at a low column and its
settling. The model bench (shoal/model_fit.py) runs the fitting decks in benches/model on the extracted
blocks at the corner, fits the parameters, runs the model on the sequencer through a burst, the recovery
wait and 256 frames, and compares its calibrated column with the drawn core's deck at the same corner.
It also compares row 0 read at 10 pA and at 1 uA, settled on the store that the core deck's calibration
left, with operating points of the transistors (benches/model/reading.sp), at the buffer output. The law
and the follower are fitted at half decades from 30 pA to 300 nA and the buffer with pd forced, so
neither reading is a fitted point. Longer sweeps of the fitted model are in doc/model_sweeps.md.

The sequencer's self-checking bench (tests/seq/sequence_tb.sv) runs the sequencer on the model through
preset, a burst, the wait, 256 frames and the next burst, and checks the non-overlap of the row lines,
the gaps between sel, cal, hold and cal_en, each row's readback after its hold opens and its pd has
settled, one calibration a row a burst, the samples' distance from select edges and the frame count. The
flow script (scripts/seqflow.sh, settings in flow/sequencer) takes the sequencer through the stock
OpenROAD flow on sky130hd, repairing at the slow and fast corners together, then times the final layout
with the flow's parasitics at each corner alone with a 5% derate. The falling-edge deselect register is
timed as the half-cycle path it is.

## Use

| Command | What it does |
|---|---|
| `make demo` | draws the blocks, then runs the whole column at the typical corner with the drawn blocks extracted: the sequencer presets the stores, row 0 calibrates and is read back, and doc/column_demo.png is drawn from the transient (about 15 minutes) |
| `make test` | builds the gm/ID tables, the blocks' GDS, the sequencer's co-simulation object and the Verilator models, runs the unit tests, prints the open items and runs the whole sign-off of both configurations; CI runs exactly this |
| `make seqbench` | runs the sequencer's self-checking bench on the column model and prints its failed checks |
| `make seqflow` | takes the sequencer through the stock OpenROAD flow on sky130hd and prints the violations after routing and the worse setup and hold slack of the slow and fast corners (about two minutes) |
| `make model-sweeps` | fits the model at three corners (tt, slow and fast) and runs it over 32 columns, longer recalibration intervals at 70 C and shorter recovery waits, into doc/model_sweeps.md (about 15 minutes) |
| `make crossings` | runs the short benches at the crossings of the supply, temperature and passive ranges outside CI and writes doc/crossings.md (about 10 minutes) |
| `make datasheet-plots` | runs the logresp, fpn, calloop and step benches and draws the datasheet's curves into doc (about 2 minutes) |

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the
specification at the typical, slow, fast and fast_low corners. signoff/core.toml holds the drawn blocks to DRC (the
kit's KLayout deck and Magic's full rules), LVS (Magic and netgen) and its own row, and
signoff/shoal.toml holds the whole column to the specification. Each run's last line is the verdict, and
only SIGNOFF PASS is signed off. A row of the specification that stands in signoff/pending makes the
column's run end SIGNOFF OPEN. The last run ended SIGNOFF PASS for both configurations, and `make test`
printed the one open item of signoff/pending, the window for vref at the slow corner, beside it.

It also needs ngspice 45 with XSPICE and the Icarus co-simulation shim, Icarus Verilog, Verilator 5,
Magic, netgen and KLayout (which signoff runs), OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and Python 3 with venv. The first `make`
installs the packages of requirements.txt in build/venv, and every Python step and the sign-off's post
scripts run there. A checkout whose path has capitals reaches the co-simulation object through a link
that `make cosim` makes in /tmp, because ngspice lowercases that path.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| pd0 to pd15 | analog in | photodiode cathodes, 10 pA to 1 uA drawn out of the pin |
| sel0 to sel15, selb0 to selb15, cal0 to cal15, hold0 to hold15 | digital in | row lines from the sequencer |
| cal_en, preset | digital in | a row calibrates; every store is preset |
| iref | analog in | 1 nA pushed into the pin |
| ibias | analog in | 5 uA pushed into the pin |
| out | analog out | buffered column into 2 pF |

The column has no vref pin. vref_gen weighs the output of a replica of M2 and the follower, in series
from vdd, with vdd and vss through poly bars, so vref falls as the nfet thresholds rise and climbs 0.69 V
a volt of supply. A share of the supply alone fit no window at 1.62 V, where the slow process and the
fast process need vref about 0.1 V apart (Headroom).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a block, with the reason for each size beside the device |
| layout | the gdstk script that draws every block, and its device drawing |
| benches | ngspice decks, one a row of the specification, the bench photodiode and sequencer drive, and the model's fitting decks |
| rtl | the sequencer and its co-simulation wrapper |
| model | the real-number model of the column and its column bench |
| flow | the sequencer's settings for the stock OpenROAD flow |
| shoal | measurements on the benches' output, the model's fit, and the gm/ID table reader |
| sizing | sizing scripts that read the gm/ID tables and the netlists |
| signoff | the column's configuration with its copy of the specification's limits, the drawn blocks' configuration with its own limits, and the open items |
| doc | datasheet, headroom table, design review, design failures, crossings, CPU time per bench, model sweeps, and the pictures |
| tests | unit tests, test inputs and planted faults |
