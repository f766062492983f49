* Constant-gm bias reference
.subckt bias_cgm iref vdd vss

* beta multiplier, 5 uA a branch
* Devices are nf=1 units multiplied with m (mult scales their mismatch), because the kit bins its models on total width.
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the OTA pair density: gm/Id 12.6 at 5 uA, 2.5 uA/um
XM2 pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ K = 4
XR1 ns vss vss sky130_fd_pr__res_high_po_0p69 l=34 $ about 16 kOhm, so gm of XM1 is about 1 / R
XM3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ lvt: pfet_01v8 would need 1.2 V of Vsg, L 2 for matching
XM4 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ matches XM3, 1:1 branches

* output, twice the branch current
XM5 iref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four units of XM3 give 10 uA

* start-up
* XMS1 is a weak pull-up that XMS2 overrides once the loop carries current, which turns
* XMS3 off. Only the pull-up current of XMS1 (about 1 uA) remains.
XMS1 sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, about 1 uA
XMS2 sx ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of XM1, sinks well over XMS1 once live
XMS3 pg sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum kick, off once the loop runs

* wire loads
Cw_ng ng vss 2f
Cw_pg pg vss 2f
Cw_ns ns vss 2f
Cw_sx sx vss 2f
.ends bias_cgm
