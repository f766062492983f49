* Shiquad testbench harness
.include ../cells/shiquad.spice

* device under test
xdut vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 g_1 g_0 vdd 0 shiquad

* source impedances and load
Rin sig vin 1k
Rref mid vref 10k
Cload vout 0 2p

.include pins.spice

* mode pins through kit inverters
ximode_2 mode_2n 0 0 vdd vdd mode_2 sky130_fd_sc_hd__inv_1
ximode_1 mode_1n 0 0 vdd vdd mode_1 sky130_fd_sc_hd__inv_1
ximode_0 mode_0n 0 0 vdd vdd mode_0 sky130_fd_sc_hd__inv_1
