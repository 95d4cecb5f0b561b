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

.subckt ref_mirror vdd vss iref ref refpix tail4 tail16

* input, diode-connected, 1 nA pushed into iref
Xinput vss iref iref ref_mirror_sink

* row reference line and reference pixel, 1 nA sinks
Xref vss iref ref ref_mirror_sink
Xrefpix vss iref refpix ref_mirror_sink

* turn-around, 4 nA into a PMOS diode
* Four units on each side keep the PMOS gate node's charge current at 4 nA, so it starts as fast as
* the NMOS one.
Xturna vss iref turn ref_mirror_sink
Xturnb vss iref turn ref_mirror_sink
Xturnc vss iref turn ref_mirror_sink
Xturnd vss iref turn ref_mirror_sink
Xdiodea vdd turn turn ref_mirror_source
Xdiodeb vdd turn turn ref_mirror_source
Xdiodec vdd turn turn ref_mirror_source
Xdioded vdd turn turn ref_mirror_source

* OTA tail, 4 nA
Xtail4a vdd turn tail4 ref_mirror_source
Xtail4b vdd turn tail4 ref_mirror_source
Xtail4c vdd turn tail4 ref_mirror_source
Xtail4d vdd turn tail4 ref_mirror_source

* OTA preset leg, 16 nA
Xtail16a vdd turn tail16 ref_mirror_source
Xtail16b vdd turn tail16 ref_mirror_source
Xtail16c vdd turn tail16 ref_mirror_source
Xtail16d vdd turn tail16 ref_mirror_source
Xtail16e vdd turn tail16 ref_mirror_source
Xtail16f vdd turn tail16 ref_mirror_source
Xtail16g vdd turn tail16 ref_mirror_source
Xtail16h vdd turn tail16 ref_mirror_source
Xtail16i vdd turn tail16 ref_mirror_source
Xtail16j vdd turn tail16 ref_mirror_source
Xtail16k vdd turn tail16 ref_mirror_source
Xtail16l vdd turn tail16 ref_mirror_source
Xtail16m vdd turn tail16 ref_mirror_source
Xtail16n vdd turn tail16 ref_mirror_source
Xtail16o vdd turn tail16 ref_mirror_source
Xtail16p vdd turn tail16 ref_mirror_source
.ends ref_mirror
