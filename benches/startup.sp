Filter start-up from a supply ramp
.include harness.spice
.param f0code=31 qcode=7

* supply ramped in 1 us, band-pass mode
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vmid mid 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
Vsig sig mid dc 0
vmode_2n mode_2n 0 dc {vdd} pwl(0 0 1u {vdd})
vmode_1n mode_1n 0 dc {vdd} pwl(0 0 1u {vdd})
vmode_0n mode_0n 0 dc 0

* second reference into a diode load, for the master current
Xmaster iref_master vdd 0 bias_cgm
Vmaster iref_master master_load 0
XLM master_load master_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ as the f0 DAC's input diode

.control
set num_threads=1
save i(vdd) i(vmaster)

* live operating point, code 31
op
let iref_op_ua = i(vmaster)*1e6
let idd_op_ua = -i(vdd)*1e6
set iref_op_text = "$&iref_op_ua"
set idd31_text = "$&idd_op_ua"
print iref_op_ua idd_op_ua

* ramp at code 31
tran 10n 30u
meas tran iref_final avg i(vmaster) from=29u to=30u
meas tran idd_final avg i(vdd) from=29u to=30u
let iref_op_ua = $iref_op_text
let iref_ua = iref_final*1e6
let live_err_pct = 100*abs(iref_ua - iref_op_ua)/max(abs(iref_op_ua), 1e-6)
print iref_ua live_err_pct

* A start-up that stays dead is steady too, so time the 2% band only for a live state.
let master_settle_us = 1000
if (iref_op_ua gt 5) and (iref_op_ua lt 20) and (live_err_pct lt 2)
  let dev = abs(i(vmaster) - iref_final)/abs(iref_final)
  meas tran t_master when dev=0.02 cross=last
  let master_settle_us = t_master*1e6
end
print master_settle_us

* supply current of the whole filter, which carries every OTA tail
let settle31_us = 1000
let idd_live31_pct = 100*abs(-idd_final*1e6 - $idd31_text)/$idd31_text
if idd_live31_pct lt 2
  let dev = abs(i(vdd) - idd_final)/abs(idd_final)
  meas tran t_idd31 when dev=0.02 cross=last
  let settle31_us = t_idd31*1e6
end
print idd_live31_pct settle31_us
set settle31_text = "$&settle31_us"

* again at code 20, the lowest trimmed code
alterparam f0code=20
reset
op
let idd_op20_ua = -i(vdd)*1e6
set idd20_text = "$&idd_op20_ua"
print idd_op20_ua
tran 10n 30u
meas tran idd_final20 avg i(vdd) from=29u to=30u
let settle20_us = 1000
let idd_live20_pct = 100*abs(-idd_final20*1e6 - $idd20_text)/$idd20_text
if idd_live20_pct lt 2
  let dev = abs(i(vdd) - idd_final20)/abs(idd_final20)
  meas tran t_idd20 when dev=0.02 cross=last
  let settle20_us = t_idd20*1e6
end
print idd_live20_pct settle20_us

let settle_us = max($settle31_text, settle20_us)
print settle_us
.endc
.end
