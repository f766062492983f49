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
save i(vmaster) @m.xdut.xota4.xmt.msky130_fd_pr__nfet_01v8[id]

* lowest trimmed f0 code over the corners tt, ss_cold and ff_hot
set trim_code = 8

* live operating point, code 31
op
let iref_op_ua = i(vmaster)*1e6
let tail31_op_ua = @m.xdut.xota4.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
set iref_op_text = "$&iref_op_ua"
set tail31_op_text = "$&tail31_op_ua"
print iref_op_ua tail31_op_ua

* ramp at code 31
tran 10n 30u
let tail = @m.xdut.xota4.xmt.msky130_fd_pr__nfet_01v8[id]
meas tran iref_final avg i(vmaster) from=29u to=30u
meas tran tail31_final avg tail from=29u to=30u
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

* OTA4 tail current, which follows the f0 DAC and the master current
let tail31_us = 1000
let tail31_live_pct = 100*abs(tail31_final*1e6 - $tail31_op_text)/$tail31_op_text
if tail31_live_pct lt 2
  let dev = abs(tail - tail31_final)/abs(tail31_final)
  meas tran t_tail31 when dev=0.02 cross=last
  let tail31_us = t_tail31*1e6
end
print tail31_live_pct tail31_us
set tail31_text = "$&tail31_us"

* again at the lowest trimmed code
alterparam f0code=$trim_code
reset
save i(vmaster) @m.xdut.xota4.xmt.msky130_fd_pr__nfet_01v8[id]
op
let tail_trim_op_ua = @m.xdut.xota4.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
set tail_trim_op_text = "$&tail_trim_op_ua"
print tail_trim_op_ua
tran 10n 30u
let tail_trim = @m.xdut.xota4.xmt.msky130_fd_pr__nfet_01v8[id]
meas tran tail_trim_final avg tail_trim from=29u to=30u
let tail_trim_us = 1000
let tail_trim_live_pct = 100*abs(tail_trim_final*1e6 - $tail_trim_op_text)/$tail_trim_op_text
if tail_trim_live_pct lt 2
  let dev = abs(tail_trim - tail_trim_final)/abs(tail_trim_final)
  meas tran t_tail_trim when dev=0.02 cross=last
  let tail_trim_us = t_tail_trim*1e6
end
print tail_trim_live_pct tail_trim_us

let settle_us = max($tail31_text, tail_trim_us)
print settle_us
.endc
.end
