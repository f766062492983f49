* Seven-bit current DAC
.subckt dac_f0 iref f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 if2 if3 if4 ifq vdd vss

* input diode
* Weights are nf=1 units multiplied with m (mult scales their mismatch). The kit picks
* the model bin and the narrow-width shift from the total width, so nf- or width-weighted
* legs do not ratio.
XMI ni iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=128 mult=128 $ 128 units carry the input
XMIC iref iref ni vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=128 mult=128 $ low-Vt cascode on the same gate, Vds of the unit about 0.15 V

* always-on unit leg for the +1
XMU nu iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on unit for the +1
XMUC su iref nu vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-cascode as on the input
XMUS sum vdd su vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy switch

* leg 0, 1 unit
XMB0 nb0 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit of the input device
XMBC0 sb0 iref nb0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-cascode of the same units
XMBS0 sum f0_0 sb0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch

* leg 1, 2 units
XMB1 nb1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ 2 units of the input device
XMBC1 sb1 iref nb1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ self-cascode of the same units
XMBS1 sum f0_1 sb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um of switch a unit keeps its drop small

* leg 2, 4 units
XMB2 nb2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ 4 units of the input device
XMBC2 sb2 iref nb2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ self-cascode of the same units
XMBS2 sum f0_2 sb2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um of switch a unit keeps its drop small

* leg 3, 8 units
XMB3 nb3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ 8 units of the input device
XMBC3 sb3 iref nb3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ self-cascode of the same units
XMBS3 sum f0_3 sb3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 um of switch a unit keeps its drop small

* leg 4, 16 units
XMB4 nb4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16 $ 16 units of the input device
XMBC4 sb4 iref nb4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16 $ self-cascode of the same units
XMBS4 sum f0_4 sb4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 um of switch a unit keeps its drop small

* leg 5, 32 units
XMB5 nb5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32 $ 32 units of the input device
XMBC5 sb5 iref nb5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 $ self-cascode of the same units
XMBS5 sum f0_5 sb5 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 um of switch a unit keeps its drop small

* leg 6, 64 units
XMB6 nb6 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64 $ 64 units of the input device
XMBC6 sb6 iref nb6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ self-cascode of the same units
XMBS6 sum f0_6 sb6 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 0.5 um of switch a unit keeps its drop small


* PMOS mirror, 4 units in and 16 units out, so 1:4
XPin pin sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ 10 units in and 16 out, so 1:1.6: 4 uA at code 31
XPCin sum sum pin vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=10 mult=10 $ wide low-Vt cascode on the same gate
XPif2 pif2 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ 16 units, 1:4 of the bank current
XPCif2 if2 sum pif2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16 mult=16 $ cascode on the same gate, as on the input
XPif3 pif3 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ 16 units, 1:4 of the bank current
XPCif3 if3 sum pif3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16 mult=16 $ cascode on the same gate, as on the input
XPif4 pif4 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ 16 units, 1:4 of the bank current
XPCif4 if4 sum pif4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16 mult=16 $ cascode on the same gate, as on the input
XPifq pifq sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ 16 units, 1:4 of the bank current
XPCifq ifq sum pifq vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16 mult=16 $ cascode on the same gate, as on the input

* wire loads
Cw_ni ni vss 2f
Cw_nu nu vss 2f
Cw_su su vss 2f
Cw_sum sum vss 2f
Cw_pin pin vss 2f
Cw_nb0 nb0 vss 2f
Cw_nb1 nb1 vss 2f
Cw_nb2 nb2 vss 2f
Cw_nb3 nb3 vss 2f
Cw_nb4 nb4 vss 2f
Cw_nb5 nb5 vss 2f
Cw_nb6 nb6 vss 2f
Cw_sb0 sb0 vss 2f
Cw_sb1 sb1 vss 2f
Cw_sb2 sb2 vss 2f
Cw_sb3 sb3 vss 2f
Cw_sb4 sb4 vss 2f
Cw_sb5 sb5 vss 2f
Cw_sb6 sb6 vss 2f
Cw_pif2 pif2 vss 2f
Cw_pif3 pif3 vss 2f
Cw_pif4 pif4 vss 2f
Cw_pifq pifq vss 2f
.ends dac_f0

