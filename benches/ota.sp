OTA bench at the loop's load
.include ../cells/ota.spice

.param vcm={vdd/2} dip=0 ibias=4u acin=1 acout=0 vdiff=0 fsig=100k park=0

Vdd vdd 0 {vdd}
Iib vdd ib {ibias}
Vinp inp 0 dc {vcm-dip} ac {acin/2} sin({vcm-dip} {vdiff/2} {fsig})
Vinn inn 0 dc {vcm-dip} ac {acin/2} 180 sin({vcm-dip} {-vdiff/2} {fsig})

* Hold the outputs at vdd/2 and read their currents (park=1 puts out2 at vss)
Vo1 out1 0 dc {vcm} ac {acout}
Vo2 out2 0 dc {vcm*(1-park)}
Hsense sense 0 Vo1 1

XDUT inp inn out1 out2 ib vdd 0 ota

.control
set num_threads=1

* Check the bias, then take the supply current with ib
op
let tail_ua = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
echo "tail current $&tail_ua uA"
let idd_ua = -i(vdd)*1e6
print idd_ua

* Measure the transconductance and its phase lag at 1.3 MHz
ac lin 1 1k 1k
let out1_low = i(vo1)
let out2_low = i(vo2)
set lowplot = $curplot
ac lin 1 1.3meg 1.3meg
let gm_us = abs({$lowplot}.out1_low)*1e6
let gm2_ratio = abs({$lowplot}.out2_low)/abs({$lowplot}.out1_low)
let phase_deg = (cph({$lowplot}.out1_low) - cph(i(vo1)))*180/pi
print gm_us gm2_ratio phase_deg

* Drive out1 alone for its output resistance
alterparam acin=0
alterparam acout=1
reset
ac lin 1 1k 1k
let rout1_mohm = 1/abs(i(vo1))/1e6
print rout1_mohm

* Take the input noise at 1 MHz and the flicker corner against the floor at 10 MHz
alterparam acin=1
alterparam acout=0
reset
noise v(sense) vinp dec 20 1k 10meg
setplot previous
let vn = inoise_spectrum
let npts = length(vn)
let floor = vn[npts-1]
let vn_nv = vn[60]*1e9
print vn_nv
let fc_khz = frequency[0]/1e3
let k = 0
while k < npts
  if vn[k]^2 < 2*floor^2
    let fc_khz = frequency[k]/1e3
    break
  end
  let k = k + 1
end
print fc_khz

* Take HD3 of out1 at 50 mV peak differential from two periods after one settling period
alterparam vdiff=0.05
reset
tran 5n 30u 10u 5n
linearize i(vo1)
let npts = length(time)
let x = i(vo1)[0,npts-2]
let t = time[0,npts-2]
let w = 2*pi*1e5
let h1 = sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
let h3 = sqrt(mean(x*sin(3*w*t))^2 + mean(x*cos(3*w*t))^2)
let hd3_dbc = db(h3/h1)
print hd3_dbc

* Check the tail margin at 1.35 times the nominal 4 uA bias (5.4 uA) with a 25 mV common-mode dip
alterparam vdiff=0
alterparam ibias=5.4u
alterparam dip=0.025
reset
op
let tail_margin_mv = (v(xdut.tail) - @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
print tail_margin_mv

* Repeat gm and HD3 at that current, as a trimmed code at ss_cold asks
ac lin 1 1k 1k
let gm_trim_us = abs(i(vo1))*1e6
print gm_trim_us
alterparam vdiff=0.05
reset
tran 5n 30u 10u 5n
linearize i(vo1)
let npts = length(time)
let x = i(vo1)[0,npts-2]
let t = time[0,npts-2]
let w = 2*pi*1e5
let h1 = sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
let h3 = sqrt(mean(x*sin(3*w*t))^2 + mean(x*cos(3*w*t))^2)
let hd3_trim_dbc = db(h3/h1)
print hd3_trim_dbc
alterparam vdiff=0

* Repeat the transconductance with out2 parked at vss, as the tap selector leaves it
alterparam ibias=4u
alterparam dip=0
alterparam park=1
reset
ac lin 1 1k 1k
let out1_low = i(vo1)
set lowplot = $curplot
ac lin 1 1.3meg 1.3meg
let parked_gm_us = abs({$lowplot}.out1_low)*1e6
let parked_phase_deg = (cph({$lowplot}.out1_low) - cph(i(vo1)))*180/pi
print parked_gm_us parked_phase_deg

* Sweep the bias over the f0 DAC codes 3 to 127, ib = 4 uA (code + 1) / 32
* Each gm is copied into the const plot, because the next analysis opens a new plot that cannot see the last one.
alterparam park=0
alterparam ibias=0.5u
reset
ac lin 1 1k 1k
let gm = abs(i(vo1))*1e6
set acplot = $curplot
setplot const
let gm_ib_0u5 = {$acplot}.gm
alterparam ibias=1u
reset
ac lin 1 1k 1k
let gm = abs(i(vo1))*1e6
set acplot = $curplot
setplot const
let gm_ib_1u0 = {$acplot}.gm
alterparam ibias=2u
reset
ac lin 1 1k 1k
let gm = abs(i(vo1))*1e6
set acplot = $curplot
setplot const
let gm_ib_2u0 = {$acplot}.gm
alterparam ibias=3u
reset
ac lin 1 1k 1k
let gm = abs(i(vo1))*1e6
set acplot = $curplot
setplot const
let gm_ib_3u0 = {$acplot}.gm
alterparam ibias=4u
reset
ac lin 1 1k 1k
let gm = abs(i(vo1))*1e6
set acplot = $curplot
setplot const
let gm_ib_4u0 = {$acplot}.gm
alterparam ibias=6u
reset
ac lin 1 1k 1k
let gm = abs(i(vo1))*1e6
set acplot = $curplot
setplot const
let gm_ib_6u0 = {$acplot}.gm
alterparam ibias=8u
reset
ac lin 1 1k 1k
let gm = abs(i(vo1))*1e6
set acplot = $curplot
setplot const
let gm_ib_8u0 = {$acplot}.gm
alterparam ibias=12u
reset
ac lin 1 1k 1k
let gm = abs(i(vo1))*1e6
set acplot = $curplot
setplot const
let gm_ib_12u0 = {$acplot}.gm
alterparam ibias=16u
reset
ac lin 1 1k 1k
let gm = abs(i(vo1))*1e6
set acplot = $curplot
setplot const
let gm_ib_16u0 = {$acplot}.gm
print gm_ib_0u5 gm_ib_1u0 gm_ib_2u0 gm_ib_3u0 gm_ib_4u0 gm_ib_6u0 gm_ib_8u0 gm_ib_12u0 gm_ib_16u0

* Count the steps where gm does not rise
let gm_rising_steps_bad = 0
let gm_rising_steps_bad = gm_rising_steps_bad + (gm_ib_1u0 <= gm_ib_0u5)
let gm_rising_steps_bad = gm_rising_steps_bad + (gm_ib_2u0 <= gm_ib_1u0)
let gm_rising_steps_bad = gm_rising_steps_bad + (gm_ib_3u0 <= gm_ib_2u0)
let gm_rising_steps_bad = gm_rising_steps_bad + (gm_ib_4u0 <= gm_ib_3u0)
let gm_rising_steps_bad = gm_rising_steps_bad + (gm_ib_6u0 <= gm_ib_4u0)
let gm_rising_steps_bad = gm_rising_steps_bad + (gm_ib_8u0 <= gm_ib_6u0)
let gm_rising_steps_bad = gm_rising_steps_bad + (gm_ib_12u0 <= gm_ib_8u0)
let gm_rising_steps_bad = gm_rising_steps_bad + (gm_ib_16u0 <= gm_ib_12u0)
print gm_rising_steps_bad

* Take Vds - Vdsat at the code-127 current, as magnitudes for the PMOS devices
op
let margin_xmt_16u_mv = (@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let margin_xm1_16u_mv = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let margin_xmp3_16u_mv = (abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmc3_16u_mv = (abs(@m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmn1_16u_mv = (@m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let margin_xmca_16u_mv = (abs(@m.xdut.xmca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmca.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmc1_16u_mv = (abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmpa_16u_mv = (abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmp1_16u_mv = (abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
print margin_xm1_16u_mv margin_xmt_16u_mv margin_xmca_16u_mv margin_xmc1_16u_mv margin_xmpa_16u_mv margin_xmp1_16u_mv margin_xmp3_16u_mv margin_xmc3_16u_mv margin_xmn1_16u_mv
.endc
.end
