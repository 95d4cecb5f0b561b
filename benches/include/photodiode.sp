* Bench photodiode: 2 um by 2 um of n+ diffusion in the substrate, cathode at the pixel
* The junction's dark current, about 1.2 pA at 70 C and the fast corner, is part of every bench. A
* larger photodiode raises the floor of the range by its own dark current.
.subckt photodiode cathode vss
XJ vss cathode sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
.ends photodiode

* Stand-in for the start-up bench
* The kit's diode carries 1e-9 ohm of series resistance, and on a supply ramp from 0 V ngspice's
* time step then collapses to picoseconds. The drain junction of an off nfet_01v8 of the same area
* has no series resistance. Its dark current is 1.8 pA at 70 C and the fast corner.
.subckt photodiode_junction cathode vss
XJ cathode vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=4 pd=8 as=0.12 ps=1.42
.ends photodiode_junction
