Shiquad band-stop notch depth at nominal codes
.include harness.spice
.param f0code=31 qcode=7

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig mid dc 0 ac 1

* mode 3, band-stop
vmode_2n mode_2n 0 {vdd}
vmode_1n mode_1n 0 0
vmode_0n mode_0n 0 0

.control
set num_threads=1

op
let idd_op_ua = -i(vdd)*1e6
print idd_op_ua

* fine sweep so the sampled minimum sits within 0.1% of the notch
ac dec 2000 10k 10meg
meas ac glow find vm(vout) at=10k
meas ac gmin min vm(vout) from=300k to=3meg
let notch_db = 20*log10(glow/gmin)
let lowf_db = 20*log10(glow)
print notch_db
print lowf_db
.endc
.end
