Shiquad low-pass output noise at nominal codes
.include harness.spice
.param f0code=31 qcode=7

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig mid dc 0 ac 1

* mode 0, low-pass
vmode_2n mode_2n 0 {vdd}
vmode_1n mode_1n 0 {vdd}
vmode_0n mode_0n 0 {vdd}

.control
set num_threads=1

op
let idd_op_ua = -i(vdd)*1e6
print idd_op_ua

* one summary point per frequency keeps every device's share
noise v(vout) vsig dec 40 10k 5meg 1
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
echo "contributions follow"
print all
.endc
.end
