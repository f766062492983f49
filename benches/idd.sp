Shiquad supply current, five modes from a supply ramp
.include harness.spice
.param f0code=31 qcode=7

* 1 us ramp from 0 V; dc values give the live operating point
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vmid mid 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
Vsig sig mid dc 0

* modes 1, 0, 2, 3 and 4, held until 30, 40, 50, 60 and 70 us, 1 ns edges
vmode_2n mode_2n 0 dc {vdd} pwl(0 0 1u {vdd} 60u {vdd} 60.001u 0)
vmode_1n mode_1n 0 dc {vdd} pwl(0 0 1u {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd})
vmode_0n mode_0n 0 dc 0 pwl(0 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd})

.control
set num_threads=1

* live operating point in mode 1
op
let idd_op_ua = -i(vdd)*1e6
print idd_op_ua
set idd_op = "$&idd_op_ua"

tran 10n 70u
let isup = -i(vdd)*1e6
meas tran ibp avg isup from=25u to=30u
meas tran ilp avg isup from=35u to=40u
meas tran ihp avg isup from=45u to=50u
meas tran ibs avg isup from=55u to=60u
meas tran iap avg isup from=65u to=70u
compose windows values $&ibp $&ilp $&ihp $&ibs $&iap
let worst = vecmax(windows)

* a bias that stayed at zero draws little, so compare the band-pass window with the live point
let live_err_pct = abs(ibp - $idd_op)/$idd_op*100
let idd_ua = worst
if live_err_pct > 5
  echo "supply current after the ramp differs from the live operating point"
  let idd_ua = 1e4
end
print live_err_pct
print idd_ua
.endc
.end
