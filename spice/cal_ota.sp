* SHOAL calibration OTA
.subckt cal_ota vdd vss vref col refcol cal_en preset tail preset_tail vcorr hold_ref

* control inverters
* cal_en_b also drives the reference pixel's hold, so the reference holds while a row calibrates.
XMINV1P hold_ref cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMINV1N hold_ref cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMINV2P preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMINV2N preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input select: col while a row calibrates, refcol otherwise
XMSCN col cal_en inm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSCP col hold_ref inm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSRN refcol hold_ref inm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSRP refcol cal_en inm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair, wells at vdd
* Long pfet_01v8 devices with body effect need about 0.9 V of Vsg at 4 nA, which lifts the tail node
* and so the output ceiling above the highest correction (about 1.18 V at the slow corner). An lvt
* pair would stop near 0.92 V there.
XMINP mirror vref tail vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=4 ad=0.28 as=0.49 pd=3.12 ps=5.47
XMINM vcorr inm tail vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=4 ad=0.28 as=0.49 pd=3.12 ps=5.47

* cascoded mirror load
* The stacked diodes put the mirror node near the correction (0.81 to 1.08 V over the corners), so
* the output sits close to the level where both sides match. With a plain mirror the output stood
* 0.3 to 0.8 V off that level and the loop settled 2 to 6 mV below vref.
XMLDC mirror mirror mirror_low vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.285 as=0.14 pd=3.14 ps=1.56
XMLD mirror_low mirror_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.14 as=0.14 pd=1.56 ps=1.56
XMLO output_low mirror_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.14 as=0.14 pd=1.56 ps=1.56
XMLOC vcorr mirror output_low vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.14 as=0.14 pd=1.56 ps=1.56

* tail legs: 8 nA always, 12 nA more while preset is high
* The preset leg is dumped to vss rather than left open, so it is already running when preset closes it onto the tail.
XMPRE preset_tail preset_b tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDUMP preset_tail preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* line capacitor, drawn over the pair and the load
* About 250 fF, so the 8 nA tail crosses over at 13 to 17 kHz, where the pixel's poles at b and pd
* leave 64 to 73 degrees. A smaller capacitor rang past 40 us under mismatch, a larger one settled
* too slowly. The top plate is the output, so the bottom plate's parasitic goes to vss.
XCLINE vcorr vss sky130_fd_pr__cap_mim_m3_1 w=24 l=5

.ends cal_ota
