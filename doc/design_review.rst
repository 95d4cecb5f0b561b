Design review
=============

The plan was reviewed twice before and during the first cut of the column, once more when the
pixel moved to an NMOS load pair, and again before the column took the whole supply range (row 28). Each row gives the failing case as it was found, its severity, what
the design does about it, and the bench or run that covers it. Rows 1 to 16 were found on the first
cut's PMOS pixel and rows 17 to 24 on the NMOS pixel and the review of the first cut's results. Where
the NMOS pixel changed an earlier fix, the row says so. Figures quoted here come from the schematic
benches named in the last column; the README holds the current table of results.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Two pfet_01v8 loads need about 0.7 V of Vsg each at 1 nA, so the correction falls below 0 V at
       every corner and a pfet_01v8 buffer input caps the column near 0.6 V at the slow corner.
     - serious
     - M1 is pfet_01v8_lvt in its own well tied to b. M2 stays pfet_01v8 with its well at vdd. The
       buffer input is pfet_01v8_lvt. A fourth gm/ID table covers pfet_01v8_lvt.
     - the headroom table (Headroom); rows function, log_response and buffer_settling at every corner
   * - 2
     - A low-threshold M2 has Vsd equal to Vsg, which drops below 3 UT at 10 pA and 70 C. Photodiode
       dark current and ngspice's default gmin of 1 pS each add about 10% at 10 pA.
     - serious
     - Every simulation runs with gmin of 1e-15 S, and dark current is part of the bench photodiode.
       In the NMOS pixel M2 is a low-threshold nfet again, but its source sits on pd with its body
       at vss, so body effect keeps its Vds above 3 UT.
     - logresp prints M2's Vds at 10 pA (102 mV at the fast corner against 3 UT of 89 mV)
   * - 3
     - The nfet_01v8_lvt follower needs 0.53 to 0.65 V with body effect, which leaves the select switch
       70 mV of overdrive at the slow corner and 1 uA.
     - serious
     - The select is a transmission gate. vref was lowered from 0.55 V to 0.45 V so that pd at 1 uA
       stays 60 mV or more below vdd at the slow corner.
     - headroom table; logresp and step at the slow corner
   * - 4
     - During calibration the photodiode anode floats above vdd, and the photodiode switch leaks part of
       a bright pixel's photocurrent into pd, so the trim depends on the scene.
     - serious
     - Confirmed in simulation: a single 1/4 pfet switch leaked 3.9 nA at 1 uA. The first cut's switch
       became a T-switch of transmission gates whose middle node is pulled to vdd while cal is high.
       In the NMOS pixel a pfet clamps the isolated cathode to vdd while cal is high, so it never
       forward-biases, and the off nfet switch to pd sees at least 0.37 V of negative Vgs.
     - fpn (rows lit from 10 pA to 1 uA); calloop (row lit at 1 uA)
   * - 5
     - Preset loads the OTA with 17 stores from a 4 nA tail, so start-up misses 200 us by 2.5 times.
     - serious
     - A preset leg is switched in while preset is high, 16 nA at first and 12 nA since row 32 gave
       the tail 8 nA, so the tail carries 20 nA in preset. The reference mirror's gate node was also
       found to start slowly after the supply ramp, so its units were made small (Design failures).
     - startup at every corner; calloop_ac in preset mode
   * - 6
     - Too much capacitance at pd puts the loop's second pole near its unity-gain frequency, leaving about
       40 degrees of margin.
     - moderate
     - M2 is kept off pd's well, the follower is 4/0.5, and the reference switch is a pfet driven by a
       local inverter so that it stays a switch at the slow corner. Margin is 62 to 69 degrees.
     - calloop_ac (loop_stability) at every corner; calloop (loop_settling)
   * - 7
     - The buffer is a two-pole loop, so single-pole estimates understate its settling.
     - moderate
     - Miller capacitor from x to out, 80 uA into out, margin about 68 degrees with 2 pF.
     - buffer_ac (buffer_stability) and step (buffer_settling) at every corner
   * - 8
     - An operating point with hold low leaves each floating store where leakage meets gmin, so the
       uncalibrated reading measures leakage.
     - moderate
     - Benches set .ic on floating stores and the correction line, or start from the preset state, in
       which every store sits on the driven line.
     - fpn prints the spread of the store levels before calibration (store_spread_mv)
   * - 9
     - At each 8 MHz select the follower's source jumps and its gate charge pulls pd down, which a DC
       bench cannot see.
     - moderate
     - The follower is 4/0.5. The photodiode switch conducts in read mode at a dark pixel's pd, so the
       anode's capacitance absorbs the kick.
     - readout (project row log_response_sampled); step; the model bench's reading error over 256
       frames (project row log_response_frames) at every corner
   * - 10
     - After calibration a 10 pA pixel's node sits high and relaxes over 0.5 ms, so a dark row reads
       off by a phase-dependent amount.
     - moderate
     - The sequencer calibrates all rows in a burst, waits a recovery time, then reads many frames (see
       case 13).
     - recovery (project row recovery) at every corner; the model bench's pd recovery before the
       first frame, and shorter waits in Model sweeps
   * - 11
     - The column bench with a 500 us preset through d_cosim would run for 10 to 20 minutes.
     - moderate
     - The preset length is a sequencer parameter and the column bench uses 64 clocks. The clock is
       made inside the co-simulated module.
     - CPU time per bench (README, Benches)
   * - 12
     - The droop budget was quoted as 15 fA.
     - not a fault
     - 2 mV on 150 fF in 20 us allows 15 pA. gmin is lowered as in row 2.
     - droop at every corner
   * - 13
     - The recalibration schedule never gives a 10 pA pixel time to recover: calibration leaves pd about
       80 mV high with a 0.5 ms time constant, and the row is recalibrated every 0.85 ms.
     - moderate
     - The sequencer runs a calibration pass over all rows, then a recovery wait (5 ms by default), then
       a number of frames before the next pass.
     - seqreset; recovery reads a 10 pA and a 1 uA row from that sequence
   * - 14
     - With the hold switch closed the log bench hides the coupling of node b into the floating store
       through M1's gate, which raises a bright pixel's column.
     - moderate
     - M1's gate is 7 um2 against 150 fF. The headroom table carries the coupling (about 9%). The
       floating store adds 9 to 20 mV at 1 uA; the row misses mainly through the top decade of the
       hold-closed response and stays open.
     - logfloat (project row log_response_floating)
   * - 15
     - Select kickback bends the log response at 8 MHz, and no row measures it.
     - moderate
     - As row 9. The log response is also judged on 8 MHz samples. The kick is 16 mV at tt and 65 mV at
       the slow corner, where pd has not recovered by the sample. The row misses and stays open.
     - readout (project row log_response_sampled)
   * - 16
     - The sequencer samples at 109 ns, on the edge that deselects the row, while the settling row allows
       125 ns from the select edge.
     - moderate
     - sel falls half a clock after the sample, leaving a half-clock gap. The step bench measures
       settling from the previous row's deselect edge and prints the margin to the sample.
     - step (buffer_settling, and project row sample_margin)
   * - 17
     - The photodiode's dark current and an off reference switch at zero Vgs each sink the lowest
       decade at the fast corner: 10 um by 10 um of n+ leaks 15.8 pA there, and the switches 1.6 to
       3.2 pA.
     - serious
     - The bench photodiode is 2 um by 2 um of n+ (the kit's diode, 1.2 pA at 70 C). The reference
       switch is a pfet whose gate rests at vdd in read mode, so every off switch sees pd less vdd,
       at least 0.37 V negative, and the line needs no parking. M2's junctions were found to leak as
       much as the photodiode at 80/1, so M2 is 20/0.25 with pd on its inner diffusions (Design
       failures).
     - the headroom page gives the leakage out of pd at 10 pA from the schematic (the benches
       simulate the extracted pixel, whose devices carry no names to probe); log_response and
       log_response_floating at the fast corner
   * - 18
     - A floating follower source falls about 0.35 V on select and pulls its gate charge out of pd,
       so at the 8 MHz sample a dark pixel reads low. The first cut missed its sampled log response
       at the slow corner on a 65 mV kick.
     - serious
     - Each pixel has its own 5 uA sink, the same device as the column sink on the same gate line,
       and selb takes it off as the row joins the column. The follower carries 5 uA selected or not,
       so its gate charge does not change on select.
     - readout (project row log_response_sampled) at every corner, which prints pd's error at the
       sample
   * - 19
     - Node b puts a second pole near the loop's crossover when M2's gate is large, and a readback
       timed on pd alone sees only part of the hold switch's injection step.
     - serious
     - M2's gate is 5 um2, which puts b's pole above 250 kHz against a crossover near 20 kHz
       (Headroom). The readback comes READBACK_CYCLES (20 us) after hold falls, with the row still on
       the reference current. After 20 us the column is within 0.02 mV of its final value at every
       corner (a run of the droop bench with the column saved, outside CI).
     - calloop_ac (loop_stability) and calloop (loop_settling) at every corner; column (function)
       and fpn read back at that sample
   * - 20
     - M1's drain keeps less than 4 UT at 10 pA at the slow corner.
     - not a fault
     - 92.5 mV against 94 mV leaves M1 at the edge of saturation at 10 pA, and the lowest decade at the
       slow corner stays within the log response's limit.
     - logresp prints M1's Vds at 10 pA; log_response at the slow corner
   * - 21
     - The first cut read a calibrated row back 16 ns after hold fell, before the pixel showed the
       hold switch's injection, so the function and FPN figures missed most of it.
     - moderate
     - The sequencer waits READBACK_CYCLES after hold falls, as in row 19, and the column and fpn
       benches take their figures at that sample.
     - column (function), fpn
   * - 22
     - The calibration loop settled 2 to 6 mV below vref, because the OTA's plain mirror load gave a
       loop gain of 34 to 90 and the output stood far from the level where both sides match.
     - moderate
     - The OTA's load is a cascoded mirror of stacked diodes, whose mirror node sits near the
       correction. The loop now settles within 0.3 mV of vref.
     - column (function) at every corner; calloop_ac prints the loop's DC gain
   * - 23
     - On a fresh machine ``make demo`` stopped at the plot, because matplotlib was not installed.
     - moderate
     - The Makefile builds build/venv from requirements.txt, and every Python step of the Makefile
       and the sign-off's post scripts run there.
     - .ci/run on a clean clone with an empty HOME, which calls ``make test``
   * - 24
     - A clone whose path has capitals stopped the column bench, because ngspice lowercases the path
       of the co-simulation object.
     - moderate
     - ``make cosim`` reaches the object through a lowercase link in /tmp and stops with a clear
       error if it cannot make it.
     - seqreset and column run once outside CI from a clone under a folder with capitals
   * - 25
     - Drawn, the ref line carried 2.28 fF a pitch, 41 fF with the foot, and while a row calibrates
       all of it sits on pd through the reference switch. The loop's second pole fell, and the loop
       settled in 45 us at the fast corner.
     - serious
     - The ref track runs between two col tracks, so most of its capacitance goes to the calibrating
       pixel's follower output, which moves with pd (Design failures).
     - calloop (loop_settling) and calloop_ac (loop_stability) at every corner, extracted
   * - 26
     - The drawn store couples to the vcorr track by 0.26 fF, so after the hold switch opens the
       store follows the line by 0.2% of its later swing as other rows calibrate.
     - not a fault
     - The droop bench moves the line after the hold switch opens and reads 0.2 to 0.3 mV, against
       2 mV. The vcorr track is not moved, since the store's wiring must cross the column lines.
     - droop at every corner, extracted
   * - 27
     - Drawn, the buffer's output carries 94.5 fF of wiring and its x node 48 fF, which the
       schematic's margin left out.
     - not a fault
     - The margin falls to 65 to 67 degrees and the settling rises to 85 to 87 ns, against 45 degrees
       and 125 ns. The shunt's gate is a port of the buffer, joined to x at the top level, so that
       buffer_ac breaks the drawn buffer's loop.
     - buffer_ac (buffer_stability) and step (buffer_settling) at every corner, extracted
   * - 28
     - At the slow corner the stack from the column sink's 0.1 V through five decades, the follower,
       M2 at 10 pA and M1's 4 UT overran 1.62 V (M1's drain 6 mV short at 10 pA, the bright column
       1 mV short), so a vref that tracks the pixel could only move the shortfall between the ends.
       At the fast process and 1.62 V the amplifier tail's compliance also caps vref, which leaves a
       band of about 66 mV.
     - serious
     - The follower grew to 20/0.35, which takes 26 mV off its Vgs at the slow corner. Wider ones
       opened the window further but kicked the dark row's pd on each select and missed the step at
       fast_low, and the photodiode switch became a transmission gate so that the cathode stays on
       pd (Design failures). vref comes from vref_gen, a replica of M2 and the follower weighed with
       vdd and vss by poly bars. The headroom script computes every window condition, the tail's
       compliance among them, at the four corners and five crossings. The window at the slow corner
       is 12 mV wide, and vref_gen sits 9 mV over its top there, which stays an open item with
       the benches at the slow corner meeting their rows. Its sigma over 20 mismatch samples is 1.2
       to 1.6 mV.
     - the window tables (Headroom); log_response, log_response_floating and log_response_sampled at
       tt, slow, fast and fast_low; vref_spread over 20 mismatch samples at every corner; the
       crossings (Crossings)
   * - 29
     - A 10 pA row after a 1 uA row leaves its 10 us settle with pd still high, and its store misses
       0.5 mV at 40 us.
     - serious
     - The row settle is 30 us (Design failures).
     - darkcal (loop_settling_dark), every corner, three samples
   * - 30
     - At the slow process, 1.62 V and 70 C, leakage into pd left the lowest decade 10.32% short.
     - moderate
     - A p+ comb in the photodiode switch's well feeds pd the load pair's leakage (Design failures).
     - logresp (log_response_slow_hot)
   * - 31
     - Released with the supply, the sequencer's preset ends before the stores and bias start, so the
       first burst calibrates its first rows far off vref.
     - serious
     - The datasheet holds reset for the 200 us start-up limit.
     - startup at every corner
   * - 32
     - Under mismatch the row loop rang, and its store stayed within 0.5 mV only after 45 us at
       fast_low.
     - serious
     - An 8 nA tail and a 250 fF line capacitor (Design failures).
     - calloop, both mismatch rows, every corner
