Shiquad I-V converter loop gain with the taps and 2 pF
.include ../cells/shiquad.spice
.include pins.spice
.param f0code=31 qcode=7

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Rin mid vin 1k
Rref mid vref 10k
Cload vout 0 2p

* filter without OTA4, which is fed back through the probe
xfilter vin vref vout ib1 ib1b ib1c f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 vdd 0 shiquad_core
xota4 vref fb vout ib1 ib1b ib1c g_1 g_0 vdd 0 iv_converter

* loop-breaking probe at the gate of OTA4's inverting input
Vinj fb vout dc 0 ac 1

* mode pins through kit inverters
ximode_2 mode_2n 0 0 vdd vdd mode_2 sky130_fd_sc_hd__inv_1
ximode_1 mode_1n 0 0 vdd vdd mode_1 sky130_fd_sc_hd__inv_1
ximode_0 mode_0n 0 0 vdd vdd mode_0 sky130_fd_sc_hd__inv_1
vmode_2n mode_2n 0 {vdd}
vmode_1n mode_1n 0 {vdd}
vmode_0n mode_0n 0 0

.control
set num_threads=1
op
let vhi = v(vdd)
set vhigh = "$&vhi"

* modes 1 0 2 3 4, worst kept in variables since each sweep opens a new plot
set pm_worst = 180
set fu_worst = 1e12
foreach code 1 0 2 3 4
  if $code = 1
    alter vmode_2n dc = $vhigh
    alter vmode_1n dc = $vhigh
    alter vmode_0n dc = 0
  end
  if $code = 0
    alter vmode_0n dc = $vhigh
  end
  if $code = 2
    alter vmode_1n dc = 0
  end
  if $code = 3
    alter vmode_0n dc = 0
  end
  if $code = 4
    alter vmode_2n dc = 0
    alter vmode_1n dc = $vhigh
    alter vmode_0n dc = $vhigh
  end
  ac dec 100 10k 1g
  let loop = -v(vout)/v(fb)
  let loop_mag = mag(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac fu when loop_mag=1 fall=1
  meas ac phu find loop_ph at=$&fu
  let pm = 180 + phu
  echo "mode $code crossover $&fu phase margin $&pm"
  let lower = pm lt $pm_worst
  if lower = 1
    set pm_worst = "$&pm"
  end
  let lower = fu lt $fu_worst
  if lower = 1
    set fu_worst = "$&fu"
  end
end
let pm_deg = $pm_worst
let vout_pole_mhz = $fu_worst/1e6
print pm_deg
print vout_pole_mhz
.endc
.end
