* SHOAL column current source and buffer bias
.subckt col_source vdd vss ibias col refcol vbn vbp

* master diode, 5 uA from ibias
* Its gate line also biases every pixel's own follower sink, which is the same device. W/L of 20
* keeps a sink within 11% of its current down to 0.1 V, where a bright column sits at the fast corner.
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.8 as=2.8 pd=21.12 ps=21.12

* column and reference column sinks
XMCOL col ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.8 as=2.8 pd=21.12 ps=21.12
XMREF refcol ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.8 as=2.8 pd=21.12 ps=21.12

* vbp, PMOS diode at 5 uA
* The buffer's 80 uA source is 240/0.5, 16 times this diode.
XMPN vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.8 as=2.8 pd=21.12 ps=21.12
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=4 ad=2.1 as=2.1 pd=16.12 ps=16.12

* vbn, NMOS diode at 5 uA
* The buffer's sink hangs on its own diode because node x swings by 150 mV in a step,
* and through the sink's Cgd that would kick the column sinks' gate.
XMPV vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=4 ad=2.1 as=2.1 pd=16.12 ps=16.12
XMBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.6 as=8.5 pd=41.12 ps=61.7

.ends col_source
