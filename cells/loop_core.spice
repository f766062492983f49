* Loop core, three OTAs and C1, C2
.subckt loop_core vin vref v1 v2 t1 t2 t3 ib1 ib2 ib3 vdd vss

* Damp v1 and feed v2 back into it
XOTA1 vin v1 v1 t1 ib1 vdd vss ota
XOTA3 vref v2 v1 t3 ib3 vdd vss ota

* Integrate v1 into v2
XOTA2 v1 vref v2 t2 ib2 vdd vss ota

* Build C1 and C2 from twelve 1.69 pF units each, bottom plates on vss
XC1U1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ 1.69 pF unit at 2.0 fF/um2 and 0.15 fF/um, under Magic's 30 um generator limit; 20 pF in all puts f0 at 1 MHz with gm 126 uS
XC1U2 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U3 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U4 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U5 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U6 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U7 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U8 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U9 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U10 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U11 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC1U12 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U1 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ 1.69 pF unit at 2.0 fF/um2 and 0.15 fF/um, under Magic's 30 um generator limit; 20 pF in all puts f0 at 1 MHz with gm 126 uS
XC2U2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U3 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U4 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U5 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U6 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U7 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U8 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U9 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U10 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U11 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
XC2U12 v2 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ as the first unit
.ends loop_core
