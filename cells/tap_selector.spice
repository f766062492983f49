* Output tap selector
.subckt tap_selector t1 t2 t3 t5 vout s1 s1_b s2 s2_b s3 s3_b s5 s5_b vdd vss

* Switch tap t1
* The gates are lvt because a minimum standard-Vt gate at mid-rail is 31 kOhm at tt and
* 3.8 MOhm at ss_cold. Keep them at 2 um, since each one adds only about 12 fF to vout when on.
XN1 t1 s1 vout vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate about 1.5 kOhm tt, 10 kOhm ss_cold at mid-rail
XP1 t1 s1_b vout vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs XN1 at the lvt minimum length
XK1 t1 s1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum park, full gate drive sinks 20 uA in tens of mV

* Switch tap t2
XN2 t2 s2 vout vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN1
XP2 t2 s2_b vout vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP1
XK2 t2 s2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XK1

* Switch tap t3
XN3 t3 s3 vout vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN1
XP3 t3 s3_b vout vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP1
XK3 t3 s3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XK1

* Switch tap t5
XN5 t5 s5 vout vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN1
XP5 t5 s5_b vout vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP1
XK5 t5 s5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XK1

* Estimate wire loads
Cwvout vout vss 5f $ wire estimate, vout bus past four switches
.ends tap_selector
