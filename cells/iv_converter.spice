* Current-to-voltage converter, OTA4
.include ota_iv.spice

.subckt iv_converter inp inn out bias_a bias_b bias_c g_1 g_0 vdd vss

* Decode the gain code into feedback groups B (codes 0 to 2), C (0 and 1) and D (0)
Xenb g_1 g_0 vss vss vdd vdd en_b sky130_fd_sc_hd__nand2_1
Xenbn en_b vss vss vdd vdd en_b_n sky130_fd_sc_hd__inv_1
Xenc g_1 vss vss vdd vdd en_c sky130_fd_sc_hd__inv_1
Xencn en_c vss vss vdd vdd en_c_n sky130_fd_sc_hd__inv_1
Xend g_1 g_0 vss vss vdd vdd en_d sky130_fd_sc_hd__nor2_1
Xendn en_d vss vss vdd vdd en_d_n sky130_fd_sc_hd__inv_1

* One segment for each gm1 slice, each on that slice's ib node
Xsega inp inn out bias_a en_b en_b_n en_c en_c_n en_d en_d_n vdd vss ota_iv
Xsegb inp inn out bias_b en_b en_b_n en_c en_c_n en_d en_d_n vdd vss ota_iv
Xsegc inp inn out bias_c en_b en_b_n en_c en_c_n en_d en_d_n vdd vss ota_iv

* Estimate wire loads
Cwout out vss 10f $ output bus past three segments
Cwen en_b vss 3f
Cwenc en_c vss 3f
Cwend en_d vss 3f
.ends iv_converter
