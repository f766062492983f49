* Shiquad analog top
.include ota.spice
.include loop_core.spice
.include tap_selector.spice
.include mode_decoder.spice
.include bias_cgm.spice
.include dac_f0.spice
.include dac_q.spice
.include iv_converter.spice

.subckt shiquad_core vin vref vout ib1 ib1b ib1c f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 vdd vss

* bias and code DACs
xbias iref vdd vss bias_cgm
xdacf iref f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 if2 if3 ifq vdd vss dac_f0
xdacq ifq q_4 q_3 q_2 q_1 q_0 ib1 iq5 vdd vss dac_q

* integrator loop, holding the first gm1 slice
xcore vin vref v1 v2 t1 t2 t3 ib1 if2 if3 vdd vss loop_core

* Add gm1 slices from Q code 8 (slice b) and 16 (slice c), so no slice carries more than If.
* They sit beside loop_core until the whole filter is drawn.
xota1b vin v1 v1 t1 ib1b vdd vss ota
xota1c vin v1 v1 t1 ib1c vdd vss ota

* all-pass replica of gm1, the same three slices
xota5a vref v1 vss t5 ib5 vdd vss ota
xota5b vref v1 vss t5 ib5b vdd vss ota
xota5c vref v1 vss t5 ib5c vdd vss ota

* Decode the slice enables from the Q code
xslbn q_4 q_3 vss vss vdd vdd slice_b_n sky130_fd_sc_hd__nor2_1
xslb slice_b_n vss vss vdd vdd slice_b sky130_fd_sc_hd__inv_1
xslcn q_4 vss vss vdd vdd slice_c_n sky130_fd_sc_hd__inv_1
xslc slice_c_n vss vss vdd vdd slice_c sky130_fd_sc_hd__inv_1

* Share iq1 with the enabled slices, and hold the others off
xpass1b ib1 slice_b ib1b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at the top current, so the slices share within a few percent; OTA4 follows each slice's own node
xpass1c ib1 slice_c ib1c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpass1b
xoff1b ib1b slice_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the disabled slice's tail off
xoff1c ib1c slice_c_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xoff1b

* Feed OTA5 in all-pass only, since its tap is parked in every other mode
xpass5 iq5 s5 ib5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpass1b
xoff5 ib5 s5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xoff1b
xpass5b ib5 slice_b ib5b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpass1b
xpass5c ib5 slice_c ib5c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpass1b
xoff5b ib5b slice_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xoff1b
xoff5c ib5c slice_c_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xoff1b

* Load vout with a MOS capacitor for each enabled gm1 slice. OTA4's loop crosses over at
* (2 gm1 / H) / C_vout, which the slices raise up to six times, towards OTA4's own mirror poles,
* and the extra capacitance holds the crossover down. A bank is on when its channel
* terminals sit at vss (inversion, about 2.3 pF) and nearly off at vdd (depletion).
xcvb slice_b_n vout slice_b_n vss sky130_fd_pr__nfet_01v8_lvt w=34 l=8 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 $ 272 um2 of gate, about 2.3 pF in inversion at vout's mid-rail bias
xcvc slice_c_n vout slice_c_n vss sky130_fd_pr__nfet_01v8_lvt w=34 l=8 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 $ as xcvb, on with slice c

* mode select
xdec mode_2 mode_1 mode_0 s1 s1_b s2 s2_b s3 s3_b s5 s5_b vdd vss mode_decoder
xsel t1 t2 t3 t5 vout s1 s1_b s2 s2_b s3 s3_b s5 s5_b vdd vss tap_selector

* vref reservoir, nine NMOS gate capacitors of 5.6 pF each at 0.9 V
xcref1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ 750 um2 of gate, l at the model's largest bin
xcref2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ as xcref1
xcref3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ as xcref1
xcref4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ as xcref1
xcref5 vss vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ as xcref1
xcref6 vss vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ as xcref1
xcref7 vss vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ as xcref1
xcref8 vss vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ as xcref1
xcref9 vss vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=20 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ as xcref1

* estimated wire loads
cw_iref iref vss 5f
cw_ifq ifq vss 5f
cw_if2 if2 vss 10f
cw_if3 if3 vss 10f
cw_ib1b ib1b vss 10f
cw_ib1c ib1c vss 10f
cw_ib5 ib5 vss 10f
cw_ib1 ib1 vss 20f
cw_iq5 iq5 vss 10f
cw_t1 t1 vss 15f
cw_t2 t2 vss 15f
cw_t3 t3 vss 15f
cw_t5 t5 vss 15f
cw_vout vout vss 20f
cw_vref vref vss 30f

* OTA5 and the outer gm1 slices are not drawn, so the 13 fF of inner wiring that the ota cell no longer carries goes on each output
cw_ota5 t5 vss 39f
cw_ota1 t1 vss 26f
.ends shiquad_core

.subckt shiquad vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 g_1 g_0 vdd vss

* filter, taps and bias
xfilter vin vref vout ib1 ib1b ib1c f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 vdd vss shiquad_core

* current-to-voltage converter, its segments on the gm1 slices' ib nodes
xota4 vref vout vout ib1 ib1b ib1c g_1 g_0 vdd vss iv_converter
.ends shiquad
