Loop core bench: band-pass v1, low-pass v2
.include ../cells/ota.spice
.include ../cells/loop_core.spice

.param vcm={vdd/2}

Vdd vdd 0 {vdd}
Vmid mid 0 dc {vcm}

* Drive vin through 1 kOhm and vref through 10 kOhm with 50 pF
Vsig sig 0 dc {vcm} ac 1
Rin sig vin 1k
Rref mid vref 10k
Cref vref 0 50p

* Bias each OTA with 4 uA (code 31) and hold the taps at vdd/2
Iib1 vdd ib1 4u
Iib2 vdd ib2 4u
Iib3 vdd ib3 4u
Vt1 t1 0 dc {vcm}
Vt2 t2 0 dc {vcm}
Vt3 t3 0 dc {vcm}

XDUT vin vref v1 v2 t1 t2 t3 ib1 ib2 ib3 vdd 0 loop_core

.control
set num_threads=1

* Check the bias, then take the offsets from vref
op
* Device probes are lost in the extracted netlist, so the bias is checked by the supply current.
let idd_ua = -i(vdd)*1e6
echo "loop supply $&idd_ua uA"
let v1_dc_mv = (v(v1) - v(vref))*1e3
let v2_dc_mv = (v(v2) - v(vref))*1e3
print v1_dc_mv v2_dc_mv

* Find the band-pass peak and its -3 dB points
ac dec 400 10k 100meg
let gain_v1 = db(v(v1))
let bp_peak_db = vecmax(gain_v1)
let fl = 0
let fh = 0
meas ac fl when gain_v1=bp_peak_db-3.0103 rise=1
meas ac fh when gain_v1=bp_peak_db-3.0103 fall=1
let f0_mhz = 0
let q = 0
if fl > 0 & fh > fl
  let f0_mhz = sqrt(fl*fh)/1e6
  let q = sqrt(fl*fh)/(fh - fl)
end
print f0_mhz q bp_peak_db

* Take the low-pass gain at 10 kHz
let lp_dc_db = db(v(v2)[0])
print lp_dc_db
.endc
.end
