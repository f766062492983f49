Shiquad response types of the five modes through the mode pins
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
xbp vin out_bp vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=1 n1=1 n0=0
xlp vin out_lp vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=1 n1=1 n0=1
xhp vin out_hp vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=1 n1=0 n0=1
xbs vin out_bs vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=1 n1=0 n0=0
xap vin out_ap vdd mid f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 g_1 g_0 mode_rig n2=0 n1=1 n0=1

.control
set num_threads=1
ac dec 200 10k 20meg

* fit f0 and Q of the band-pass mode
meas ac pk max vm(out_bp)
let th = pk/sqrt(2)
meas ac fl when vm(out_bp)=$&th rise=1
meas ac fh when vm(out_bp)=$&th fall=1
let f0 = sqrt(fl*fh)
let q = f0/(fh - fl)
let f0_mhz = f0/1e6
print f0_mhz
print q

* each response against the band-pass times its ratio from the loop equations, at 0.25 to 2 f0
compose x values 0.25 0.5 1 2
compose worst values 0 0 0 0 0
let k = 0
while k < 4
  let xk = x[$&k]
  let fa = xk*f0
  meas ac bpr find vr(out_bp) at=$&fa
  meas ac bpi find vi(out_bp) at=$&fa
  meas ac lpr find vr(out_lp) at=$&fa
  meas ac lpi find vi(out_lp) at=$&fa
  meas ac hpr find vr(out_hp) at=$&fa
  meas ac hpi find vi(out_hp) at=$&fa
  meas ac bsr find vr(out_bs) at=$&fa
  meas ac bsi find vi(out_bs) at=$&fa
  meas ac apr find vr(out_ap) at=$&fa
  meas ac api find vi(out_ap) at=$&fa

  * expected shapes from the fitted f0 and Q, with D = 1 - x^2 + jx/Q, at H = gm1/gm4 = 1 (gain code 2)
  * The band-pass peak is Q H, and the other modes carry H.
  let a = 1 - xk^2
  let b = xk/q
  let m = a^2 + b^2
  let invr = a/m
  let invi = -b/m
  let er = -xk*invi
  let ei = xk*invr
  let e0 = sqrt((bpr - er)^2 + (bpi - ei)^2)/(1 + sqrt(er^2 + ei^2))
  let er = -invr
  let ei = -invi
  let e1 = sqrt((lpr - er)^2 + (lpi - ei)^2)/(1 + sqrt(er^2 + ei^2))
  let er = -xk^2*invr
  let ei = -xk^2*invi
  let e2 = sqrt((hpr - er)^2 + (hpi - ei)^2)/(1 + sqrt(er^2 + ei^2))
  let er = a*invr
  let ei = a*invi
  let e3 = sqrt((bsr - er)^2 + (bsi - ei)^2)/(1 + sqrt(er^2 + ei^2))
  let er = a*invr + b*invi
  let ei = a*invi - b*invr
  let e4 = sqrt((apr - er)^2 + (api - ei)^2)/(1 + sqrt(er^2 + ei^2))
  compose errors values $&e0 $&e1 $&e2 $&e3 $&e4
  let worst = (worst gt errors)*worst + (worst le errors)*errors
  let k = k + 1
end

* a mode passes when every point lies within 0.1 + 0.1 |expected|, under half the distance to any other mode's shape
let bp_err = worst[0]
let lp_err = worst[1]
let hp_err = worst[2]
let bs_err = worst[3]
let ap_err = worst[4]
print bp_err
print lp_err
print hp_err
print bs_err
print ap_err
let modes_ok = mean(worst lt 0.1)*5
print modes_ok
.endc
.end
