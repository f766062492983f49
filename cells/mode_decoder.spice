* Filter mode decoder
.subckt mode_decoder mode_2 mode_1 mode_0 s1 s1_b s2 s2_b s3 s3_b s5 s5_b vdd vss

* Decode all-pass (code 4) for s5
Xlowzero mode_1 mode_0 vss vss vdd vdd low_zero sky130_fd_sc_hd__nor2_1
Xs5b mode_2 low_zero vss vss vdd vdd s5_b sky130_fd_sc_hd__nand2_1
Xs5 s5_b vss vss vdd vdd s5 sky130_fd_sc_hd__inv_1

* Decode high-pass, band-stop and all-pass (codes 2 to 4) for s1
Xmode2b mode_2 vss vss vdd vdd mode_2_b sky130_fd_sc_hd__inv_1
Xs1b mode_2_b mode_1 s5 vss vss vdd vdd s1_b sky130_fd_sc_hd__a21oi_1
Xs1 s1_b vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1

* Decode low-pass and high-pass (codes 0 and 2) for s3
Xs3 mode_2 mode_0 vss vss vdd vdd s3 sky130_fd_sc_hd__nor2_1
Xs3b s3 vss vss vdd vdd s3_b sky130_fd_sc_hd__inv_1

* Select band-pass whenever neither s1 nor s3 is set (codes 1, 5, 6, 7)
Xs2 s1 s3 vss vss vdd vdd s2 sky130_fd_sc_hd__nor2_1
Xs2b s2 vss vss vdd vdd s2_b sky130_fd_sc_hd__inv_1

* Estimate wire loads
Cwlowzero low_zero vss 2f $ wire estimate
Cwmode2b mode_2_b vss 2f $ wire estimate
.ends mode_decoder
