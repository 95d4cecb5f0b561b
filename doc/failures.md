# Design failures

Each entry is a failure met while building the column, with its cause and the fix. Figures name the bench
and corner that showed them. They are schematic runs, except under Layout and extraction, where the
drawn core is simulated extracted.

## Pixel

The first cut's pixel had PMOS loads and a p+ photodiode in an n-well. The entries up to the log
response's miss concern that pixel, and the NMOS pixel that replaced it follows them.

**Kit photodiode loses current in ngspice.** With sky130_fd_pr__diode_pd2nw_05v5 across the anode, the
anode sat at 0 V whatever the photocurrent. The kit's model gives the diode 0.6 nohm of series
resistance, and at that conductance ngspice's rounding loses microamps at the node. The bench photodiode
became the drain junction of an off pfet_01v8, the same p+ to n-well junction with no series
resistance. The NMOS pixel's photodiode is the kit's n+ diode (pw2nd), which kept its current at the
cathode in every bench but one (see the start-up stall below).

**pd above vdd at the slow corner.** With vref at 0.55 V and 10/0.5 loads, pd reached 1.70 V at 1 uA
against a 1.62 V supply. vref was lowered to 0.45 V and M2 moved to a short, wide pfet_01v8; pd is now
1.49 V there.

**Log response misses its limit at the top decade.** On the first cut's PMOS loads both devices left
weak inversion near 1 uA, so the last decade was 20 to 30% steeper than the fitted slope. Three attempts
are recorded.

| Attempt | Loads (W/L in um) | Worst decade |
|---|---|---|
| 1 | M2 pfet_01v8 10/0.5, M1 pfet_01v8_lvt 10/0.5 | +24% at the column, scratch DC run at tt |
| 2 | M2 100/0.25, M1 50/0.35 | +18% at the column, scratch DC run at tt |
| 3 | M2 50/0.25 in five fingers, M1 20/0.35 | 26% at the buffer output, logresp at tt |

The cause is the kit's pfets, not the sizes. A diode-connected pfet_01v8 at W/L 400 (L 1 um), swept
alone from 10 pA to 1 uA at tt, steps 72 to 100 mV per decade with its well 1 V above its source as in
the pixel, so its top decade is 34% steeper than the 1 to 10 nA decade. pfet_01v8_lvt at W/L 800 (L 2 um)
still steepens by 12%, and with its well on its source it carries more than 10 pA at zero Vsg and loses
its lowest decades. nfet_01v8 and nfet_01v8_lvt at W/L 80 stay within 6 to 8% (sizing/decade_steps.py).
The load pair moved to NMOS: a native nfet_03v3_nvt M1 with its gate on the store and a diode-connected
nfet_01v8_lvt M2. logresp now gives 0.4%, 3.5% and 6.3% at tt, slow and fast.

**Junction leakage of an 80/1 M2 sinks the lowest decade.** A first NMOS stack with M2 at 80/1 in eight
fingers gave 16.3% at the fast corner in a scratch DC run, with the lowest decade at 101 mV against a
124 mV slope. At 70 C its drain diffusion on b (14.5 um2) leaked 2.8 pA, which M1 must carry on top of
the photocurrent, and its source diffusion added to the photodiode's dark current at pd. Most of it is
sidewall leakage along the outer diffusions. M2 is now 20/0.25 in four fingers with pd on the inner
diffusions, which keeps W/L at 80 and gave 8.4% in the same run. The leakage out of pd at 10 pA was then
1.85 pA at the fast corner, 1.17 pA of it the photodiode's (logresp). A comb of p+ edge now feeds the
load pair's share back (Supply range).

**Kit diode stalls the start-up transient.** With the kit's n+ diode (sky130_fd_pr__diode_pw2nd_05v5) as
the bench photodiode, the start-up bench's time step fell to picoseconds at 0.9 us into the supply ramp
and the run had not reached 1 us after 20 minutes. The diode carries 1e-9 ohm of series resistance. The
drain junction of an off nfet_01v8 of the same area ran the same microsecond in 4 s, so the start-up bench
alone uses it (benches/include/photodiode.sp). Every other bench keeps the kit's diode and its 1.2 pA of
dark current at 70 C.

**Photodiode switch leaks a bright pixel into the trim.** A single 1/4 pfet_01v8 switch leaked 3.9 nA
into pd at tt from an anode floating 0.6 V above vdd at 1 uA. The fpn bench showed it as a slope of
36 mV per decade instead of about 110 mV. The switch became a T-switch whose middle node is pulled away
while cal is high.

**Shunt leaks from pd in read mode.** The first shunt, an nfet_01v8 0.42/4 to vss, drew 0.6 pA from pd at
the fast corner, 6% of a 10 pA pixel. The shunt is now a pfet_01v8 to vdd driven by a local inverter.

**Column falls slowly after a dark row is selected.** The step bench gave 308 to 317 ns on the falling
edge. The select kick pulled a dark pixel's pd down about 140 mV, and the pfet photodiode switch, in weak
inversion at that pd level, let the anode's charge back only slowly. The switches are now transmission
gates with nfet_01v8_lvt halves (an nfet_01v8 half still gave 125 ns at the slow corner). The edge now
settles in 80 to 88 ns.

**Reference switch in weak inversion at the slow corner.** An nfet_01v8_lvt 0.42/1 switch had 0.5 V of
gate drive above pd with body effect. The mirror ran out of compliance (the line sat at 1.57 V) and the
loop took 55 us to settle. Widening it to 2/0.5 gave 50.6 us, a 3 nA tail 57.5 us and a 6 nA tail
56.4 us. The switch is now a pfet_01v8 from a local inverter, and the loop settles in 31 us at every
corner.

**Calibration loop too slow at tt.** After the leak fix the loop settled in 49 us. The second pole sat at
pd, loaded by a 50 um M2, a 10/0.5 follower and the reference line. M2 went to 20/0.25 and the follower
to 4/0.5 before the reference switch fix above.

## Column blocks

**Reference mirror starts slowly.** With 23 units of 8 um2 of gate the mirror's gate node carried about
1.4 pF. The supply ramp coupled it up to vdd, and the 1 nA input needed milliseconds to pull it down, so
startup read 300 us. The units are now 0.42/2 under 1/0.5, and startup reads 128 us.

**Buffer loop uncompensated.** With nodes x and out both high-impedance the FVF had 15 degrees of margin
into 2 pF. A Miller capacitor from x to out fixed it. A 1 pF one slewed the rising edge at 10 V/us, so
the source into out went to 80 uA and the Miller capacitor to 0.46 pF.

**Buffer input couples into the column.** A 120/1 input device with its well on out pushed the output
slew back into the column, which overshot by 60 mV. The input is now 30/1.

**Buffer gain collapses at a dark column.** At a 0.18 V column at the fast corner a 60/0.5 input had
65 mV of Vsd and the gain fell to 0.51. The input is 30/1 with 0.39 V of Vsg, and the gain is 0.91 there.

**The row loop rang under mismatch.** The calloop bench ran nominal devices only, and took its final
value from the end of each 60 us start. With three mismatch samples at every corner, a final value
from a 150 us run and starts 30 mV off, fast_low stayed within 0.5 mV only after 44.9 us and fast
after 44.0 us, 0.62 and 0.73 mV off at 40 us (extracted). The loop crossed over at 18 kHz with 59.6
degrees at fast. The pixel's poles at b and pd took about 24 degrees there and the load mirror of the
OTA, at 2 nA a side, about 9. The 4 nA tail and the row's single reference sink each came from the
reference mirror's small units, and their ratio sets the crossover against the pixel's poles at 1 nA.
Mismatch in the OTA and in the mirror each moved the loop, and together they took its margin to 56
degrees and its overshoot to 19%.

| Attempt | Change | Worst over the samples, extracted | Outcome |
|---|---|---|---|
| 1 | tail 8 nA from eight units, preset leg 12 nA, 175 fF MIM on the line | three samples: 33.1 us and 0.35 mV. Ten samples at fast and fast_low: 41.6 us and 0.56 mV, three of 20 over | left out |
| 2 | the same with a 250 fF MIM | ten samples at every corner: 36.7 us and 0.28 mV, 40 of 40 within | kept |

At 4 nA a side the load mirror's pole moved from about 57 to 100 kHz, and the OTA's transconductance
lags 5 degrees at 20 kHz instead of 9. The preset leg lost the four units that the tail gained, so
the turn node keeps its 24 units' gates and the preset tail its 20 nA. Edits of the extracted
netlists tried two more changes. Load cascodes at L = 1 um gained 2 degrees and left the settling
as it was. A 325 fF line settled in up to 39.6 us, too slowly. The pixel's own poles now bound the
loop, and its 40 us holds with about 3 us to spare under mismatch.

## Layout and extraction

**Calibration loop too slow on the extracted core.** With the first drawn pixel the loop settled in 34.1,
34.3 and 45.1 us at tt, slow and fast (calloop), against 40 us, and its margin at the fast corner fell
from 70 to 58 degrees (calloop_ac). While a row calibrates, its reference switch joins pd to the ref
line, and the drawn line carried 2.28 fF a pitch, 41 fF with the foot, mostly to vss and vdd. That sits
on pd and pulls the loop's second pole down. Schematic runs at the fast corner with the line's load as a
plain capacitor gave 19.6, 22.2, 34.5 and 38.9 us for 5, 21, 29 and 41 fF, and 21.3 us with 31 fF of it
to col instead. col is the calibrating pixel's follower output, a low-impedance copy of pd, so what ref
sees toward col is bootstrapped. The ref track now runs between two col tracks: 2.61 fF a pitch to col
and 0.59 fF to everything else. The loop settles in 29.6, 20.6 and 29.0 us (calloop, extracted).

**Schematic fingers on the wrong model bin.** Once the OTA's pair was drawn as four fingers of 0.5 um,
its schematic line (w=2 nf=4) stopped every schematic run with "Pclm = -0.538 is not positive". ngspice
picks a binned model by the instance's total W, a bin for 1 to 3 um, and then evaluates it at the
finger's width, far outside that bin. The extracted netlist, one device a finger, was not affected. Every
simulation now sets `.option wnflag=1`, which makes ngspice pick the bin by W/nf, so a schematic device
with fingers gives exactly nf times one finger.

**Column source and buffer left as schematics.** With only the pixel, the amplifier and the mirror drawn,
signoff labelled every figure schematic, since each bench also held the column source and the buffer as
schematics, and the buffer's settling, a row judged extracted, came from an undrawn buffer. Both blocks
were drawn. The buffer's drawn output node carries 94.5 fF of wiring and x 48 fF, which took its margin
from 68.5 to 65.9 degrees and its settling from 79.7 to 84.7 ns at tt (buffer_ac and step, extracted).

**Buffer's stability judged on a copy.** The buffer's loop has no node outside the cell, so buffer_ac
simulated its own copy of the schematic with a probe between x and the shunt's gate, even after the
buffer was drawn. The shunt's gate is now a port of the cell, which the column's top level joins to x,
and buffer_ac breaks the drawn buffer's loop between the two ports.

**Sign-off over 30 minutes on the extracted netlists.** The first whole sign-off with the drawn blocks
took 41 minutes: the extracted column is about twice as slow as the schematic (the step bench at tt, 34.5
against 17.9 s of ngspice), and with 8 runs at once each run is slower again. fpn now steps up to 200 ns
(its residual moved by under 0.002% of a decade against 50 ns), the pixel's select and bias switches are
single fingers (29 transistors a pixel down to 24), and the project's rows are ordered so that the
readout bench starts early, since signoff starts benches in the order of its rows. CI took 29.9 and then
29.5 minutes. The readout bench, at a 1 ns step, is now the longest path, about 18 minutes a corner with
the other runs beside it.

**Via pad turned by rounding.** The li pad of a square mcon in the via stack was stretched upright or
sideways to its minimum area depending on floating-point rounding of its sides, which broke spacing in
the pixel. The stack now stretches a square pad upright always.

**Plate extension near the next row's MIM.** In a stack of abutted pixels, Magic flagged the vss metal3
that carries the hold shield up to the plate as unrelated metal3 within 1.34 um of the capm of the row
below. The extension now stops short of the cell's foot, 1.34 um from that capm.

**Select kick from sel on the follower's gate.** In the extracted pixel pd had 0.128 fF to sel and
0.033 fF to selb. sel runs 0.45 um above the follower's top gate finger with nothing between them, and
selb lies one track further up, behind sel. The model bench fitted kicks on pd of +2.55 mV at the select
and -2.42 mV at the deselect at tt, and the reading error over 256 frames read 11.2% of a decade at tt
and 10.2% at slow, against 10%. Two layouts were tried, with these figures from the model bench on the
extracted pixel.

| Layout | Kicks at tt (mV) | Frames error at tt | Kicks at slow (mV) | Frames error at slow |
|---|---|---|---|---|
| vss shield under sel | -2.36, +2.45 | 4.8% | -1.74, +1.86 | 7.3% |
| the shield, and a vss guard beside own's lane | -0.45, +0.57 | 8.5% | -0.30, +0.42 | 8.3% |

The shield is metal1 at vss between the follower and sel, from the follower's sources to past pd's li
strip. It brings pd to 0.038 fF to sel and 0.033 fF to selb, and the follower's output to 0.153 and
0.165 fF. The kick then changes sign, because most of what is left comes from own, which falls from the
follower's output to vss as the row is selected. The li lane that carries own up past the ends of the
follower's gate fingers gave pd 0.114 fF to it. The second layout moved the follower 0.3 um right and
put a vss li guard between it and the lane, which took pd's capacitance to own to 0.028 fF and the kicks
to about 0.5 mV. The error over the frames grew, though. In all three layouts the net kick is about
+0.1 mV a frame, and it moves a dark row's pd off its level over the frames. A negative kick at the
select seems to take part of that offset off the reading, which is sampled 109 ns after the edge. The
pixel keeps the shield alone. The net kick, which none of these layouts changed, is the next thing to
find.

## Sequencer and co-simulation

**Second sample one clock early.** It sat on the hold-fall edge. It now comes READBACK_CYCLES clocks (20 us)
after hold falls, with the row still on the reference current.

**Ports wider than 32 bits hang ngspice.** The Icarus shim passes one 32-bit word per port. The row lines
leave in 16-bit ports.

**Wrong operating point.** d_cosim holds every output at 0 until the first Verilog value, so the
operating point had every selb low and every hold low. Lines that are high in reset leave the
co-simulation inverted and are inverted back ahead of the bridge.

**Reset edge never reached the registers.** A declaration initialiser makes no negedge, so the registers
stayed unknown until the first clock. The wrapper assigns reset in an initial block.

**Co-simulation lost clock edges.** With a 20 ns maximum step, hold0 never fell. With 10 ns the Icarus
shim reported time reversal when a rejected analog step fell more than 1 ns (the Verilog time unit)
behind the digital time, which voids the run. The column bench steps at 1 ns.

**Dark row late to its calibration level.** With a row settle of 10 us (640 clocks), a row at 10 pA
calibrated after a row at 1 uA had only the 1 nA reference current to pull its pd about 285 mV down to
its calibration level. Charge sharing with the ref line took about 150 mV at once, and pd was still 15
to 31 mV above its final level when the hold closed. The loop chased the settling pixel, so 40 us later
the store sat 0.32 mV (tt), 0.09 mV (slow), 0.61 mV (fast) and 0.76 mV (fast_low) off its final value,
the worst of three mismatch samples (darkcal bench, extracted). calloop never saw this, because it
starts with pd already on the reference current and only the store off. At fast_low pd closes on its
level with a time constant of about 4 us, 2.3 mV short 20 us after the select and 0.6 mV short at
25 us. A 20 us settle (1280 clocks) met the row with 0.17 mV at fast and 0.14 mV at fast_low but left
pd up to 7 mV from its final level at the hold, and a weaker mirror sample stretches that. The row
settle is now 30 us (1920 clocks), and the store is at most 0.14 mV off at 40 us at every corner. The
burst grew to 1.441 ms and the recalibration interval to 6.953 ms. The uncalibrated sample at the end
of the settle now reads a settled pixel, so the fpn bench's uncalibrated spread fell from 4.5 to 11.6%
of a decade to 4.1 to 4.4%. The slow corner's old 11.6% took in pd still on its way to the reference
level.

## Tables

**Tables silently constant.** A single `save` line of about 2,700 vectors was dropped by ngspice without
an error, and each vector's last value filled the whole sweep. Saves are now sliced, the generator reads
a binary rawfile, and it fails when the drain current does not rise along the sweep.

**Tables off at narrow widths.** The kit's models are binned by finger width, so a 5 um table read the
mirror's 0.5 um device 120 mV off. The tables now include each drawn finger width.

## Supply range

Figures are on the schematic, from `signoff sim` at the named corner, unless they say extracted.

**A share of the supply at fast_low.** With vref at a quarter of vdd, the fast process at 1.62 V and
70 C put the bright column at 37 mV, under the column sink's 0.1 V, and the log response read 27.0%
extracted (the earlier crossing run read 30.1% on the schematic). The slow process needs vref about
0.1 V lower than fast_low at the same supply, so no share fits both. vref now comes from vref_gen, a
replica of M2 and the follower whose output falls as the nfet thresholds rise (Headroom).

**The follower left no window at the slow corner.** At 10/0.5 the stack from the column sink to M1's
drain overran 1.62 V at the slow corner, M1's drain 6 mV short at 10 pA and the bright column 1 mV
short. Wider followers were tried. W/L 60 (30/0.5) and W/L 80 (40/0.5) took 45 and 56 mV off its Vgs
there and opened the window to 25 and 34 mV by the headroom estimate. Both missed the buffer settling
row at fast_low, 231 and 189 ns against 125 ns, and the drawn W/L 60 follower also slowed the loop to
48.7 us at fast. On each select the column, pulled low by its sink in the gap after a bright row,
kicks the dark row's pd down through the follower's gate, and pd and the cathode then settle over
hundreds of nanoseconds (next note). The follower is now 20/0.35, whose gate area stays near the
narrow one's. It takes 26 mV off its Vgs and leaves a 7 mV window at the slow corner, which stays an
open item. Shorter fingers save less than wider ones at the same W/L (reverse short channel effect).

**A cascode where a switch was meant.** The step missed 125 ns at tt (164 ns) and fast_low with the
follower at 20/0.35, and the narrow follower missed it at fast_low too once vref rose to 0.51 V. With
vref from vref_gen, pd at 10 pA sits within a threshold of the photodiode switch's gate, so the nfet
switch works as a cascode and the cathode sits apart from pd. The select kick took pd 90 mV down for a
few nanoseconds, the switch then drew charge out of the cathode, and the cathode came back over
hundreds of nanoseconds and moved pd 2 mV after the sample. A pfet half on cal, in the well at vdd,
makes the switch a transmission gate that keeps the cathode on pd. The step then settled in 82 to 94 ns
at every corner on the schematic, and the 8 MHz log response at fast went from 10.4% to 8.1%.

**vref that climbed with the supply.** The first vref_gen was the replica's output on a tap of a plain
poly divider, 7/8 of the way up. It put vref at 0.80 V at the fast corner, where pd at 10 pA then sits
0.3 V higher, its junctions leak more, and the log response read 9.3% against 6.5% before. Moving the
tap showed that the dark decade at fast_low shrinks by about 2 mV for each 50 mV of vref. The
remainder now weighs vdd, vss and the replica's output through three chains of bars, which sets the
supply's share of vref at 0.69 and keeps it at 0.70 V at fast and 0.51 V at fast_low.

**Dark current at the slow process and 70 C.** No locked corner pairs the slow process with 70 C, and
the crossings had put the slow process only at 0 C. There, at 1.62 V with high passives, the lowest
decade stepped 107.0 mV against a fitted slope of 119.3 mV, 10.32% short (logresp, extracted). The
bench had fitted its slope through the six decade points alone, which weights the ends and read 9.73%.
It now fits over six points a decade. Junction leakage into pd lifted the 10 pA point. On the
schematic the figure was 7.12% without the photodiode's junction, 8.62% without M2's n+ region on pd,
8.64% without the n+ regions on b and 3.22% without all three. The kit's junction leakage is the same
at the slow, typical and fast process, and on p+ it is almost all edge, 0.036 pA per um at 70 C.

| Attempt | Change | Slow process, 70 C | Outcome |
|---|---|---|---|
| 1 | M2 12/0.25, less n+ on pd and b | 9.38%, schematic | left out: M2's Vgs at 10 pA rose by 22 mV at tt, which lifts b and the correction by about as much, where the open headroom item at the slow corner already lacks 9 to 14 mV |
| 2 | M2 12/0.15, W/L kept at 80 | 8.02%, schematic | left out: M2's Vds at 10 pA fell to 17 mV at fast and fast_low, which read 23.7% |
| 3 | the photodiode switch's pfet half with its pd region run on as a comb of two 0.15 um teeth in its well, 17.75 um of p+ edge | 7.38%, extracted | kept |

The comb's edge in the well at vdd feeds pd about what the load pair's n+ regions draw. On the
schematic 20 um of edge read 6.69% at the slow process and 70 C, and removing those regions' leakage
instead read 6.83%. The kit's p+ diode (pd2nw_05v5) gave no leakage in ngspice at 70 C, so the comb is
part of a pfet's region, whose junction model carries the kit's edge leakage, and Magic extracts it as
that region. The photodiode's own 1.17 pA stays. With the comb, fast_low went from 9.23 to 6.24%, the
store floating from 9.7 to 6.9% and the 8 MHz samples at fast from 7.49 to 4.56% (whole sign-off,
extracted). Its capacitance on pd brought the select kick at tt from -2.36 to -2.18 mV, and the loop at
the slow corner now overshoots 0.57 mV at 25 us, so it settles to 0.5 mV at 31.0 us instead of 19.0 us.

## Model

Figures are the model bench's at tt on the extracted blocks unless another corner is named.

**Correction line stuck at a slow ramp.** The first amplifier law clamped its target, the line level
that the gain asks for, at the rails. With 7.5 mV at the column the target sat at 0 V, and the line
moved at 0.3 mV/us where the transistors move it at 1.2 mV/us, so rows with offsets ended their 40 us
hold 1 mV off. The line now moves at the input pair's current, slew-limited by a hyperbolic tangent,
less its output conductance, and only the line itself is clamped at the rails.

**Select kick folded with the column's jump.** The first select deck measured the kick on pd as a dark
row followed a bright one, and 100 ns after each edge. The column's 0.56 V jump and pd's own settling
gave +9.8 and -8.6 mV, whose sum, accumulated over 256 frames at 10 pA, read as 120% of a decade. The
kick is now measured between rows at the same level, at the converter's sample 109 ns after the select
edge, and the rest of the cycle is the deselect's part: +4.5 and -4.4 mV.

**Settling read as droop.** The hold deck first took the droop over the 19 us after the hold opened,
against the line's level. The store then still follows pd and b as they settle behind M1's gate, and
the line still settles with the reference pixel's loop, which read as -1.2 V/s of droop and 55 /s per
volt of line at tt, and as a droop that hardly changed with temperature at slow. Over the 5 ms recovery
wait that droop spread the calibrated pixels to 1.4% of a decade. A 500 us run at tt moved the store
1.8 uV from 50 us on, with the line 74 mV above it or not. The deck now takes the store's step up to the
readback at 21 us as the injection, and the droop from 50 to 500 us: -4 mV/s at tt and -0.40 V/s at fast
and 70 C, where the junctions' leakage doubles every 7.6 K.

**pd's capacitance at the cathode.** Charge drawn from the photodiode's pin read 109 fF at the slow
corner, where the photodiode switch works as a cascode and the cathode's own capacitance gives the
charge. It is now drawn from pd behind the switch, 21 fF.

**Calibration level short at slow.** The law deck looked for the store at which row 0, calibrating,
reads vref along the chord from 0.8 to 1.0 V, with one more step along the same chord. Since vref
comes from vref_gen, that level lies at 1.12 V at the slow corner, where the column bends away from the
chord, and the schematic's column was left 19.7 mV below vref with the store 30 mV low. Every point of
the law was then taken away from where the pixel calibrates. Two steps along the column's own slope now
bring it within 10 uV of vref at every corner.

**Readings off the transistors at 10 pA and 1 uA.** The rows model_agreement_dark and
model_agreement_bright compare row 0's settled buffer output at 10 pA and at 1 uA, on the store that its
calibration at 1 nA left, with the transistors, within 1.5 mV. Two attempts are recorded, both
schematic runs of the model bench.

| Attempt | Reading | tt | slow | fast | fast_low |
|---|---|---|---|---|---|
| 1, straight law | 10 pA | 0.83 mV | 2.27 mV | 1.13 mV | 2.62 mV |
| 1, straight law | 1 uA | 6.66 mV | 7.97 mV | 8.11 mV | 4.63 mV |
| 2, curved law, follower and buffer | 10 pA | 0.14 mV | 0.33 mV | 0.12 mV | 0.11 mV |
| 2, curved law, follower and buffer | 1 uA | 0.18 mV | 0.04 mV | 0.17 mV | 0.25 mV |

The first model took pd as one straight line in log current, fitted from 100 pA to 10 nA, and the
follower as a straight line over the same points. The buffer was a straight line through all six law
points, the two compared readings among them. The transistors bend away from each line toward the
ends. At tt pd steps 128 mV over the lowest decade and 138 mV over the top one. Most of the rise is
M1's, whose source b steps 65 mV a decade at the bottom and 73 mV at the top, and at the top both
loads approach moderate inversion. The straight law alone put pd 11.6 mV high at 1 uA at tt. The
follower's gain rises from 0.84 at a pd of 0.7 V to 0.86 at 1.3 V at tt, and the buffer's falls from
0.98 to 0.91 as the column drops from 0.4 to 0.15 V at fast_low, where its input device's Vsd runs out.

The second model met the rows. The law is EKV's interpolation of the loads' current from weak into
moderate inversion, with a specific current of 25 to 41 uA over the corners, and a weak-inversion slope
that rises by 0.55 to 0.94% a decade. It is fitted to half-decade points from 30 pA to 300 nA and to
the dark level, with the dark current added to the light. The follower's gain varies quadratically
along pd, fitted on the same points. The buffer adds an exponential bend toward a low column, 6 to
67 mV at 0 V with a width of 65 to 90 mV, fitted to its transfer with pd forced from 0.4 to 1.5 V. pd
relaxes on the law's local slope at its settled current. The bench's CPU time rose by about 11 s a
corner.

**Faults that moved no figure.** Two slips were tried as the model's planted fault before the one kept.
The hold switch's nfet drawn as a low-threshold device changed the store's drift over the 19 us after the
hold opens by 4% at fast, since its gate stays 0.65 V or more below its source and drain. The same nfet drawn ten times too long gave -15.8 mV of
injection on the store at fast and a model calibration error of -9.0 mV, within the 10 mV of the
function limit, while the transistors read -10.8 mV, 1.8 mV from the model.
