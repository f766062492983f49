Bias start-up from a supply ramp
.include ../cells/bias_cgm.spice
.include ../cells/dac_f0.spice

* supply and code 31, ramped together in 1 us
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vb6 f0_6 0 dc 0 pwl(0 0 1u 0)
Vb5 f0_5 0 dc 0 pwl(0 0 1u 0)
Vb4 f0_4 0 dc {vdd} pwl(0 0 1u {vdd})
Vb3 f0_3 0 dc {vdd} pwl(0 0 1u {vdd})
Vb2 f0_2 0 dc {vdd} pwl(0 0 1u {vdd})
Vb1 f0_1 0 dc {vdd} pwl(0 0 1u {vdd})
Vb0 f0_0 0 dc {vdd} pwl(0 0 1u {vdd})

* bias into the DAC input through an ammeter
Xbias iref vdd 0 bias_cgm
Vmeas iref iref_dac 0
Xdac iref_dac f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 if2 if3 if4 ifq vdd 0 dac_f0

* loads at half the supply
Vl2 if2 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
Vl3 if3 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
Vl4 if4 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
Vlq ifq 0 dc {vdd/2} pwl(0 0 1u {vdd/2})

.control
set num_threads=1
save i(vmeas)

* live current at full supply
op
let iref_op = i(vmeas)*1e6
set iref_op_text = "$&iref_op"

* ramp from 0 V
tran 10n 30u
let iref_op_ua = $iref_op_text
print iref_op_ua
meas tran iref_final avg i(vmeas) from=29u to=30u
let iref_ua = iref_final*1e6
print iref_ua
let live_err_pct = 100*abs(iref_ua - iref_op_ua)/max(abs(iref_op_ua), 1e-6)
print live_err_pct

* Time the 2% band only for a live reference. A start-up that leaves the loop at zero
* current is steady too, so a dead or wrong state is reported as a 1000 us failure.
let settle_us = 1000
if (iref_op_ua gt 5) and (iref_op_ua lt 20) and (live_err_pct lt 2)
  let dev = abs(i(vmeas) - iref_final)/iref_final
  meas tran t_band when dev=0.02 cross=last
  let settle_us = t_band*1e6
end
print settle_us
.endc
.end
