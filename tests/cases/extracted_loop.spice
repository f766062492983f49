* Extracted loop cell for the noise role tests, written by hand
.subckt loop_core vin vref v1 v2 ib1 ib2 vdd vss
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.74 pd=5.7 as=0 ps=0 w=2.56 l=0.8
X1 v1 vss sky130_fd_pr__cap_mim_m3_1 l=28.9 w=28.9
X2 xota1_da vin xota1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X3 xota1_tail ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.69 as=0.93 ps=6.69 w=6.4 l=2
X4 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.69 as=0.93 ps=6.69 w=6.15 l=2
X5 v1 xota1_nd net_8_025 vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=7.38 as=0.99 ps=7.38 w=3.4 l=1.25
X6 net_8_025 vss vss sky130_fd_pr__res_high_po_0p35 l=7.5
X7 xota1_vbp xota1_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=4
X8 xota1_p1 xota1_da vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.74 pd=5.7 as=0.74 ps=5.7 w=2.56 l=0.8
X9 xota2_da v1 xota2_tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X10 v2 v1 vss vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.69 as=0.93 ps=6.69 w=1 l=1
X11 vss xota1_sa vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2.5
Cw0 v1 vss 1f
.ends
