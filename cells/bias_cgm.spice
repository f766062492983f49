* Constant-gm bias reference
.subckt bias_cgm iref vdd vss

* beta multiplier, 5 uA a branch
* Devices are repeated nf=1 units because the kit bins its models on total width.
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the OTA pair device: gm/Id 12.6 at 5 uA, 2.5 uA/um
XM2_0 pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
XM2_1 pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_2 pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_3 pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 ns vss vss sky130_fd_pr__res_high_po_0p69 l=34 $ about 16 kOhm, so gm of XM1 is about 1 / R
XM3_0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: pfet_01v8 would need 1.2 V of Vsg
XM3_1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4_0 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4_1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output, twice the branch current
XM5_0 iref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5_1 iref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5_2 iref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5_3 iref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* XMS1 is a weak pull-up that XMS2 overrides once the loop carries current, which turns
* XMS3 off. Only the pull-up current of XMS1 (about 1 uA) remains.
XMS1 sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 sx ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 pg sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cw_ng ng vss 2f
Cw_pg pg vss 2f
Cw_ns ns vss 2f
Cw_sx sx vss 2f
.ends bias_cgm
