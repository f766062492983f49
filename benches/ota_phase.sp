OTA phase at the loop's load, drawn or schematic
.include ../cells/ota.spice

.param vcm={vdd/2} dip=0 ibias=4u acin=1 acout=0 vdiff=0 fsig=100k park=0

Vdd vdd 0 {vdd}
Iib vdd ib {ibias}
Vinp inp 0 dc {vcm-dip} ac {acin/2} sin({vcm-dip} {vdiff/2} {fsig})
Vinn inn 0 dc {vcm-dip} ac {acin/2} 180 sin({vcm-dip} {-vdiff/2} {fsig})

* Hold the outputs at vdd/2 and read their currents (park=1 puts out2 at vss)
Vo1 out1 0 dc {vcm} ac {acout}
Vo2 out2 0 dc {vcm*(1-park)}
Hsense sense 0 Vo1 1

XDUT inp inn out1 out2 ib vdd 0 ota

.control
set num_threads=1

* Measure the out1 transconductance and its phase lag at 1.3 MHz
op
ac lin 1 1k 1k
let out1_low = i(vo1)
set lowplot = $curplot
ac lin 1 1.3meg 1.3meg
let gm_us = abs({$lowplot}.out1_low)*1e6
let phase_deg = (cph({$lowplot}.out1_low) - cph(i(vo1)))*180/pi
print gm_us phase_deg

* Repeat with out2 parked at vss
alterparam park=1
reset
ac lin 1 1k 1k
let out1_low = i(vo1)
set lowplot = $curplot
ac lin 1 1.3meg 1.3meg
let parked_phase_deg = (cph({$lowplot}.out1_low) - cph(i(vo1)))*180/pi
print parked_phase_deg
.endc
.end
