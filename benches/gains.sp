Shiquad gain code against the mode laws over the f0 and Q codes
.include ../cells/shiquad.spice
.include pins.spice
.param f0code=31 qcode=7

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig mid dc 0 ac 1
Rin sig vin 1k

* one filter with its bench load for each mode, so a single sweep serves all five
.subckt mode_rig vin out vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 n2=1 n1=1 n0=1
xdut vin vref out f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 g_1 g_0 vdd 0 shiquad
Rref mid vref 10k
Cload out 0 2p
xinv2 mode_2n 0 0 vdd vdd mode_2 sky130_fd_sc_hd__inv_1
xinv1 mode_1n 0 0 vdd vdd mode_1 sky130_fd_sc_hd__inv_1
xinv0 mode_0n 0 0 vdd vdd mode_0 sky130_fd_sc_hd__inv_1
vmode2 mode_2n 0 {n2*vdd}
vmode1 mode_1n 0 {n1*vdd}
vmode0 mode_0n 0 {n0*vdd}
.ends mode_rig

* inverter inputs are the complements of the mode code
xlp vin out_lp vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=1 n1=1 n0=1
xbp vin out_bp vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=1 n1=1 n0=0
xhp vin out_hp vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=1 n1=0 n0=1
xbs vin out_bs vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=1 n1=0 n0=0
xap vin out_ap vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=0 n1=1 n0=1

.control
set num_threads=1

* Solve each operating point by source stepping with KLU. From scratch, Newton and gmin stepping take
* 30 to 50 s a code with five filters, and source stepping with KLU about 5 s.
option klu noopiter gminsteps=0
op
let vhi = v(vdd)
set vhigh = "$&vhi"

* worst error of LP, BP, HP, BS and AP with its codes, kept in a plot of their own
setplot new
set keep = $curplot
let worst = vector(5)*0
let worst_signed = vector(5)*0
let worst_f0code = vector(5)*0
let worst_qcode = vector(5)*0
let worst_gcode = vector(5)*0

foreach f0code 0 31 127
  * The first combination of each f0 code finds f0 over a wide sweep, and the rest sweep f0/14 to 6 f0 around it.
  set sweep_from = 20k
  set sweep_to = 20meg
  foreach qcode 7 0 31
    foreach gcode 0 1 2 3
      * Gain code 3 is not allowed at Q codes 0 and 1, where the output pole falls under 5 f0,
      * so the highest-Q combination of that code is Q code 2.
      set qset = $qcode
      if $gcode = 3
        if $qcode = 0
          set qset = 2
        end
      end

      * drive the code pins, low inverter input for a one bit
      foreach bit 6 5 4 3 2 1 0
        let level = $vhigh*(1 - floor($f0code/2^$bit) + 2*floor($f0code/2^($bit + 1)))
        alter vf0_{$bit}n dc = $&level
      end
      foreach bit 4 3 2 1 0
        let level = $vhigh*(1 - floor($qset/2^$bit) + 2*floor($qset/2^($bit + 1)))
        alter vq_{$bit}n dc = $&level
      end
      foreach bit 1 0
        let level = $vhigh*(1 - floor($gcode/2^$bit) + 2*floor($gcode/2^($bit + 1)))
        alter vg_{$bit}n dc = $&level
      end

      ac dec 20 $sweep_from $sweep_to
      set sweep = $curplot

      * find the largest band-pass point and its neighbours
      let bp_mag = mag(v(out_bp))
      let points = length(bp_mag)
      let peak = vecmax(bp_mag)
      let index = vector(points)
      let top = mean((bp_mag ge peak)*index)*points
      let below = top - 1
      let above = top + 1
      let f_top = real(frequency[$&top])

      * Fit f0, Q and the peak from the three points. For a second-order band-pass, f^2/|H|^2 is a
      * quadratic in f^2, so the fit is exact on a coarse grid and, using magnitude only, does not
      * take the phase lag of OTA4 for a shift of f0.
      let wa = (real(frequency[$&below])/f_top)^2
      let wc = (real(frequency[$&above])/f_top)^2
      let pa = wa/bp_mag[$&below]^2
      let pb = 1/peak^2
      let pc = wc/bp_mag[$&above]^2
      let slope_ab = (pb - pa)/(1 - wa)
      let slope_bc = (pc - pb)/(wc - 1)
      let ca = (slope_bc - slope_ab)/(wc - wa)
      let cb = slope_ab - ca*(wa + 1)
      let cc = pa - ca*wa^2 - cb*wa
      let f0 = f_top*(cc/ca)^0.25
      let bp_peak = 1/sqrt(cb + 2*sqrt(ca*cc))
      let q = bp_peak*(ca*cc)^0.25

      * gain law H = -6, -3, 0 and +3 dB for codes 0 to 3; the feedback groups give 10/F, within 0.1 dB of it
      let h = 10^((3*$gcode - 6)/20)

      * divide the ideal shape 1 - x^2 + jx/Q out of each response, so what is left is the gain
      let x = real(frequency)/f0
      let shape = (1 - x^2) + j(x/q)
      let lp_gain = mag(v(out_lp)*shape)
      let hp_gain = mag(v(out_hp)*shape)/x^2
      let bs_gain = mag(v(out_bs)*shape)/mag(1 - x^2)
      let ap_gain = mag(v(out_ap))

      * Read LP and BS at f0/10, HP at 2.5 f0, and AP at f0/10, f0/2, f0, 2 f0 and 2.5 f0. BS is not read
      * above f0, because at Q code 31 (Q 0.34) the band reaches past 3 f0.
      let f_low = f0/10
      let f_half = f0/2
      let f_double = 2*f0
      let f_high = 2.5*f0
      meas ac lp_low find lp_gain at=$&f_low
      meas ac hp_high find hp_gain at=$&f_high
      meas ac bs_low find bs_gain at=$&f_low
      meas ac ap_low find ap_gain at=$&f_low
      meas ac ap_half find ap_gain at=$&f_half
      meas ac ap_centre find ap_gain at=$&f0
      meas ac ap_double find ap_gain at=$&f_double
      meas ac ap_high find ap_gain at=$&f_high

      * errors in dB, BP against Q H at the fitted peak, AP the largest of its five
      let lp_err = db(lp_low/h)
      let bp_err = db(bp_peak/(q*h))
      let hp_err = db(hp_high/h)
      let bs_err = db(bs_low/h)
      let ap_err = db(ap_low/h)
      foreach read ap_half ap_centre ap_double ap_high
        if abs(db($read/h)) gt abs(ap_err)
          let ap_err = db($read/h)
        end
      end
      let f0_mhz = f0/1e6
      echo "codes f0 $f0code Q $qset gain $gcode: f0 $&f0_mhz MHz, Q $&q, error lp $&lp_err bp $&bp_err hp $&hp_err bs $&bs_err ap $&ap_err dB"
      let errors = vector(5)
      let errors[0] = lp_err
      let errors[1] = bp_err
      let errors[2] = hp_err
      let errors[3] = bs_err
      let errors[4] = ap_err
      let sweep_low = f0/14
      let sweep_high = 6*f0
      set sweep_from = "$&sweep_low"
      set sweep_to = "$&sweep_high"

      * keep the worst of each mode
      setplot $keep
      let signed = {$sweep}.errors
      let larger = abs(signed) gt worst
      let worst = larger*abs(signed) + (1 - larger)*worst
      let worst_signed = larger*signed + (1 - larger)*worst_signed
      let worst_f0code = larger*$f0code + (1 - larger)*worst_f0code
      let worst_qcode = larger*$qset + (1 - larger)*worst_qcode
      let worst_gcode = larger*$gcode + (1 - larger)*worst_gcode
      destroy $sweep
    end
  end
end

* worst combination of each mode
let index = 0
foreach mode lp bp hp bs ap
  let at_f0 = worst_f0code[$&index]
  let at_q = worst_qcode[$&index]
  let at_gain = worst_gcode[$&index]
  let signed = worst_signed[$&index]
  echo "$mode worst at f0 code $&at_f0, Q code $&at_q, gain code $&at_gain: $&signed dB"
  let index = index + 1
end

let lp_gain_err_db = worst[0]
let bp_gain_err_db = worst[1]
let hp_gain_err_db = worst[2]
let bs_gain_err_db = worst[3]
let ap_gain_err_db = worst[4]
let gain_err_db = vecmax(worst)
print lp_gain_err_db
print bp_gain_err_db
print hp_gain_err_db
print bs_gain_err_db
print ap_gain_err_db
print gain_err_db
.endc
.end
