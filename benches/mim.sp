MIM unit capacitance
.param unit=28.9

Vdd vdd 0 {vdd}
Vtop top 0 dc {vdd/2} ac 1
XC top 0 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_unit_pf = abs(imag(i(vtop)))/(2*pi*1e6)*1e12
print c_unit_pf
.endc
.end
