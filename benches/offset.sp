Shiquad low-pass output offset at nominal codes
.include harness.spice
.param f0code=31 qcode=7

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig mid dc 0

* mode 0, low-pass
vmode_2n mode_2n 0 {vdd}
vmode_1n mode_1n 0 {vdd}
vmode_0n mode_0n 0 {vdd}

.control
set num_threads=1

* check the bias, then read vout against the mid-rail source
op
let idd_op_ua = -i(vdd)*1e6
print idd_op_ua
let lp_offset_mv = abs(v(vout) - v(mid))*1e3
print lp_offset_mv
.endc
.end
