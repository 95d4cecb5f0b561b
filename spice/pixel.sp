* SHOAL pixel
.subckt pixel vdd vss cathode sel selb cal hold vcorr ref col bias

* local inverters for cal and hold
XMCALBP calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMCALBN calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMHOLDBP holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMHOLDBN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* reference switch, on while cal is high
* A pfet whose gate rests at vdd: every off switch on the line sees pd less vdd, at least 0.37 V
* negative, so the line needs no parking and leaks nothing into pd at 70 C. In calibration pd sits
* near 1 V, which gives the switch 0.3 V or more of overdrive at the slow corner for its 1 nA.
XMREF pd calb ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* photodiode switch and cathode clamp
* In read mode a transmission gate joins the cathode to pd. The nfet half alone turned into a cascode
* once pd at 10 pA rose within a threshold of its gate, so each select kick on pd drew charge out of
* the cathode, which came back over hundreds of nanoseconds and missed the step at tt (Design
* failures). While cal is high the clamp holds the isolated cathode at vdd, so the photocurrent comes
* from vdd, the cathode never forward-biases into the substrate, and both halves of the off gate see
* at least 0.37 V of reverse drive.
XMPD cathode calb pd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* The pfet half keeps the cathode on pd up to vdd. Its pd region runs on as a comb of two 0.15 um
* teeth in its well (17.75 um of edge, 1.35 um2, as drawn), whose leakage from the well at vdd feeds
* pd about what the load pair's n+ regions on pd and b draw at 70 C. The kit's junction leakage is
* almost all edge on p+ and does not move with the process corner, so the comb tracks those regions
* over process and temperature. It leaves the photodiode's own dark current in place.
XMPDP cathode cal pd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1197 as=1.345 pd=1.41 ps=17.75
XMCLAMP cathode calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* log load pair
* M1 is native, so its gate on the store sits between 0.6 and 1.2 V over the corners. M2 at W/L 80
* keeps the top decade near weak inversion, and its short fingers keep pd's and b's junctions small:
* their leakage at 70 C bends the lowest decade as the photodiode's dark current does, and the
* photodiode switch's comb feeds it back. pd is the inner diffusion of M2 and b the outer, and M1's
* source at b is its inner one.
XM1 vdd store b vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2 ad=2.85 as=1.4 pd=21.14 ps=10.56
XM2 b b pd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=4.25 as=2.8 pd=31.7 ps=21.12

* source follower
* W/L 57 takes 26 mV off its Vgs at the slow corner against 10/0.5, which the window between M1's
* drain at 10 pA and the column sink at 1 uA needs there (Headroom). Its gate area stays near the
* narrow one's: a wider gate kicked the dark row's pd so far on each select that the step bench
* missed 125 ns at fast_low (Design failures).
XMSF vdd pd follower vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.8 as=4.25 pd=21.12 ps=31.7

* follower bias while deselected
* The sink copies the column sink, and selb takes it off as the row joins the column, so the
* follower carries 5 uA selected or not and its gate charge, pulled out of pd, does not change.
XMOWN follower selb own vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMSINK own bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.8 as=4.25 pd=21.12 ps=31.7

* row select
XMSELN follower sel col vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMSELP follower selb col vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.57 as=0.57 pd=4.57 ps=4.57

* hold switch and store
* The correction reaches 1.2 V at the slow corner, where the nfet half has no gate drive, and falls to
* 0.65 V at the fast corner, where the pfet half is weak. The nfet half is at minimum length because
* its channel charge sets the injection at the fast corner: -5.5 mV on the store at L = 0.5 um, -2.0 mV
* at 0.15 um (droop bench).
XMHOLDN store hold vcorr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMHOLDP store holdb vcorr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* 8.5 um square of MIM, about 150 fF, drawn over the pixel's transistors
XCHOLD store vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ends pixel
