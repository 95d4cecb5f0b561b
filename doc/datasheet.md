# SHOAL logarithmic pixel column

SHOAL is a column of 16 self-calibrating logarithmic pixels for a high-dynamic-range machine-vision
imager on SKY130. Each pixel turns a photocurrent from 10 pA to 1 uA into a voltage that falls by about
110 mV a decade. Two NMOS loads carry the photocurrent from vdd into the photodiode's cathode, a native
device whose gate sits on a correction voltage held on a MIM capacitor in the pixel, and a
diode-connected low-threshold device. To calibrate a row, the pixel is switched from its photodiode to a
mirrored 1 nA reference current, and a calibration amplifier trims the row's correction until its
column reads vref. The amplifier is a pfet input pair on a cascoded mirror load, two input devices and
four load devices, where the specification names a five-transistor OTA: with a plain mirror the loop
settled 2 to 6 mV off vref, with the cascoded one under 0.3 mV. Its 8 nA tail and a 250 fF MIM on
its output put the row loop's crossover at 13 to 17 kHz, below the pixel's own poles at 1 nA. vref comes from vref_gen, a replica of
the pixel's stack inside the column, so the column has no vref pin. The trim removes the threshold mismatch that leaves untrimmed logarithmic pixels with
5 to 8% of a decade of fixed pattern noise. The column is read at 8 MHz through a PMOS-input flipped
voltage follower into 2 pF, and a SystemVerilog sequencer drives the rows.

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

Every block is drawn by layout/draw.py. The pixel is 13.4 by 14.51 um and the column's six blocks
cover about 0.0064 mm2 with 16 pixels and the reference pixel. Areas are the figures of the drawn
blocks' sign-off.

![The drawn blocks](core_layout.png)

| Cell | Size (um) | Area (um2) |
|---|---|---|
| pixel (one of 17) | 13.4 by 14.51 | 194.4 |
| cal_ota | 56.4 by 9.3 | 524.7 |
| ref_mirror | 55.4 by 10.7 | 594.7 |
| col_source | 34.5 by 15.0 | 517.9 |
| fvf_buffer | 31.7 by 23.5 | 744.7 |
| vref_gen | 45.0 by 16.6 | 748.7 |

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| pd0 to pd15 | analog in | 10 pA to 1 uA | photodiode cathodes, current drawn out of the pin |
| sel0 to sel15 | digital in | vdd, active high | joins the row's follower to col |
| selb0 to selb15 | digital in | vdd, active low | complement of sel, keeps a deselected follower biased |
| cal0 to cal15 | digital in | vdd, active high | switches the row from its photodiode to the reference current |
| hold0 to hold15 | digital in | vdd, active high | joins the row's store to the correction line |
| cal_en | digital in | vdd, active high | the amplifier compares col with vref |
| preset | digital in | vdd, active high | the amplifier drives every closed store to the preset level |
| iref | analog in | 1 nA | pushed into the pin |
| ibias | analog in | 5 uA | pushed into the pin |
| out | analog out | 0.5 to 1.3 V | buffered column, into 2 pF |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Photocurrent | 0.01 | | 1000 | nA |
| Reference current iref | | 1 | | nA |
| Bias current ibias | | 5 | | uA |
| Load on out | | 2 | | pF |
| Sequencer clock | | 64 | | MHz |

The corners of every figure below are tt (typical process, 1.8 V, 27 C), slow (slow process, 1.62 V,
0 C, high resistance and capacitance), fast (fast process, 1.98 V, 70 C, low resistance and
capacitance) and fast_low (fast process, 1.62 V, 70 C, low resistance and capacitance).

## Electrical characteristics

Min and max are over the four corners and typical is tt. The run is the bench of the sign-off
configuration signoff/shoal.toml that made the figure, or the model sweep (`make model-sweeps`,
doc/model_sweeps.md). Extracted figures simulate every drawn block with Magic's capacitance. Mismatch
figures are the worst of three fixed-seed samples at each corner.

| Parameter | Min | Typ | Max | Unit | Limit | Run | Source |
|---|---|---|---|---|---|---|---|
| Calibration error at the column, one row | -0.25 | 0.29 | 0.29 | mV | within 10 | column | extracted |
| Residual FPN at 1 nA, after calibration | 0.06 | 0.08 | 0.11 | % of a decade | 5 | fpn | extracted |
| Spread at 1 nA before calibration | 4.1 | 4.3 | 4.4 | % of a decade | reported | fpn | extracted |
| Log slope at out | 97.4 | 110.6 | 128.1 | mV a decade | | logresp | extracted |
| Log response, worst decade, 10 pA to 1 uA, slope fitted over six points a decade | 3.52 | 3.52 | 6.25 | % | 10 | logresp | extracted |
| Log response at the slow process, 1.62 V and 70 C, high passives | | 7.39 | | % | 10 | logresp | extracted |
| Log response on 8 MHz samples, row 0 selected every 250 ns | 2.39 | 2.39 | 4.53 | % | 10 | readout | extracted |
| Log response with the store floating | 4.2 | 4.2 | 6.8 | % | 10 | logfloat | extracted |
| Slope variation, pixel to pixel | | 0.04 | | % RMS | 1 | slopevar | extracted |
| 500 mV step settled to 1 mV at out | 87.1 | 88.6 | 91.7 | ns | 125 | step | extracted |
| Sample margin after settling | 25.5 | 28.6 | 30.1 | ns | above 0 | step | extracted |
| Loop settled to 0.5 mV, pd already on 1 nA | 25.5 | 29.7 | 33.5 | us | 40 | calloop | extracted |
| Loop settled to 0.5 mV under mismatch, started 30 mV off | 33.6 | 34.2 | 36.7 | us | 40 | calloop | extracted |
| Store 40 us after its hold closes under mismatch, started 30 mV off | 0.07 | 0.24 | 0.24 | mV | 0.5 | calloop | extracted |
| Store of a 10 pA row after a 1 uA row, 40 us after its hold closes, off its final value | 0.03 | 0.03 | 0.07 | mV | 0.5 | darkcal | extracted |
| Loop phase margin | 64.6 | 69.4 | 73.3 | deg | 45 | calloop_ac | extracted |
| Buffer phase margin | 64.3 | 65.9 | 67.3 | deg | 45 | buffer_ac | extracted |
| Droop over 20 us, line moved 0.1 V | 0.18 | 0.21 | 0.28 | mV | 2 | droop | extracted |
| Start-up from the supply ramp | 121 | 163 | 189 | us | 200 | startup | extracted |
| Column power | | 0.31 | | mW | 0.5 | column | extracted |
| Amplifier offset, three samples at tt | -5.0 | | 12.2 | mV | reported | ota | extracted |
| vref from vref_gen | 0.426 | 0.556 | 0.703 | V | reported | vref | extracted |
| vref's sigma over 20 samples | 1.5 | 1.6 | 1.8 | mV | 11 | vref | extracted |
| vref's noise from 1 kHz to 25 kHz | 4.1 | 4.1 | 4.2 | uV RMS | 100 | vref | estimate from .noise |
| Dark and bright rows after the recovery wait | 0.00 | 0.01 | 0.04 | % of a decade | 5 | recovery | extracted |
| Read noise at out with the store's kT/C alone, 1 nA | 413 | 443 | 490 | uV RMS | reported | noise | estimate from .noise |
| Model against transistors, calibrated column | 0.001 | 0.004 | 0.008 | mV | 1.5 | model | model and extracted |
| Model against transistors, row read at 10 pA | 0.04 | 0.15 | 0.37 | mV | 1.5 | model | model and extracted |
| Model against transistors, row read at 1 uA | 0.00 | 0.13 | 0.18 | mV | 1.5 | model | model and extracted |
| Worst row of a burst, calibration error | -0.30 | 0.36 | 0.36 | mV | within 10 | model | model |
| Reading error over 256 frames, 10 pA and 1 uA rows | 3.6 | 5.2 | 7.4 | % of a decade | 10 | model | model |
| Residual FPN in the second frame after the wait | 0.04 | 0.04 | 0.12 | % of a decade | | model | model |
| pd off its level at the first frame, 10 pA rows | 0.0003 | 0.0005 | 0.042 | % of a decade | | model | model |
| Store droop over the 6.95 ms recalibration interval | 0.015 | 0.031 | 2.77 | mV | | model | model |

The model's burst and FPN figures draw the pixels' offsets at 5.07% of a decade RMS, above the fpn
bench's uncalibrated spread at every corner, and its reading error includes the select kicks on pd that the select deck fits on the
drawn pixel, -2.18 and +2.27 mV at tt at the select and deselect edges.

The readout bench reads row 0 in turn with a dark row, so row 0 is selected every 250 ns and its pd
sits at its periodic level under those select kicks, which eases the lowest decade. In the shipped
frame each row is read once every 2 us, and in the first frames after the recovery wait the kicks
carry a dark pixel's pd off its level (Low light), so the lowest decade reads worse than the log
response at DC, not better.

The first loop settling row starts from a row whose pd already sits on the reference current, on
nominal devices. The two rows below it run three mismatch samples at each corner, with the store
started 30 mV below and above its final value, about as far as the pixels' own mismatch puts a
row's store when its hold closes. They count from the hold's closing and take the final value from a
150 us run. The darkcal row is the shipped sequence's harder case, a 10 pA row calibrated after a
1 uA row.

## Curves

The curves come from `make datasheet-plots` on the extracted blocks, which ran the benches named below
on the same netlists as the sign-off.

![Log response at four corners](log_response.png)

Buffer output of row 0 against photocurrent from 10 pA to 1 uA at six points a decade, with the hold
closed and the correction line held by the reference pixel's loop (logresp bench, extracted, tt, slow,
fast and fast_low). The output falls by 110.6 mV a decade at tt, 97.4 at slow, 128.1 at fast and 123.2
at fast_low.

![FPN before and after calibration](fpn.png)

The 16 pixels' outputs at 1 nA before and after each calibrates, less the column mean (fpn bench,
extracted, tt, mismatch sample 1). The spread falls from 3.54% of a decade RMS to 0.061%. The transient
is noiseless, so the store's kT/C is not in it.

![Loop settling](loop_settling.png)

Row 0's store while the row calibrates, started 30 mV below and above its final 1.066 V (calloop bench,
extracted, tt, final value from its 150 us run). It stays within 0.5 mV after 18.2 us from below and
29.7 us from above.

![Buffer step](buffer_step.png)

Buffer output into 2 pF while a dark row at 10 pA and a bright row at 1 uA are read in turn at the
sequencer's pixel rate (step bench, extracted, tt). The 555 mV rising step settles within 1 mV in
88.6 ns and the falling one in 52.7 ns, so the sample at 109.4 ns has 28.6 ns to spare.

## Sequence

The sequencer (rtl/sequencer.sv) runs from a 64 MHz clock. Every output comes from a register, and a
read row's deselect comes from the one falling-edge register, half a clock after its sample. The flow
script takes it through the kit's stock OpenROAD flow on sky130hd (`make seqflow`), and its
self-checking bench runs it on the column model (`make seqbench`).

| Step | Cycles | Time | What happens |
|---|---|---|---|
| Reset | | 200 us or more | rst_n low from when the supply is within its range, preset high and every hold closed |
| Preset | 6400 | 100 us | preset high, every hold closed, the amplifier drives every store to the preset level |
| Row settle | 1920 | 30 us | sel, selb and cal of the row switch, pd settles on 1 nA, the row is sampled uncalibrated |
| Enable | 2 | 31 ns | cal_en rises one clock before the row's hold |
| Hold | 2560 | 40 us | the row's loop closes through its hold switch |
| Readback | 1280 | 20 us | hold open, pd settles on the held correction, the row is sampled again |
| Row | 5764 | 90.06 us | one row's calibration |
| Burst | 92224 | 1.441 ms | rows 0 to 15 |
| Recovery wait | 320000 | 5.0 ms | no row selected, each pd relaxes from 1 nA to its own photocurrent |
| Read frame | 128 | 2.0 us | rows 0 to 15 at 8 MHz, each sampled 109 ns after its select edge |
| Read frames | 32768 | 512 us | 256 frames |
| Recalibration interval | 444992 | 6.953 ms | burst, wait and frames |

Hold the sequencer in reset for at least 200 us, the start-up limit, after the supply is within its
range. Its reset state is the preset with every hold closed, so the first burst then calibrates
correctly. Released as the supply comes up, the preset ends long before the stores and the
amplifier's bias have started, and a burst begun that early calibrates its first rows far off vref.
Its residual FPN then fails the 5% of a decade at tt and slow until the next burst.

The row settle is set by a dark row that follows a bright one. Only the 1 nA reference current pulls
its pd down from its 10 pA level to the calibration level, which takes about 25 us at fast_low, and a
loop that closes on a pixel still settling ends its hold off its final value (darkcal bench).

| Flow figure | Value | Limit | Run |
|---|---|---|---|
| Violations after detailed routing | 0 | 0 | seqflow |
| Worst setup slack, slow and fast with 5% derate | 0.98 ns | 0 or more | seqflow |
| Worst hold slack, slow and fast with 5% derate | 0.25 ns | 0 or more | seqflow |
| Failed checks of the self-checking bench | 0 | 0 | seqbench |
| Unknown outputs after reset | 0 | 0 | seqreset |

## Application notes

**vref.** vref_gen makes vref inside the column from a replica of M2 and the follower in series from
vdd, weighed with vdd and vss through poly bars, so it falls as the nfet thresholds rise: 0.426 V at
slow, 0.556 V at tt, 0.703 V at fast and 0.515 V at fast_low (vref bench), with 1.6 mV of sigma over
mismatch and 4 uV of noise in the calibration loop's band. It draws 5.8 to 14 uW. The column has no vref
pin, and every figure above was made through vref_gen. The headroom page sets vref against every window
condition at the four corners and five crossings. At the slow corner the window is 12 mV wide by that
estimate and vref sits 9 mV above its top (an open item), while every bench there meets its row.

**Recalibration interval.** Between bursts each store leaks through its hold switch's junctions, a
few millivolts over the default 6.95 ms interval at 70 C and microvolts at 27 C (model bench, fast and
tt). The leak is nearly the same in every pixel, so it shifts the column's response rather than
spreading it. In Model sweeps at 70 C, readings drift by 0.05 to 0.07% of a decade over the default
interval and by 1.06 to 1.07% over 11.6 ms, while the pixels' spread stays at 0.08 to 0.09%. Keep the interval at
the default 6.95 ms or below where the absolute level matters at 70 C, and up to about 11.6 ms where
only the fixed pattern does. The spread across columns comes from each column's amplifier offset,
which no interval changes. The ota bench ran three mismatch samples at tt, from -5.0 to 12.2 mV, and
three samples do not give the spread between columns. An imager that tiles columns needs a column
offset correction downstream.

**Low light.** At 70 C junction leakage adds to the photocurrent and shortens the lowest decade. The
pixel feeds pd the leakage of its own load pair through a comb of p+ edge in the photodiode switch's
well, which leaves the photodiode's dark current, 1.17 pA for the bench's 2 um square of n+. A larger
photodiode leaks in proportion and shortens the lowest decade further. The comb's balance rests on the
kit's junction figures, which are the same at every process corner, and is not measured in silicon.
After its calibration at 1 nA a dark pixel's node relaxes to its own photocurrent's level. At 10 pA
the model puts pd within 0.24% of a decade of its level after a 1 ms wait at every corner, against up
to 10.9% after 0.25 ms (Model sweeps), so the default 5 ms wait has a margin of five. Each
select kicks a dark pixel's pd by about -2.2 mV and each deselect by about +2.3 mV on the drawn pixel
(model bench, tt). A vss shield under the sel line keeps the row line's coupling off pd (Design
failures). The small net kick accumulates on a 10 pA pixel, whose restoring current cannot exceed its
photocurrent, so the darkest rows read up to 5.2% of a decade off their settled level at tt, 7.3% at
slow, 3.6% at fast and 3.8% at fast_low (model bench), within the 10% of the log response's limit.

**Noise.** The read noise is an estimate from .noise on the extracted column with row 0 read at 1 nA,
integrated from 1 kHz to 1 GHz at out, and the store's kT/C sampled as its hold opens, carried to out by
the store-to-output gain of 0.66 (noise bench). ngspice has no periodic noise analysis and its devices
are silent in transient, so no figure above includes noise except this one. At tt the total is 443 uV RMS
at 1 nA and 343 uV at 10 pA, about 0.40% and 0.31% of a decade. Of the noise that the store freezes as
its hold opens, these figures include only the store's kT/C, 104 uV at out, which stays as an offset
of that pixel until its next calibration. The store keeps the closed row loop's whole noise at that
moment, and the amplifier's noise in the loop's band is not in the figures.

## Verification

The whole sign-off (`make test`, run by `.ci/run`) judges every row of the specification on the extracted
blocks at tt, slow, fast and fast_low, and the drawn blocks' DRC, LVS and extraction (signoff/core.toml).
It plants four faults and checks that each is caught. They are the amplifier's inputs swapped
(circuit, caught by the drawn core's calibration), the store's via to its MIM left out (layout, caught
by LVS), the follower's own sink switched by sel instead of selb (circuit, caught by the model's reading
error over the frames, above 300% of a decade) and the falling-edge deselect dropped (logic, caught by
the sequencer's bench). The last run passed both configurations on a clean clone on 8 cores, and every
figure in the tables above that names a sign-off bench is that run's.

Not verified:

- Noise in the time domain. The figures above are noiseless transients, and the read noise is the
  .noise estimate of the Noise note.
- Five crossings beyond the four corners run outside CI (Crossings). They are the slow process at
  1.98 V, the typical process at 0 C and at 70 C, the fast process with high resistance and
  capacitance, and the slow process with low ones. Only the short benches listed there run at them,
  and each of their figures with a limit meets it. The log response alone also runs in CI at the slow
  process, 1.62 V and 70 C, and meets its limit there.
- Mismatch of the charge injection, of the droop and of the select kick between pixels. The model draws
  only the pixels' offsets and the amplifier's.
- The photodiode is a bench part, a 2 by 2 um n+ junction with a current source across it, and its own
  capacitance and dark current set the low-light recovery.
- Resistance of the wiring. Extraction gives capacitance only.
- Tiling of many columns, and a reference mirror shared between them.
- The sequencer's slacks at the slow and fast corners use the flow's one nominal extraction of the
  routed wires, not a resistance and capacitance of each corner.
