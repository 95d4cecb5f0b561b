* SHOAL reference voltage
.subckt vref_gen vdd vss vref

* replica of the pixel stack
* M2's copy at 320 squares carries about 2 uA, 6 nA a square against M2's 0.125 pA a square at 10 pA,
* so its Vgs sits a fixed n UT ln(50000) above M2's there and moves with the lvt threshold. Four times
* M2's gate area keeps its threshold spread near 1 mV.
XMM2 vdd vdd m2_source vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=16 ad=12.6 as=11.2 pd=95.04 ps=84.48
* follower's copy at W/L 30, near the follower's own 0.08 uA a square, with its source as high as
* the follower's, so both carry the same body effect
XMSF m2_source m2_source stack vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=3 ad=2.8 as=2.8 pd=21.12 ps=21.12

* remainder
* Bars of high-resistance poly, each 0.35 by 10 um and about 10 kohm, weigh the replica's output,
* vdd and vss into vref as 0.62, 0.08 and 0.31. vref then falls 0.62 V for each volt that the two
* thresholds rise and climbs 0.69 V a volt of supply, which keeps it low at the fast process, where
* the dark pixel's leakage grows with pd, and under M1's drain limit at the slow one (Headroom). The
* weights hold over the resistor corners, which move only the currents. Each bar is drawn as the
* kit's l=10 bar, 10 um of the id layer between its contact heads, and Magic extracts it with that l.
* replica side, 5 bars
XRREPLICA1 stack replica1 vss sky130_fd_pr__res_high_po_0p35 l=10
XRREPLICA2 replica1 replica2 vss sky130_fd_pr__res_high_po_0p35 l=10
XRREPLICA3 replica2 replica3 vss sky130_fd_pr__res_high_po_0p35 l=10
XRREPLICA4 replica3 replica4 vss sky130_fd_pr__res_high_po_0p35 l=10
XRREPLICA5 replica4 vref vss sky130_fd_pr__res_high_po_0p35 l=10
* supply side, 40 bars
XRSUPPLY1 vdd supply1 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY2 supply1 supply2 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY3 supply2 supply3 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY4 supply3 supply4 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY5 supply4 supply5 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY6 supply5 supply6 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY7 supply6 supply7 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY8 supply7 supply8 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY9 supply8 supply9 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY10 supply9 supply10 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY11 supply10 supply11 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY12 supply11 supply12 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY13 supply12 supply13 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY14 supply13 supply14 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY15 supply14 supply15 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY16 supply15 supply16 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY17 supply16 supply17 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY18 supply17 supply18 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY19 supply18 supply19 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY20 supply19 supply20 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY21 supply20 supply21 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY22 supply21 supply22 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY23 supply22 supply23 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY24 supply23 supply24 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY25 supply24 supply25 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY26 supply25 supply26 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY27 supply26 supply27 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY28 supply27 supply28 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY29 supply28 supply29 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY30 supply29 supply30 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY31 supply30 supply31 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY32 supply31 supply32 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY33 supply32 supply33 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY34 supply33 supply34 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY35 supply34 supply35 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY36 supply35 supply36 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY37 supply36 supply37 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY38 supply37 supply38 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY39 supply38 supply39 vss sky130_fd_pr__res_high_po_0p35 l=10
XRSUPPLY40 supply39 vref vss sky130_fd_pr__res_high_po_0p35 l=10
* ground side, 10 bars
XRGROUND1 vref ground1 vss sky130_fd_pr__res_high_po_0p35 l=10
XRGROUND2 ground1 ground2 vss sky130_fd_pr__res_high_po_0p35 l=10
XRGROUND3 ground2 ground3 vss sky130_fd_pr__res_high_po_0p35 l=10
XRGROUND4 ground3 ground4 vss sky130_fd_pr__res_high_po_0p35 l=10
XRGROUND5 ground4 ground5 vss sky130_fd_pr__res_high_po_0p35 l=10
XRGROUND6 ground5 ground6 vss sky130_fd_pr__res_high_po_0p35 l=10
XRGROUND7 ground6 ground7 vss sky130_fd_pr__res_high_po_0p35 l=10
XRGROUND8 ground7 ground8 vss sky130_fd_pr__res_high_po_0p35 l=10
XRGROUND9 ground8 ground9 vss sky130_fd_pr__res_high_po_0p35 l=10
XRGROUND10 ground9 vss vss sky130_fd_pr__res_high_po_0p35 l=10
.ends vref_gen
