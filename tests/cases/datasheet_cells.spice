* The cells of bench logresp
* cal_ota, extracted by Magic
.subckt cal_ota vdd vss vref col
X0 col vref vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=4
Cw0 col vss 1e-15
.ends cal_ota
* pixel, extracted by Magic
.subckt pixel vdd vss store
X0 store vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
.ends pixel
