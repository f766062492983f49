* Constant-gm bias reference
.subckt bias_cgm iref vdd vss

* beta multiplier, 5 uA a branch
* Each device is one instance with m=n mult=n, as in the DACs, so its single mismatch
* draw is that of n units averaged and the kit bins its model on the unit width.
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ W/L 2 as the old W 2 / L 1 unit keeps the OTA pair's current density; 128 um2 against weak-inversion Vth mismatch
XM2 b2 ng ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ K = 4
XM2C pg vnc b2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ cascode, holds the Vds of XM2 as vdd moves
XR1 ns r1 vss sky130_fd_pr__res_high_po_2p85 l=30.5 $ four segments of 2.85 um make about 15 kOhm, so gm of XM1 is about 1 / R; wide for matching
XR2 r1 r2 vss sky130_fd_pr__res_high_po_2p85 l=30.5 $ second segment
XR3 r2 r3 vss sky130_fd_pr__res_high_po_2p85 l=30.5 $ third segment
XR4 r3 vss vss sky130_fd_pr__res_high_po_2p85 l=30.5 $ fourth segment
XM3 a3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ lvt: pfet_01v8 would need 1.2 V of Vsg; 64 um2 for matching
XM3C pg vpc a3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ cascode of the diode, so XM3 sees the Vsd of XM4
XM4 a4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ matches XM3, 1:1 branches
XM4C ng vpc a4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ cascode, as XM3C

* output, twice the branch current
XM5 a5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ four units of XM3 give 10 uA
XM5C iref vpc a5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ cascode, as XM3C

* cascode biases
* vpc sits about 1 V below vdd. Lower and XM3C leaves saturation at ff with 1.62 V,
* higher and XM4 does at ss_cold with 1.62 V.
XMBP vpc ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.4 uA
XMPC vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode, Vsg well above that of XM3
XMBN vnc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.4 uA
XMN1 vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.8 V, leaves XM2 0.14 V of Vds at ss_cold

* start-up
* XMS1 is a weak pull-up that XMS2 overrides once the loop carries current, which turns
* XMS3 and XMS5 off. Only the pull-up current of XMS1 (0.3 to 0.8 uA) remains.
* A dead loop also leaves vpc at vdd with the cascodes off, so XMS5 pulls vpc down
* as XMS3 pulls pg down.
XMS1 s1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow; L 20 is outside the kit's bins at ss
XMS4 sx vss s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the pull-up
XMS2 sx ng vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of XM1, sinks well over XMS1 once live
XMS3 pg sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum kick, off once the loop runs
XMS5 vpc sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum kick for the cascode bias

* wire loads
Cw_ng ng vss 2f
Cw_pg pg vss 2f
Cw_ns ns vss 2f
Cw_sx sx vss 2f
Cw_vpc vpc vss 2f
Cw_vnc vnc vss 2f
.ends bias_cgm
