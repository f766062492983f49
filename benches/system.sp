Shiquad whole-circuit transient, five modes from a supply ramp
.include harness.spice
.param f0code=31 qcode=7

* 1 us ramp from 0 V, 50 mV tone at 600 kHz throughout
Vdd vdd 0 pwl(0 0 1u {vdd})
Vmid mid 0 pwl(0 0 1u {vdd/2})
Vsig sig mid dc 0 sin(0 50m 600k)

* modes 1, 0, 2, 3, 4: BP to 25 us, then 10 us each, 1 ns edges
vmode_2n mode_2n 0 pwl(0 0 1u {vdd} 55u {vdd} 55.001u 0)
vmode_1n mode_1n 0 pwl(0 0 1u {vdd} 35u {vdd} 35.001u 0 55u 0 55.001u {vdd})
vmode_0n mode_0n 0 pwl(0 0 25u 0 25.001u {vdd} 45u {vdd} 45.001u 0 55u 0 55.001u {vdd})

.control
set num_threads=1
tran 5n 65u 0 5n

* in-phase and quadrature parts of input and output
let wt = 2*pi*600e3*time
let vi = v(vin) - v(vref)
let vo = v(vout) - v(vref)
let is = vi*sin(wt)
let ic = vi*cos(wt)
let os = vo*sin(wt)
let oc = vo*cos(wt)

* expected gains at 0.6 f0 and Q = 1, in window order BP LP HP BS AP
let exp_re = vector(5)
let exp_im = vector(5)
let exp_re[0] = 0.4680
let exp_im[0] = 0.4992
let exp_re[1] = -0.8319
let exp_im[1] = 0.7799
let exp_re[2] = -0.2995
let exp_im[2] = 0.2808
let exp_re[3] = 0.5324
let exp_im[3] = -0.4992
let exp_re[4] = 0.0644
let exp_im[4] = -0.9979
compose start values 20u 30u 40u 50u 60u
* 0.3 is under half of 0.68, the least distance between two modes' gains here, so no other mode can pass
let tolerance = 0.3
let modes_ok = 0
let n = 0
foreach mode bp lp hp bs ap
  let t1 = start[$&n]
  let t2 = start[$&n] + 5u
  meas tran pis integ is from=$&t1 to=$&t2
  meas tran pic integ ic from=$&t1 to=$&t2
  meas tran pos integ os from=$&t1 to=$&t2
  meas tran poc integ oc from=$&t1 to=$&t2
  let den = pis^2 + pic^2
  let g_re = (pos*pis + poc*pic)/den
  let g_im = (poc*pis - pos*pic)/den
  let err = sqrt((g_re - exp_re[$&n])^2 + (g_im - exp_im[$&n])^2)
  echo "$mode gain $&g_re $&g_im error $&err"
  if err < tolerance
    let modes_ok = modes_ok + 1
  end
  let n = n + 1
end
print modes_ok
.endc
.end
