OTA4 feedback transconductance by gain code, on the loop's first gm1 slice
.include ../cells/loop_core.spice
.include ../cells/iv_converter.spice
.include ../cells/tap_selector.spice

.param vcm={vdd/2} ibias=4u gcode=2 acin=1 acout=0 actap=0

Vdd vdd 0 {vdd}
Iib1 vdd ib1 {ibias}
Iib2 vdd ib2 {ibias}
Iib3 vdd ib3 {ibias}

* loop nodes held at vcm, with OTA1 driven from vin as the reference transconductance
Vvin vin 0 dc {vcm} ac {acin}
Vvref vref 0 dc {vcm}
Vv1 v1 0 dc {vcm}
Vv2 v2 0 dc {vcm}
Vt1 t1 0 dc {vcm}
Vt2 t2 0 dc {vcm}
Vt3 t3 0 dc {vcm}
XLOOP vin vref v1 v2 t1 t2 t3 ib1 ib2 ib3 vdd 0 loop_core

* OTA4 with segment a on ib1, as in the filter, and segments b and c held off, as at Q codes 0 to 7
Vinp inp 0 dc {vcm} ac {acin/2}
Vinn inn 0 dc {vcm} ac {acin/2} 180
Vo4 out 0 dc {vcm} ac {acout}
XDUT inp inn out ib1 0 0 g_1 g_0 vdd 0 iv_converter

* gain code pins
Vg1 g_1 0 {vdd*floor(gcode/2)}
Vg0 g_0 0 {vdd*(gcode-2*floor(gcode/2))}

* tap selector on the output with its t3 switch on, as in low-pass, and a test current into that tap
XSEL st1 st2 st3 st5 out 0 vdd 0 vdd vdd 0 0 vdd vdd 0 tap_selector
Itap 0 st3 dc 0 ac {actap}

.control
set num_threads=1

* Take the feedback transconductance against OTA1's out1 and its lag at 1.3 MHz
op
ac lin 1 1k 1k
let g4 = i(vo4)
let g1 = i(vv1)
set lowplot = $curplot
ac lin 1 1.3meg 1.3meg
let fb_ratio = abs({$lowplot}.g4)/abs({$lowplot}.g1)
let lag_deg = (cph({$lowplot}.g4) - cph(i(vo4)))*180/pi
print fb_ratio lag_deg

* Drive the output alone for its resistance and capacitance
alterparam acin=0
alterparam acout=1
reset
ac lin 1 1meg 1meg
let rout_mohm = 1/abs(real(i(vo4)))/1e6
let cout_ff = abs(imag(i(vo4)))/(2*pi*1e6)*1e15
print rout_mohm cout_ff

* Take the on-resistance of the t3 switch from the test current
alterparam acout=0
alterparam actap=1
reset
ac lin 1 1k 1k
let switch_kohm = abs(real(v(st3)))/1e3
print switch_kohm
.endc
.end
