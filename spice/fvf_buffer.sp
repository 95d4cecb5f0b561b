* SHOAL flipped-voltage-follower column buffer
.subckt fvf_buffer vdd vss in out vbn vbp x shunt_gate
* The shunt's gate is its own port, joined to x by the column's top level, so that a bench can break
* the loop there with a probe.

* input follower, well tied to out
* 30/1 sits at 0.68 V of Vsg at slow and 0.39 V at fast for 10 uA. The first leaves the source 0.13 V
* at the top of the slow column (0.81 V), the second keeps 0.2 V of Vsd across it at the bottom of the
* fast column (0.18 V), where L = 1 holds the gain above 0.9. A shorter or wider device loses one end.
XMIN x in out out sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=5.65 as=5.65 pd=41.13 ps=41.13

* shunt device
* Wide and short: x sits at 0.39 V at fast, while Cgs stays near 0.12 pF so that Cc can be small.
XMSH out shunt_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=33.6 as=36.5 pd=246.72 ps=267.3

* 10 uA sink at x, twice the vbn diode
XMSK x vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.2 as=14.1 pd=82.24 ps=102.82

* 80 uA source into out, 16 times the vbp diode
* The output slews up at 10 uA / Cc while x falls. 80 uA rather than 60 uA raises the shunt gm,
* so Cc shrinks and that slew speeds up.
XMSRC out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=33.6 as=36.5 pd=246.72 ps=267.3

* Miller capacitor, 0.45 pF, bottom plate on out
* Sized for 65 degrees of phase margin at every corner with 2 pF on out.
XCC x out sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends fvf_buffer
