Shiquad I-V converter loop gain with the taps and 2 pF
.include ../cells/shiquad.spice
.include pins.spice
.param f0code=31 qcode=7

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig mid dc 0 ac 0
Rin sig vin 1k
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
destroy all

* Sweep the code plane where the pole falls against f0 (Q codes 0 and 7 with gain codes 2 and 3),
* and Q code 31 with gain codes 0 and 1, where the pole is highest and the phase margin least.
* Each operating point is solved by source stepping with KLU, which takes about a second here.
option klu noopiter gminsteps=0
set ratio_worst = 1e6
set pm_plane_worst = 180
foreach f0code 0 31 127
  foreach qcode 0 2 7 31
    * drive the f0 and Q pins, low inverter input for a one bit
    foreach bit 6 5 4 3 2 1 0
      let level = $vhigh*(1 - floor($f0code/2^$bit) + 2*floor($f0code/2^($bit + 1)))
      alter vf0_{$bit}n dc = $&level
    end
    foreach bit 4 3 2 1 0
      let level = $vhigh*(1 - floor($qcode/2^$bit) + 2*floor($qcode/2^($bit + 1)))
      alter vq_{$bit}n dc = $&level
    end

    * band-pass f0 at v1, with the input driven and the probe silent
    alter vsig acmag = 1
    alter vinj acmag = 0
    ac dec 20 100k 10meg
    let v1_mag = mag(v(xfilter.v1))
    let points = length(v1_mag)
    let peak = vecmax(v1_mag)
    let index = vector(points)
    let top = mean((v1_mag ge peak)*index)*points
    let below = top - 1
    let above = top + 1
    let f_top = real(frequency[$&top])

    * fit f0 from the peak and its neighbours, since f^2/|H|^2 of a band-pass is a quadratic in f^2
    let wa = (real(frequency[$&below])/f_top)^2
    let wc = (real(frequency[$&above])/f_top)^2
    let pa = wa/v1_mag[$&below]^2
    let pb = 1/peak^2
    let pc = wc/v1_mag[$&above]^2
    let slope_ab = (pb - pa)/(1 - wa)
    let slope_bc = (pc - pb)/(wc - 1)
    let ca = (slope_bc - slope_ab)/(wc - wa)
    let cb = slope_ab - ca*(wa + 1)
    let cc = pa - ca*wa^2 - cb*wa
    let f0 = f_top*(cc/ca)^0.25
    set f0_here = "$&f0"
    destroy all
    alter vsig acmag = 0
    alter vinj acmag = 1

    * Gain code 3 is not allowed at Q codes 0 and 1, where the pole falls under 5 f0.
    set gain_codes = ( 2 3 )
    if $qcode = 0
      set gain_codes = ( 2 )
    end
    if $qcode = 2
      set gain_codes = ( 3 )
    end
    if $qcode = 31
      set gain_codes = ( 0 1 )
    end
    foreach gcode $gain_codes
      foreach bit 1 0
        let level = $vhigh*(1 - floor($gcode/2^$bit) + 2*floor($gcode/2^($bit + 1)))
        alter vg_{$bit}n dc = $&level
      end

      * crossover and phase margin in every mode, the lowest of each kept for this combination
      set fu_combo = 1e12
      set pm_combo = 180
      foreach code 1 0 2 3 4
        let level = $vhigh*(1 - floor($code/4))
        alter vmode_2n dc = $&level
        let level = $vhigh*(1 - floor($code/2) + 2*floor($code/4))
        alter vmode_1n dc = $&level
        let level = $vhigh*(1 - $code + 2*floor($code/2))
        alter vmode_0n dc = $&level
        ac dec 40 100k 1g
        let loop = -v(vout)/v(fb)
        let loop_mag = mag(loop)
        let loop_ph = 180/pi*cph(loop)
        meas ac fu when loop_mag=1 fall=1
        meas ac phu find loop_ph at=$&fu
        let pm = 180 + phu
        let lower = fu lt $fu_combo
        if lower = 1
          set fu_combo = "$&fu"
          set fu_mode = $code
        end
        let lower = pm lt $pm_combo
        if lower = 1
          set pm_combo = "$&pm"
          set pm_mode = $code
        end
        destroy all
      end

      let ratio = $fu_combo/$f0_here
      let f0_mhz = $f0_here/1e6
      let pole_mhz = $fu_combo/1e6
      echo "codes f0 $f0code Q $qcode gain $gcode: f0 at v1 $&f0_mhz MHz, pole $&pole_mhz MHz (mode $fu_mode), ratio $&ratio, phase margin $pm_combo (mode $pm_mode)"
      let lower = ratio lt $ratio_worst
      if lower = 1
        set ratio_worst = "$&ratio"
        set ratio_codes = ( $f0code $qcode $gcode $fu_mode )
      end
      let lower = $pm_combo lt $pm_plane_worst
      if lower = 1
        set pm_plane_worst = "$pm_combo"
        set pm_codes = ( $f0code $qcode $gcode $pm_mode )
      end
      destroy all
    end
  end
end

echo "smallest pole over f0 at f0 code $ratio_codes[1], Q code $ratio_codes[2], gain code $ratio_codes[3], mode $ratio_codes[4]"
echo "smallest phase margin of the plane at f0 code $pm_codes[1], Q code $pm_codes[2], gain code $pm_codes[3], mode $pm_codes[4]"
let pole_ratio_min = $ratio_worst
let pm_plane_min_deg = $pm_plane_worst
print pole_ratio_min
print pm_plane_min_deg
.endc
.end
