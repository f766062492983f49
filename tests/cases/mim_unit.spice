* MIM unit for the reader tests, written by hand
.subckt other top bot
C9 top bot 1p
.ends

.subckt mim_unit top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=20
+ w=10
C0 bot top 70f
C1 top bot 0.004p
C2 top VSUBS 2.9f
C3 bot VSUBS 5.9f
.ends
