Shiquad settling after code and mode changes
.include ../cells/shiquad.spice
.param f0code=31 qcode=7 lowcode=8 highcode=54 bit6code=64 qbcode=15 qccode=16 hold=20u short=8u

* device under test
xdut vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 g_1 g_0 vdd 0 shiquad

* source impedances and load
Rin sig vin 1k
Rref mid vref 10k
Cload vout 0 2p

* supplies
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* start of hold k: holds 7 to 15 are short, since the mode and gain steps settle within a microsecond
.func edge(k) {hold*min(k,7) + short*min(max(k-7,0),9) + hold*max(k-16,0)}

* A Q step changes the level most near f0, and even there by only about 10%, so the tone drops from 2 MHz to 1 MHz,
* inside the corners' span of f0 at code 31, for the Q steps. The switch falls on a whole microsecond, where both tones cross zero.
Btone tone 0 V = time < {edge(15)} ? 2 : 1
Bsig sig mid V = 50m*sin(2*pi*1e6*v(tone)*time)

* inverter input for one bit of a code, low for a one bit
.func pinlow(code, bit) {vdd*(1 - floor(code/pow(2,bit)) + 2*floor(code/pow(2,bit+1)))}

* code of each word in hold k: word 0 is f0, 1 is Q, 2 is mode and 3 is gain
.func code(word, k) {
+ word == 0 ? (k == 1 ? lowcode : k == 3 ? highcode : k == 5 ? bit6code : f0code) :
+ word == 1 ? (k == 16 || k == 18 ? qbcode : k == 17 ? qccode : qcode) :
+ word == 2 ? (k == 7 ? 0 : k == 9 ? 4 : 1) :
+ (k == 11 ? 3 : k == 12 ? 1 : k == 13 ? 0 : 2)}

* one pin through a kit inverter, its code changing at each hold with 1 ns edges
.subckt pin_drive pin vdd word=0 bit=0
xinv in 0 0 vdd vdd pin sky130_fd_sc_hd__inv_1
vin in 0 pwl(0 {pinlow(code(word,0),bit)}
+ {edge(1)} {pinlow(code(word,0),bit)} {edge(1)+1n} {pinlow(code(word,1),bit)}
+ {edge(2)} {pinlow(code(word,1),bit)} {edge(2)+1n} {pinlow(code(word,2),bit)}
+ {edge(3)} {pinlow(code(word,2),bit)} {edge(3)+1n} {pinlow(code(word,3),bit)}
+ {edge(4)} {pinlow(code(word,3),bit)} {edge(4)+1n} {pinlow(code(word,4),bit)}
+ {edge(5)} {pinlow(code(word,4),bit)} {edge(5)+1n} {pinlow(code(word,5),bit)}
+ {edge(6)} {pinlow(code(word,5),bit)} {edge(6)+1n} {pinlow(code(word,6),bit)}
+ {edge(7)} {pinlow(code(word,6),bit)} {edge(7)+1n} {pinlow(code(word,7),bit)}
+ {edge(8)} {pinlow(code(word,7),bit)} {edge(8)+1n} {pinlow(code(word,8),bit)}
+ {edge(9)} {pinlow(code(word,8),bit)} {edge(9)+1n} {pinlow(code(word,9),bit)}
+ {edge(10)} {pinlow(code(word,9),bit)} {edge(10)+1n} {pinlow(code(word,10),bit)}
+ {edge(11)} {pinlow(code(word,10),bit)} {edge(11)+1n} {pinlow(code(word,11),bit)}
+ {edge(12)} {pinlow(code(word,11),bit)} {edge(12)+1n} {pinlow(code(word,12),bit)}
+ {edge(13)} {pinlow(code(word,12),bit)} {edge(13)+1n} {pinlow(code(word,13),bit)}
+ {edge(14)} {pinlow(code(word,13),bit)} {edge(14)+1n} {pinlow(code(word,14),bit)}
+ {edge(15)} {pinlow(code(word,14),bit)} {edge(15)+1n} {pinlow(code(word,15),bit)}
+ {edge(16)} {pinlow(code(word,15),bit)} {edge(16)+1n} {pinlow(code(word,16),bit)}
+ {edge(17)} {pinlow(code(word,16),bit)} {edge(17)+1n} {pinlow(code(word,17),bit)}
+ {edge(18)} {pinlow(code(word,17),bit)} {edge(18)+1n} {pinlow(code(word,18),bit)})
.ends pin_drive

* f0 code
xf0_6 f0_6 vdd pin_drive word=0 bit=6
xf0_5 f0_5 vdd pin_drive word=0 bit=5
xf0_4 f0_4 vdd pin_drive word=0 bit=4
xf0_3 f0_3 vdd pin_drive word=0 bit=3
xf0_2 f0_2 vdd pin_drive word=0 bit=2
xf0_1 f0_1 vdd pin_drive word=0 bit=1
xf0_0 f0_0 vdd pin_drive word=0 bit=0

* Q code
xq_4 q_4 vdd pin_drive word=1 bit=4
xq_3 q_3 vdd pin_drive word=1 bit=3
xq_2 q_2 vdd pin_drive word=1 bit=2
xq_1 q_1 vdd pin_drive word=1 bit=1
xq_0 q_0 vdd pin_drive word=1 bit=0

* mode
xmode_2 mode_2 vdd pin_drive word=2 bit=2
xmode_1 mode_1 vdd pin_drive word=2 bit=1
xmode_0 mode_0 vdd pin_drive word=2 bit=0

* gain code
xg_1 g_1 vdd pin_drive word=3 bit=1
xg_0 g_0 vdd pin_drive word=3 bit=0

* The control block finds the holds from this count, so that a change of hold or short moves the windows with the edges.
* It steps 1 ns ahead of the pins to put each edge on the first point of its hold.
Vholds holds 0 pwl(0 0
+ {edge(1)-1n} 0 {edge(1)} 1
+ {edge(2)-1n} 1 {edge(2)} 2
+ {edge(3)-1n} 2 {edge(3)} 3
+ {edge(4)-1n} 3 {edge(4)} 4
+ {edge(5)-1n} 4 {edge(5)} 5
+ {edge(6)-1n} 5 {edge(6)} 6
+ {edge(7)-1n} 6 {edge(7)} 7
+ {edge(8)-1n} 7 {edge(8)} 8
+ {edge(9)-1n} 8 {edge(9)} 9
+ {edge(10)-1n} 9 {edge(10)} 10
+ {edge(11)-1n} 10 {edge(11)} 11
+ {edge(12)-1n} 11 {edge(12)} 12
+ {edge(13)-1n} 12 {edge(13)} 13
+ {edge(14)-1n} 13 {edge(14)} 14
+ {edge(15)-1n} 14 {edge(15)} 15
+ {edge(16)-1n} 15 {edge(16)} 16
+ {edge(17)-1n} 16 {edge(17)} 17
+ {edge(18)-1n} 17 {edge(18)} 18)
Vstop stop 0 {edge(19)}

.control
set num_threads=1
save v(vout) v(vref) v(holds) v(stop) v(tone)

* holds in order, each named by the step at its start, and the group that each step counts in
set steps = ( start f0_down f0_back f0_up f0_up_back f0_bit6 f0_bit6_back mode_lp mode_bp mode_ap mode_ap_back gain_3 gain_1 gain_0 gain_2 slow q_slice_b q_slice_c q_slice_c_back )
set groups = ( none f0 f0 f0 f0 f0 f0 mode mode mode mode gain gain gain gain none q q q )

* run every hold, the first settling from the operating point
op
let tstop = v(stop)
tran 5n $&tstop 0 5n

* resample on the 5 ns grid
linearize v(vout) v(vref) v(holds) v(tone)
let dt = time[1] - time[0]
let vo = v(vout) - v(vref)
let last = length(vo) - 1
let index = vector(length(vo))

* the last 2 us of each hold for its final level
let tail_points = 400

let settle_f0_us = 0
let settle_mode_us = 0
let settle_gain_us = 0
let settle_q_us = 0
let tone_mhz = 0
let final = 0
let k = 0
foreach step $steps
  let position = k + 1
  let before = final
  let previous_tone = tone_mhz

  * first point of the hold and of the next, which for the last hold is the final point
  let first = floor(mean(v(holds) lt (k - 0.5))*length(vo) + 0.5)
  let next = min(floor(mean(v(holds) lt (k + 0.5))*length(vo) + 0.5), last)
  let tone_end = next - 1
  let tone_mhz = v(tone)[$&tone_end]

  * Demodulate vout again whenever the tone changes.
  * Slide a one-period window by one point at a time. The level env[j] belongs to the window's centre, point j + n/2.
  if tone_mhz ne previous_tone
    let period = 1u/tone_mhz
    let n = floor(period/dt + 0.5)

    * A grid that does not fit the period whole leaves a ripple at twice the tone on the level.
    if abs(n*dt/period - 1) gt 1e-6
      echo Error: the resampled step $&dt does not divide the tone period
    end

    let wt = 2*pi*1e6*tone_mhz*time
    let si = integ(vo*sin(wt))
    let ci = integ(vo*cos(wt))
    let upper = last - n
    let ws = si[$&n,$&last] - si[0,$&upper]
    let wc = ci[$&n,$&last] - ci[0,$&upper]
    let env = 2/period*sqrt(ws^2 + wc^2)
  end

  * final level, from the windows that end in the last 2 us of the hold
  let stop = next - n
  let lower = stop - tail_points
  let final = mean(env[$&lower,$&stop])
  let level_mv = final*1e3
  echo tone_{$step}_mv = $&level_mv

  if k eq 0
    if level_mv lt 1
      echo Error: no tone reaches vout
    end
  end

  * Time every hold that a code edge starts, but not the first or a change of tone.
  if (k gt 0) and (tone_mhz eq previous_tone)
    * A step under 5% in tone level cannot be timed against a 2% band, which would cover nearly half of it.
    if abs(final/before - 1) lt 0.05
      echo Error: the tone level changes by less than 5% at step $step
    end

    * last window centre outside the 2% band, from the edge to the last window that ends before the next edge
    let start = first - n/2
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

    set group = $groups[$&position]
    let settle_{$group}_us = max(settle_{$group}_us, settle)
  end
  let k = k + 1
end

let settle_us = max(max(settle_f0_us, settle_mode_us), max(settle_gain_us, settle_q_us))
print settle_f0_us
print settle_mode_us
print settle_gain_us
print settle_q_us
print settle_us
.endc
.end
