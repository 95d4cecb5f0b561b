* SHOAL column current source and buffer bias
.subckt col_source vdd vss ibias col refcol vbn vbp

* master diode, 5 uA from ibias
* Its gate line also biases every pixel's own follower sink, which is the same device. W/L of 20
* keeps a sink within 11% of its current down to 0.1 V, where a bright column sits at the fast corner.
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=31.74

* column and reference column sinks
XMCOL col ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=31.74
XMREF refcol ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=31.74

* vbp, PMOS diode at 5 uA
* The buffer's 80 uA source is 240/0.5, 16 times this diode.
XMPN vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=31.74
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* vbn, NMOS diode at 5 uA
* The buffer's sink hangs on its own diode because node x swings by 150 mV in a step,
* and through the sink's Cgd that would kick the column sinks' gate.
XMPV vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends col_source
