Shiquad low-pass THD, 100 mVpp at 200 kHz
.include harness.spice
.param f0code=31 qcode=7 ftone=200k vpp=100m

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig mid dc 0 sin(0 {vpp/2} {ftone})

* mode 0, low-pass
vmode_2n mode_2n 0 {vdd}
vmode_1n mode_1n 0 {vdd}
vmode_0n mode_0n 0 {vdd}

.control
set num_threads=1

* settle 6 periods, then analyse 4
tran 2n 50u 0 2n
let vo = v(vout) - v(vref)
let wt = 2*pi*200e3*time

* Fourier terms of harmonics 1 to 6
let power = 0
let k = 1
while k <= 6
  let vs = vo*sin(k*wt)
  let vc = vo*cos(k*wt)
  meas tran hs integ vs from=30u to=50u
  meas tran hc integ vc from=30u to=50u
  let amp2 = hs^2 + hc^2
  if k = 1
    let fund = amp2
  else
    let power = power + amp2
  end
  let k = k + 1
end

let thd_dbc = 10*log10(power/fund)
let fund_mv = sqrt(fund)*2/20e-6*1e3
print thd_dbc
print fund_mv
.endc
.end
