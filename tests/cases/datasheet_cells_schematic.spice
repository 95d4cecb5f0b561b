* The cells of bench logresp
* cal_ota
.subckt cal_ota vdd vss vref col
XM1 col vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.14 as=0.14 pd=1.56 ps=1.56
.ends cal_ota
* pixel
.subckt pixel vdd vss store
XCHOLD store vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ends pixel
