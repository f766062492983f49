* Symmetrical OTA: cascoded PMOS mirrors, degenerated NMOS mirrors
.subckt ota inp inn out1 out2 ib vdd vss

* Mirror the tail from ib at 1:4, so the bias branch costs a quarter of the tail
XMIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=12.3 l=2 nf=2 ad=1.7835 as=3.567 pd=12.88 ps=25.76 $ 4% narrower than a quarter of the tail, whose Vds is lower
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=51.2 l=2 nf=8 ad=7.424 as=9.28 pd=53.52 ps=66.9 $ wide for low Vdsat at ss_cold and the code-127 current

* Split the tail in the input pair
XM1 da inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ W/L 8 near weak inversion: gm per uA, and less mirror offset and noise referred to the input
XM2 db inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches XM1

* Load the pair with cascoded PMOS diodes
XMPA sa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.8 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ mirror unit, W/L 3.2 puts its gm near 0.45 of the pair's; 2 um2 for offset, short L for the da pole
XMCA da vbp sa vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 $ cascode, wide for low Vdsat at the code-127 current; L 1 for out1's resistance
XMPB sb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.8 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ mirror unit
XMCB db vbp sb vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 $ cascode, as XMCA

* Copy side a to both outputs
XMP1 p1 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.8 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ out1 1:1
XMC1 out1 vbp p1 vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 $ cascode, as XMCA
XMP2A p2 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.8 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ out2 1:2, two units
XMP2B p2 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.8 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ out2 1:2, two units
XMC2 out2 vbp p2 vdd sky130_fd_pr__pfet_01v8_lvt w=25.6 l=1 nf=4 ad=3.712 as=5.568 pd=26.76 ps=40.14 $ cascode for two units

* Fold side b into the shared NMOS diode
XMP3 p3 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.8 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ 1:1 to the nmos diode
XMC3 nd vbp p3 vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 $ cascode, as XMCA
XMN0 nd nd n0 vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=1.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ shared diode; W/L 2.7 keeps nd below the XMC3 cascode's source at the code-127 current, ss_cold
XRN0 n0 vss vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ about 8 kOhm: cuts the unit's noise current and raises rout; longer folds gm at the top codes at ss_cold

* Copy the NMOS diode to both outputs, no cascode (headroom at ss_cold)
XMN1 out1 nd n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=1.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ out1 1:1
XRN1 n1 vss vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ as XRN0; raises out1's resistance by 1 + gm R
XMN2A out2 nd n2a vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=1.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ out2 1:2, two units
XRN2A n2a vss vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ as XRN0
XMN2B out2 nd n2b vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=1.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ out2 1:2, two units
XRN2B n2b vss vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ as XRN0

* Derive the PMOS cascode bias from ib
XMBS vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about ib/5, If/10
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode drops vbp far enough below the mirror gate for the cascodes' Vds
* Load the diode-side cascode sources to cancel the mirror lag
XCSA vss sa vss vss sky130_fd_pr__nfet_01v8 w=12 l=2.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 240 fF; it delays the diode's own feedback, so da leads. At W 6 the lag of gm1 at f0 moved f0 by 2% across the Q codes; W 12 leaves 0.16 deg at 1.3 MHz (tt)
XCSB vss sb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as XCSA, for db
.ends ota
