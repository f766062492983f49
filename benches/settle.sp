Shiquad settling after f0 code and mode changes
.include ../cells/shiquad.spice
.param f0code=31 qcode=7 lowcode=8 highcode=54 hold=20u

* device under test
xdut vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 vdd 0 shiquad

* source impedances and load
Rin sig vin 1k
Rref mid vref 10k
Cload vout 0 2p

* supplies and a 50 mV tone at 2 MHz
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig mid dc 0 sin(0 50m 2meg)

* inverter input for one bit of a code, low for a one bit
.func pinlow(code, bit) {vdd*(1 - floor(code/pow(2,bit)) + 2*floor(code/pow(2,bit+1)))}

* one pin through a kit inverter, code c0 first and then c1 to c6 at one hold apart, 1 ns edges
.subckt pin_drive pin vdd bit=0 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0
xinv in 0 0 vdd vdd pin sky130_fd_sc_hd__inv_1
vin in 0 pwl(0 {pinlow(c0,bit)}
+ {hold} {pinlow(c0,bit)} {hold+1n} {pinlow(c1,bit)}
+ {2*hold} {pinlow(c1,bit)} {2*hold+1n} {pinlow(c2,bit)}
+ {3*hold} {pinlow(c2,bit)} {3*hold+1n} {pinlow(c3,bit)}
+ {4*hold} {pinlow(c3,bit)} {4*hold+1n} {pinlow(c4,bit)}
+ {5*hold} {pinlow(c4,bit)} {5*hold+1n} {pinlow(c5,bit)}
+ {6*hold} {pinlow(c5,bit)} {6*hold+1n} {pinlow(c6,bit)})
.ends pin_drive

* f0 code 31, then down to the lowest trimmed code and back, then up to the highest and back
xf0_6 f0_6 vdd pin_drive bit=6 c0={f0code} c1={lowcode} c2={f0code} c3={highcode} c4={f0code} c5={f0code} c6={f0code}
xf0_5 f0_5 vdd pin_drive bit=5 c0={f0code} c1={lowcode} c2={f0code} c3={highcode} c4={f0code} c5={f0code} c6={f0code}
xf0_4 f0_4 vdd pin_drive bit=4 c0={f0code} c1={lowcode} c2={f0code} c3={highcode} c4={f0code} c5={f0code} c6={f0code}
xf0_3 f0_3 vdd pin_drive bit=3 c0={f0code} c1={lowcode} c2={f0code} c3={highcode} c4={f0code} c5={f0code} c6={f0code}
xf0_2 f0_2 vdd pin_drive bit=2 c0={f0code} c1={lowcode} c2={f0code} c3={highcode} c4={f0code} c5={f0code} c6={f0code}
xf0_1 f0_1 vdd pin_drive bit=1 c0={f0code} c1={lowcode} c2={f0code} c3={highcode} c4={f0code} c5={f0code} c6={f0code}
xf0_0 f0_0 vdd pin_drive bit=0 c0={f0code} c1={lowcode} c2={f0code} c3={highcode} c4={f0code} c5={f0code} c6={f0code}

* Q code held
xq_4 q_4 vdd pin_drive bit=4 c0={qcode} c1={qcode} c2={qcode} c3={qcode} c4={qcode} c5={qcode} c6={qcode}
xq_3 q_3 vdd pin_drive bit=3 c0={qcode} c1={qcode} c2={qcode} c3={qcode} c4={qcode} c5={qcode} c6={qcode}
xq_2 q_2 vdd pin_drive bit=2 c0={qcode} c1={qcode} c2={qcode} c3={qcode} c4={qcode} c5={qcode} c6={qcode}
xq_1 q_1 vdd pin_drive bit=1 c0={qcode} c1={qcode} c2={qcode} c3={qcode} c4={qcode} c5={qcode} c6={qcode}
xq_0 q_0 vdd pin_drive bit=0 c0={qcode} c1={qcode} c2={qcode} c3={qcode} c4={qcode} c5={qcode} c6={qcode}

* band-pass (mode 1), low-pass (mode 0) for the sixth hold, band-pass again
xmode_2 mode_2 vdd pin_drive bit=2 c0=1 c1=1 c2=1 c3=1 c4=1 c5=0 c6=1
xmode_1 mode_1 vdd pin_drive bit=1 c0=1 c1=1 c2=1 c3=1 c4=1 c5=0 c6=1
xmode_0 mode_0 vdd pin_drive bit=0 c0=1 c1=1 c2=1 c3=1 c4=1 c5=0 c6=1

* The control block reads the hold time from this node, so that a sweep of hold moves the windows with the edges.
Vhold hold 0 {hold}

.control
set num_threads=1
save v(vout) v(vref) v(hold)

* run seven holds, the first settling from the operating point
op
let tstop = 7*v(hold)
tran 5n $&tstop 0 5n

* resample on the 5 ns grid, 100 points to a tone period
linearize v(vout) v(vref) v(hold)
let hold = v(hold)[0]
let period = 500n
let n = 100
let dt = time[1] - time[0]

* A grid that does not fit the period whole leaves a ripple at twice the tone on the level.
if abs(n*dt/period - 1) gt 1e-6
  echo Error: the resampled step $&dt does not divide the tone period
end

* demodulate vout against the tone
let vo = v(vout) - v(vref)
let wt = 2*pi*2e6*time

* Slide a one-period window by one point at a time. The level env[j] belongs to the window's centre, point j + n/2.
let si = integ(vo*sin(wt))
let ci = integ(vo*cos(wt))
let last = length(vo) - 1
let upper = last - n
let ws = si[$&n,$&last] - si[0,$&upper]
let wc = ci[$&n,$&last] - ci[0,$&upper]
let env = 2/period*sqrt(ws^2 + wc^2)
let index = vector(length(env))

* hold in points, and the last 2 us of each hold for its final level
let hold_points = floor(hold/dt + 0.5)
let tail_points = 400

* final level of the first hold
let stop = hold_points - n
let lower = stop - tail_points
let final = mean(env[$&lower,$&stop])
let tone_start_mv = final*1e3
print tone_start_mv
if tone_start_mv lt 1
  echo Error: no tone reaches vout
end

let settle_f0_us = 0
let settle_mode_us = 0
let k = 1
foreach step f0_down f0_back f0_up f0_up_back mode_lp mode_bp
  let before = final

  * windows centred from the edge to the last one that ends before the next edge
  let start = k*hold_points - n/2
  let stop = (k + 1)*hold_points - n
  let lower = stop - tail_points
  let final = mean(env[$&lower,$&stop])
  let level_mv = final*1e3
  echo tone_{$step}_mv = $&level_mv

  * A step under 10% in tone level cannot be timed against a 2% band.
  if abs(final/before - 1) lt 0.1
    echo Error: the tone level changes by less than 10% at step $step
  end

  * last centre outside the 2% band
  let outside = abs(env[$&start,$&stop]/final - 1) gt 0.02
  let span = stop - start
  let last_out = vecmax(outside*index[0,$&span])
  let settle = (last_out + 1)*dt*1e6
  echo settle_{$step}_us = $&settle
  if last_out ge span - tail_points
    echo Error: step $step has not settled within its hold
  end

  * check that the level before the final span already agrees within 0.5%
  let earlier_stop = lower - 1
  let earlier_start = lower - tail_points
  let earlier = mean(env[$&earlier_start,$&earlier_stop])
  if abs(earlier/final - 1) gt 0.005
    echo Error: the tone level still drifts at the end of the hold after step $step
  end

  if k le 4
    let settle_f0_us = max(settle_f0_us, settle)
  else
    let settle_mode_us = max(settle_mode_us, settle)
  end
  let k = k + 1
end

let settle_us = max(settle_f0_us, settle_mode_us)
print settle_f0_us
print settle_mode_us
print settle_us
.endc
.end
