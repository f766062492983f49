Shiquad whole-circuit transient, five modes loaded by the routed control logic
.include ../cells/shiquad.spice
.include ../cells/shiquad_ctrl_gates.spice

* filter with its code pins on the control logic
xdut vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 g_1 g_0 vdd 0 shiquad
xctrl clk rst_n ld f0_in_6 f0_in_5 f0_in_4 f0_in_3 f0_in_2 f0_in_1 f0_in_0 q_in_4 q_in_3 q_in_2 q_in_1 q_in_0
+ mode_in_2 mode_in_1 mode_in_0 g_in_1 g_in_0 f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0
+ mode_2 mode_1 mode_0 g_1 g_0 vdd 0 shiquad_ctrl_gates

* source impedances and load
Rin sig vin 1k
Rref mid vref 10k
Cload vout 0 2p

* 1 us ramp from 0 V, 50 mV tone at 600 kHz throughout
Vdd vdd 0 pwl(0 0 1u {vdd})
Vmid mid 0 pwl(0 0 1u {vdd/2})
Vsig sig mid dc 0 sin(0 50m 600k)

* logic inputs through kit inverters
xiclk clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xirst rst_n_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
xild ld_n 0 0 vdd vdd ld sky130_fd_sc_hd__inv_1
xif0_6 high 0 0 vdd vdd f0_in_6 sky130_fd_sc_hd__inv_1
xif0_5 high 0 0 vdd vdd f0_in_5 sky130_fd_sc_hd__inv_1
xif0_4 f0_low_n 0 0 vdd vdd f0_in_4 sky130_fd_sc_hd__inv_1
xif0_3 f0_low_n 0 0 vdd vdd f0_in_3 sky130_fd_sc_hd__inv_1
xif0_2 f0_low_n 0 0 vdd vdd f0_in_2 sky130_fd_sc_hd__inv_1
xif0_1 f0_low_n 0 0 vdd vdd f0_in_1 sky130_fd_sc_hd__inv_1
xif0_0 f0_low_n 0 0 vdd vdd f0_in_0 sky130_fd_sc_hd__inv_1
xiq_4 high 0 0 vdd vdd q_in_4 sky130_fd_sc_hd__inv_1
xiq_3 high 0 0 vdd vdd q_in_3 sky130_fd_sc_hd__inv_1
xiq_2 0 0 0 vdd vdd q_in_2 sky130_fd_sc_hd__inv_1
xiq_1 0 0 0 vdd vdd q_in_1 sky130_fd_sc_hd__inv_1
xiq_0 0 0 0 vdd vdd q_in_0 sky130_fd_sc_hd__inv_1
ximode_2 mode_2_n 0 0 vdd vdd mode_in_2 sky130_fd_sc_hd__inv_1
ximode_1 mode_1_n 0 0 vdd vdd mode_in_1 sky130_fd_sc_hd__inv_1
ximode_0 mode_0_n 0 0 vdd vdd mode_in_0 sky130_fd_sc_hd__inv_1
xig_1 0 0 0 vdd vdd g_in_1 sky130_fd_sc_hd__inv_1
xig_0 high 0 0 vdd vdd g_in_0 sky130_fd_sc_hd__inv_1

* write every 10 us from 5 us: three 20 ns clock pulses, ld high around the second rising edge
Vclk_n clk_n 0 pwl(0 0 1u {vdd} 5u {vdd} 5.02u {vdd} 5.021u 0 5.03u 0 5.031u {vdd}
+ 5.04u {vdd} 5.041u 0 5.05u 0 5.051u {vdd} 5.06u {vdd} 5.061u 0 5.07u 0 5.071u {vdd} 15u {vdd}) r=5u
Vld_n ld_n 0 pwl(0 0 1u {vdd} 5u {vdd} 5.03u {vdd} 5.031u 0 5.05u 0 5.051u {vdd} 15u {vdd}) r=5u

* reset held through the ramp, released at 2 us, pulsed again at 75.5 us
Vrst_n rst_n_n 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0 75.5u 0 75.501u {vdd} 75.7u {vdd} 75.701u 0)

* codes: f0 31 then 0 from 65 us, Q 7, modes 1 0 2 3 4 1 from 5, 25, 35, 45, 55, 65 us,
* gain 2 (0 dB) throughout, the same as its reset value
Vhigh high 0 pwl(0 0 1u {vdd})
Vf0_low_n f0_low_n 0 pwl(0 0 65u 0 65.001u {vdd})
Vmode_2_n mode_2_n 0 pwl(0 0 1u {vdd} 55u {vdd} 55.001u 0 65u 0 65.001u {vdd})
Vmode_1_n mode_1_n 0 pwl(0 0 1u {vdd} 35u {vdd} 35.001u 0 55u 0 55.001u {vdd})
Vmode_0_n mode_0_n 0 pwl(0 0 25u 0 25.001u {vdd} 45u {vdd} 45.001u 0 55u 0 55.001u {vdd} 65u {vdd} 65.001u 0)

* Use KLU and a 20 ns step limit. With the logic's transistors in the matrix the
* 5 ns limit took 7 minutes, and the gains moved by less than 0.001.
.option klu

.control
set num_threads=1
save vdd vin vout vref f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 g_1 g_0
tran 5n 85u 0 20n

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

* windows: five modes, band-pass at f0 code 0, band-pass after the reset
compose start values 20u 30u 40u 50u 60u 70u 80u
let g_re_all = vector(7)
let g_im_all = vector(7)
let n = 0
foreach window bp lp hp bs ap bp_code0 bp_reset
  let t1 = start[$&n]
  let t2 = start[$&n] + 5u
  let pis = 0
  let pic = 0
  let pos = 0
  let poc = 0
  meas tran pis integ is from=$&t1 to=$&t2
  meas tran pic integ ic from=$&t1 to=$&t2
  meas tran pos integ os from=$&t1 to=$&t2
  meas tran poc integ oc from=$&t1 to=$&t2
  let den = pis^2 + pic^2
  let g_re_all[$&n] = (pos*pis + poc*pic)/den
  let g_im_all[$&n] = (poc*pis - pos*pic)/den
  let n = n + 1
end

* 0.3 is under half of 0.68, the least distance between two modes' gains here, so no other mode can pass
let tolerance = 0.3
let modes_ok = 0
let n = 0
foreach mode bp lp hp bs ap
  let g_re = g_re_all[$&n]
  let g_im = g_im_all[$&n]
  let err = sqrt((g_re - exp_re[$&n])^2 + (g_im - exp_im[$&n])^2)
  echo "$mode gain $&g_re $&g_im error $&err"
  if err < tolerance
    let modes_ok = modes_ok + 1
  end
  let n = n + 1
end
print modes_ok

* band-pass gain moved by f0 code 0, then back after the reset
let g_re = g_re_all[5]
let g_im = g_im_all[5]
let err = sqrt((g_re - exp_re[0])^2 + (g_im - exp_im[0])^2)
echo "bp at f0 code 0 gain $&g_re $&g_im error $&err"
let g_re = g_re_all[6]
let g_im = g_im_all[6]
let err = sqrt((g_re - exp_re[0])^2 + (g_im - exp_im[0])^2)
echo "bp after reset gain $&g_re $&g_im error $&err"
let reset_gain_change = sqrt((g_re_all[6] - g_re_all[0])^2 + (g_im_all[6] - g_im_all[0])^2)
print reset_gain_change

* read the codes on the logic's outputs before and after the reset
foreach moment 74u 80u
  let supply = 0
  meas tran supply find v(vdd) at=$moment
  let f0_code = 0
  let weight = 64
  foreach pin f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0
    let level = 0
    meas tran level find v($pin) at=$moment
    if level > supply/2
      let f0_code = f0_code + weight
    end
    let weight = weight/2
  end
  let q_code = 0
  let weight = 16
  foreach pin q_4 q_3 q_2 q_1 q_0
    let level = 0
    meas tran level find v($pin) at=$moment
    if level > supply/2
      let q_code = q_code + weight
    end
    let weight = weight/2
  end
  let mode_code = 0
  let weight = 4
  foreach pin mode_2 mode_1 mode_0
    let level = 0
    meas tran level find v($pin) at=$moment
    if level > supply/2
      let mode_code = mode_code + weight
    end
    let weight = weight/2
  end
  let g_code = 0
  let weight = 2
  foreach pin g_1 g_0
    let level = 0
    meas tran level find v($pin) at=$moment
    if level > supply/2
      let g_code = g_code + weight
    end
    let weight = weight/2
  end
  echo "codes at $moment f0 $&f0_code q $&q_code mode $&mode_code g $&g_code"
end
let f0_after_reset = f0_code
let q_after_reset = q_code
let mode_after_reset = mode_code
let g_after_reset = g_code
print f0_after_reset q_after_reset mode_after_reset g_after_reset
.endc
.end
