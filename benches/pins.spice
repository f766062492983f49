* Shiquad code pins

* code pins through kit inverters
xif0_6 f0_6n 0 0 vdd vdd f0_6 sky130_fd_sc_hd__inv_1
xif0_5 f0_5n 0 0 vdd vdd f0_5 sky130_fd_sc_hd__inv_1
xif0_4 f0_4n 0 0 vdd vdd f0_4 sky130_fd_sc_hd__inv_1
xif0_3 f0_3n 0 0 vdd vdd f0_3 sky130_fd_sc_hd__inv_1
xif0_2 f0_2n 0 0 vdd vdd f0_2 sky130_fd_sc_hd__inv_1
xif0_1 f0_1n 0 0 vdd vdd f0_1 sky130_fd_sc_hd__inv_1
xif0_0 f0_0n 0 0 vdd vdd f0_0 sky130_fd_sc_hd__inv_1
xiq_4 q_4n 0 0 vdd vdd q_4 sky130_fd_sc_hd__inv_1
xiq_3 q_3n 0 0 vdd vdd q_3 sky130_fd_sc_hd__inv_1
xiq_2 q_2n 0 0 vdd vdd q_2 sky130_fd_sc_hd__inv_1
xiq_1 q_1n 0 0 vdd vdd q_1 sky130_fd_sc_hd__inv_1
xiq_0 q_0n 0 0 vdd vdd q_0 sky130_fd_sc_hd__inv_1
xig_1 g_1n 0 0 vdd vdd g_1 sky130_fd_sc_hd__inv_1
xig_0 g_0n 0 0 vdd vdd g_0 sky130_fd_sc_hd__inv_1

* inverter inputs, low for a one bit
.param vhigh={vdd} gcode=2
vf0_6n f0_6n 0 {vhigh*(1-floor(f0code/64)+2*floor(f0code/128))}
vf0_5n f0_5n 0 {vhigh*(1-floor(f0code/32)+2*floor(f0code/64))}
vf0_4n f0_4n 0 {vhigh*(1-floor(f0code/16)+2*floor(f0code/32))}
vf0_3n f0_3n 0 {vhigh*(1-floor(f0code/8)+2*floor(f0code/16))}
vf0_2n f0_2n 0 {vhigh*(1-floor(f0code/4)+2*floor(f0code/8))}
vf0_1n f0_1n 0 {vhigh*(1-floor(f0code/2)+2*floor(f0code/4))}
vf0_0n f0_0n 0 {vhigh*(1-floor(f0code)+2*floor(f0code/2))}
vq_4n q_4n 0 {vhigh*(1-floor(qcode/16)+2*floor(qcode/32))}
vq_3n q_3n 0 {vhigh*(1-floor(qcode/8)+2*floor(qcode/16))}
vq_2n q_2n 0 {vhigh*(1-floor(qcode/4)+2*floor(qcode/8))}
vq_1n q_1n 0 {vhigh*(1-floor(qcode/2)+2*floor(qcode/4))}
vq_0n q_0n 0 {vhigh*(1-floor(qcode)+2*floor(qcode/2))}
vg_1n g_1n 0 {vhigh*(1-floor(gcode/2)+2*floor(gcode/4))}
vg_0n g_0n 0 {vhigh*(1-floor(gcode)+2*floor(gcode/2))}
