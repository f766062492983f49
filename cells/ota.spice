* Symmetrical OTA, cascoded outputs
.subckt ota inp inn out1 out2 ib vdd vss

* Mirror the tail from ib
XMIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=30.8 l=2 nf=4 ad=4.466 as=6.699 pd=31.96 ps=47.94 $ 4% narrower than the tail, whose Vds is lower
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ wide for low Vdsat at ss_cold

* Split the tail in the input pair
XM1 da inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/Id 12.6 at If/2; long L gives the lowest Vgs
XM2 db inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches XM1

* Load the pair with cascoded PMOS diodes
XMPA sa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ mirror unit, small for the diode pole
XMCA da vbp sa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches output Vds
XMPB sb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ mirror unit
XMCB db vbp sb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches output Vds

* Copy side a to both outputs
XMP1 p1 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ out1 1:1
XMC1 out1 vbp p1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMP2A p2 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ out2 1:2, two units
XMP2B p2 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ out2 1:2, two units
XMC2 out2 vbp p2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode

* Fold side b into the shared NMOS diode
XMP3 p3 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1:1 to nmos diode
XMC3 nd vbp p3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMN0 n0 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ shared diode If/2
XMK0 nd vbn n0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches output Vds

* Copy the NMOS diode to both outputs
XMN1 n1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ out1 1:1
XMK1 out1 vbn n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XMN2A n2 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ out2 1:2, two units
XMN2B n2 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ out2 1:2, two units
XMK2 out2 vbn n2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ cascode

* Derive the cascode biases from ib
XMBS vbp ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about If/5
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets pmos mirror Vds
XMBM vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies If/4
XMBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets nmos mirror Vds

* Estimated wire loads
Cwda da vss 3f $ wire
Cwdb db vss 3f $ wire
Cwnd nd vss 3f $ wire
Cwtail tail vss 2f $ wire
Cwbp vbp vss 2f $ wire
Cwbn vbn vss 2f $ wire
.ends ota
