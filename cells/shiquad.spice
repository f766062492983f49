* Shiquad analog top
.include ota.spice
.include loop_core.spice
.include tap_selector.spice
.include mode_decoder.spice
.include bias_cgm.spice
.include dac_f0.spice
.include dac_q.spice

.subckt shiquad_core vin vref vout if4 f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 vdd vss

* bias and code DACs
xbias iref vdd vss bias_cgm
xdacf iref f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 if2 if3 if4 ifq vdd vss dac_f0
xdacq ifq q_4 q_3 q_2 q_1 q_0 iq1 iq5 vdd vss dac_q

* integrator loop
xcore vin vref v1 v2 t1 t2 t3 iq1 if2 if3 vdd vss loop_core

* all-pass replica of gm1
xota5 vref v1 vss t5 iq5 vdd vss ota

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
cw_if4 if4 vss 10f
cw_iq1 iq1 vss 10f
cw_iq5 iq5 vss 10f
cw_t1 t1 vss 15f
cw_t2 t2 vss 15f
cw_t3 t3 vss 15f
cw_t5 t5 vss 15f
cw_vout vout vss 20f
cw_vref vref vss 30f

* OTA5 is not drawn, so the 13 fF of its inner wiring that the ota cell no longer carries is put on its output
cw_ota5 t5 vss 13f
.ends shiquad_core

.subckt shiquad vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 vdd vss

* filter, taps and bias
xfilter vin vref vout if4 f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 vdd vss shiquad_core

* current-to-voltage converter
xota4 vref vout vss vout if4 vdd vss ota

* OTA4 is not drawn either: its inner wiring goes on vout
cw_ota4 vout vss 13f
.ends shiquad
