* small test netlist
* Cells with no devices in the kit's netlist (fill, tap) are left out: 1 sky130_fd_sc_hd__tapvpwrvgnd_1, 1 sky130_fd_sc_hd__fill_2.
* Pins left open: _5_ X.

.subckt small_gates clk en d_1 d_0 q_1 q_0 vdd vss
x_3_ q_0 d_0 en vss vss vdd vdd _0_ sky130_fd_sc_hd__mux2_1
x_4_ d_1 vdd vss vss vdd vdd mid_1 sky130_fd_sc_hd__and2_1
x_5_ vss d_0 vss vss vdd vdd _5__X sky130_fd_sc_hd__and2_1
xPHY_2 vss vss vdd vdd sky130_fd_sc_hd__decap_3
xq_0___DFF_P_ clk _0_ vss vss vdd vdd q_0 sky130_fd_sc_hd__dfxtp_1
xq_1___DFF_P_ clk mid_1 vss vss vdd vdd q_1 sky130_fd_sc_hd__dfxtp_1
.ends small_gates
