Shiquad band-pass response at nominal codes
.include harness.spice
.param f0code=31 qcode=7

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig mid dc 0 ac 1

* mode 1, band-pass
vmode_2n mode_2n 0 {vdd}
vmode_1n mode_1n 0 {vdd}
vmode_0n mode_0n 0 0

.control
set num_threads=1

* bias must be live before the sweep
op
let idd_op_ua = -i(vdd)*1e6
print idd_op_ua

ac dec 400 100k 10meg
meas ac pk max vm(vout)
let th = pk/sqrt(2)
meas ac fl when vm(vout)=$&th rise=1
meas ac fh when vm(vout)=$&th fall=1
let f0_mhz = sqrt(fl*fh)/1e6
let q = sqrt(fl*fh)/(fh-fl)
let peak_db = 20*log10(pk)
print f0_mhz
print q
print peak_db
.endc
.end
