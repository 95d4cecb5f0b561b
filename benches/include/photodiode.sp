* Bench photodiode: 2 um by 2 um of n+ diffusion in the substrate, cathode at the pixel
* The junction's dark current, about 1.2 pA at 70 C and the fast corner, is part of every bench. A
* larger photodiode raises the floor of the range by its own dark current.
.subckt photodiode cathode vss
XJ vss cathode sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
.ends photodiode
