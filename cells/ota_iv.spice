* Output OTA segment with gain-switched feedback mirror
.subckt ota_iv inp inn out bias en_b en_b_n en_c en_c_n en_d en_d_n vdd vss

* The tail copies the gm1 slice that feeds bias, so the pair runs at that slice's density.
XMT tail bias vss vss sky130_fd_pr__nfet_01v8 w=51.2 l=2 nf=8 ad=7.424 as=9.28 pd=53.52 ps=66.9 $ as the ota tail, on the ib node of the matching gm1 slice

* Split the tail in the input pair
XM1 da inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the ota pair, so gm4 tracks gm1
XM2 db inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches XM1

* Load the pair with cascoded PMOS diodes of five sub-units each
XMPA sa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.8 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ the ota mirror unit, taken as five sub-units of W 0.512
XMCA da vbp sa vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 $ as the ota cascode
XMPB sb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.8 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ as XMPA
XMCB db vbp sb vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 $ as XMCA

* Fold side b into the NMOS diode
XMP3 p3 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.8 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ 1:1 to the nmos diode
XMC3 nd vbp p3 vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 $ as XMCA
XMN0 nd nd n0 vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=1.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ the ota diode, five sub-units of W 0.68
XRN0 n0 s0 vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ about 8 kOhm, as in the ota
XMNS0 s0 vdd vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ always on, 1.5 um a sub-unit like the group switches, so their drop cancels in the ratio

* Feedback groups of F sub-units: A 7, B 3, C 4, D 6, so F/5 is 1.4, 2, 2.8 and 4 (H +3.1, 0, -2.9 and -6.0 dB)
XMPOA poa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.584 l=0.8 nf=1 ad=1.039 as=1.039 pd=7.75 ps=7.75 $ group A, 7 sub-units, always on
XMCOA out vbp poa vdd sky130_fd_pr__pfet_01v8_lvt w=17.92 l=1 nf=2 ad=2.598 as=5.197 pd=18.5 ps=37 $ cascode scaled with the group
XMPOB pob da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.536 l=0.8 nf=1 ad=0.4454 as=0.4454 pd=3.65 ps=3.65 $ group B, 3 sub-units
XMCOB out cgb pob vdd sky130_fd_pr__pfet_01v8_lvt w=7.68 l=1 nf=2 ad=1.114 as=2.227 pd=8.26 ps=16.52 $ cascode, its gate switched to turn the group off
XMPOC poc da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.048 l=0.8 nf=1 ad=0.5939 as=0.5939 pd=4.68 ps=4.68 $ group C, 4 sub-units
XMCOC out cgc poc vdd sky130_fd_pr__pfet_01v8_lvt w=10.24 l=1 nf=2 ad=1.485 as=2.97 pd=10.82 ps=21.64 $ cascode, gate switched
XMPOD pod da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.072 l=0.8 nf=1 ad=0.8909 as=0.8909 pd=6.72 ps=6.72 $ group D, 6 sub-units
XMCOD out cgd pod vdd sky130_fd_pr__pfet_01v8_lvt w=15.36 l=1 nf=2 ad=2.227 as=4.454 pd=15.94 ps=31.88 $ cascode, gate switched

* Switch the cascode gates between vbp and vdd
XMCGBN cgb en_b vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp, which stays below 1 V, and carries no current
XMCGBP cgb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the gate to vdd when the group is off
XMCGCN cgc en_c vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMCGBN
XMCGCP cgc en_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMCGBP
XMCGDN cgd en_d vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMCGBN
XMCGDP cgd en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMCGBP

* NMOS feedback groups, degeneration scaled as 5/F of the diode's, switched at the foot
XMNOA out nd noa vss sky130_fd_pr__nfet_01v8_lvt w=4.76 l=1.25 nf=1 ad=1.38 as=1.38 pd=10.1 ps=10.1 $ group A, 7 sub-units
XRNOA noa soa vss sky130_fd_pr__res_high_po_0p35 l=5.357 $ 5/7 of XRN0
XMNSA soa vdd vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ always on, 1.5 um a sub-unit
XMNOB out nd nob vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=1.25 nf=1 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 $ group B, 3 sub-units
XRNOB nob sob vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ 5/3 of XRN0
XMNSB sob en_b vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ foot switch, 1.5 um a sub-unit
XMNOC out nd noc vss sky130_fd_pr__nfet_01v8_lvt w=2.72 l=1.25 nf=1 ad=0.7888 as=0.7888 pd=6.02 ps=6.02 $ group C, 4 sub-units
XRNOC noc soc vss sky130_fd_pr__res_high_po_0p35 l=9.375 $ 5/4 of XRN0
XMNSC soc en_c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ foot switch
XMNOD out nd nod vss sky130_fd_pr__nfet_01v8_lvt w=4.08 l=1.25 nf=1 ad=1.183 as=1.183 pd=8.74 ps=8.74 $ group D, 6 sub-units
XRNOD nod sod vss sky130_fd_pr__res_high_po_0p35 l=6.25 $ 5/6 of XRN0
XMNSD sod en_d vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=19.58 ps=19.58 $ foot switch

* Derive the PMOS cascode bias from the slice's ib node
XMBS vbp bias vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as the ota
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the ota


* No lead capacitors here, unlike the ota. Their gm peak near 70 MHz put a second crossover
* into OTA4's unity-feedback loop at Q codes 8 to 31, where two or three segments are live.

* Estimate wire loads
Cwda da vss 4f
Cwnd nd vss 4f
.ends ota_iv
