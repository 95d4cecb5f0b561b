* SHOAL reference mirror
* One self-cascoded unit carries 1 nA. The lower device is 19 times weaker than the upper one, so it
* sits in its linear region (about 1.4 UT in the NMOS sink) and acts as the cascode's source
* degeneration. The units are
* small because their gates load the nanoamp nodes, whose time constants set the start-up.
.subckt ref_mirror_sink vss gate out
XMB mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.2024 as=0.1197 pd=1.57 ps=1.41
XMC out gate mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.285 as=0.2024 pd=2.57 ps=1.57
.ends ref_mirror_sink

.subckt ref_mirror_source vdd gate out
XMB mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.2024 as=0.1197 pd=1.57 ps=1.41
XMC out gate mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.285 as=0.2024 pd=2.57 ps=1.57
.ends ref_mirror_source

.subckt ref_mirror vdd vss iref ref refpix tail preset_tail

* input, diode-connected, 1 nA pushed into iref
Xinput vss iref iref ref_mirror_sink

* row reference line and reference pixel, 1 nA sinks
Xref vss iref ref ref_mirror_sink
Xrefpix vss iref refpix ref_mirror_sink

* turn-around, 4 nA into a PMOS diode
* Four units on each side keep the PMOS gate node's charge current at 4 nA, so it starts as fast as
* the NMOS one. The node carries 24 units' gates, split between the two tail legs.
Xturna vss iref turn ref_mirror_sink
Xturnb vss iref turn ref_mirror_sink
Xturnc vss iref turn ref_mirror_sink
Xturnd vss iref turn ref_mirror_sink
Xdiodea vdd turn turn ref_mirror_source
Xdiodeb vdd turn turn ref_mirror_source
Xdiodec vdd turn turn ref_mirror_source
Xdioded vdd turn turn ref_mirror_source

* OTA tail, 8 nA
* At 4 nA a side the load mirror's pole sits far enough above the loop's crossover that it costs
* little phase. Eight units also average the tail's mismatch against the row's single reference
* sink, whose ratio to the tail sets the loop's damping.
Xtaila vdd turn tail ref_mirror_source
Xtailb vdd turn tail ref_mirror_source
Xtailc vdd turn tail ref_mirror_source
Xtaild vdd turn tail ref_mirror_source
Xtaile vdd turn tail ref_mirror_source
Xtailf vdd turn tail ref_mirror_source
Xtailg vdd turn tail ref_mirror_source
Xtailh vdd turn tail ref_mirror_source

* OTA preset leg, 12 nA, so the preset tail stays at 20 nA
Xpreseta vdd turn preset_tail ref_mirror_source
Xpresetb vdd turn preset_tail ref_mirror_source
Xpresetc vdd turn preset_tail ref_mirror_source
Xpresetd vdd turn preset_tail ref_mirror_source
Xpresete vdd turn preset_tail ref_mirror_source
Xpresetf vdd turn preset_tail ref_mirror_source
Xpresetg vdd turn preset_tail ref_mirror_source
Xpreseth vdd turn preset_tail ref_mirror_source
Xpreseti vdd turn preset_tail ref_mirror_source
Xpresetj vdd turn preset_tail ref_mirror_source
Xpresetk vdd turn preset_tail ref_mirror_source
Xpresetl vdd turn preset_tail ref_mirror_source
.ends ref_mirror
