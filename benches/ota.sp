OTA bench at the loop's load
.include ../cells/ota.spice
.include ../cells/bias_cgm.spice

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

* Reference current into a diode-like load, to scale the sweep to the corner
Xbias iref vdd 0 bias_cgm
Vrefload iref 0 0.7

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

* Scale the f0 DAC law to this corner's reference current
op
let iref_scale = abs(i(vrefload))/10e-6
print iref_scale
set scale_text = "$&iref_scale"

* Sweep the bias over the f0 codes, ib = 4 uA (code + 33) / 64 at the corner's reference, and on to
* code 140, 8% over code 127, which covers a gm1 slice that takes more than its share of Iq
* Figures pass between analyses as strings, because each analysis opens a new plot.
alterparam park=0
set bad_text = 0
set last_text = 0
foreach code 0 7 15 23 31 47 63 79 95 111 127 140
  alterparam ibias = {4e-6*($code + 33)/64*$scale_text}
  reset
  ac lin 1 1k 1k
  let gm = abs(i(vo1))*1e6
  echo "gm_code$code = $&gm"
  let bad = $bad_text + (gm le $last_text)
  set bad_text = "$&bad"
  set last_text = "$&gm"
end
echo "gm_rising_steps_bad = $bad_text"

* Take Vds - Vdsat at the code-127 current, as magnitudes for the PMOS devices
reset
op
let margin_xmt_top_mv = (@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let margin_xm1_top_mv = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let margin_xmp3_top_mv = (abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmc3_top_mv = (abs(@m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmn1_top_mv = (@m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let margin_xmca_top_mv = (abs(@m.xdut.xmca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmca.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmc1_top_mv = (abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmpa_top_mv = (abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let margin_xmp1_top_mv = (abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
print margin_xm1_top_mv margin_xmt_top_mv margin_xmca_top_mv margin_xmc1_top_mv margin_xmpa_top_mv margin_xmp1_top_mv margin_xmp3_top_mv margin_xmc3_top_mv margin_xmn1_top_mv
.endc
.end
