* Mode decoder and tap selector testbench
.include ../cells/mode_decoder.spice
.include ../cells/tap_selector.spice

Vdd vdd 0 {vdd}

* Step mode codes 0 to 7, 200 ns each
Vm0 mode_0 0 dc 0 pulse(0 {vdd} 200n 1n 1n 199n 400n)
Vm1 mode_1 0 dc 0 pulse(0 {vdd} 400n 1n 1n 399n 800n)
Vm2 mode_2 0 dc 0 pulse(0 {vdd} 800n 1n 1n 799n 1600n)

Xdecoder mode_2 mode_1 mode_0 s1 s1_b s2 s2_b s3 s3_b s5 s5_b vdd 0 mode_decoder
Xselector t1 t2 t3 t5 vout s1 s1_b s2 s2_b s3 s3_b s5 s5_b vdd 0 tap_selector

* Push a distinct current into each tap
It1 0 t1 dc 1u
It2 0 t2 dc 2u
It3 0 t3 dc 4u
It5 0 t5 dc 8u

* Integrate with Gear because trapezoidal steps ring on the stiff tap nodes
.option method=gear

* Hold vout at mid-rail and measure the current into it
Vmeter vout 0 dc {vdd/2} ac 1

.control
set num_threads=1

* Set expected taps per code
compose sel1 values 0 0 1 1 1 0 0 0
compose sel2 values 0 1 0 0 0 1 1 1
compose sel3 values 1 0 1 0 0 0 0 0
compose sel5 values 0 0 0 0 1 0 0 0
let expect = 1u*sel1 + 2u*sel2 + 4u*sel3 + 8u*sel5

* Step through the codes in one transient
echo decoder: transient through codes 0 to 7
tran 1n 1600n 0 0.2n
linearize v(vdd) i(vmeter) v(s1) v(s1_b) v(s2) v(s2_b) v(s3) v(s3_b) v(s5) v(s5_b)
let half = v(vdd)[0]/2

* Sample each code near the end of its slot
let codes_ok = 0
let margin = 10
let code = 0
while code < 8
  let n = 200*code + 190
  let iin = i(vmeter)[$&n]
  let want = expect[$&code]
  if abs(iin - want) < 0.05*want
    let codes_ok = codes_ok + 1
  end
  * Score each line by its distance from mid-rail toward the expected level
  let levels = vector(8)
  let levels[0] = (2*sel1[$&code] - 1)*(v(s1)[$&n] - half)
  let levels[1] = (1 - 2*sel1[$&code])*(v(s1_b)[$&n] - half)
  let levels[2] = (2*sel2[$&code] - 1)*(v(s2)[$&n] - half)
  let levels[3] = (1 - 2*sel2[$&code])*(v(s2_b)[$&n] - half)
  let levels[4] = (2*sel3[$&code] - 1)*(v(s3)[$&n] - half)
  let levels[5] = (1 - 2*sel3[$&code])*(v(s3_b)[$&n] - half)
  let levels[6] = (2*sel5[$&code] - 1)*(v(s5)[$&n] - half)
  let levels[7] = (1 - 2*sel5[$&code])*(v(s5_b)[$&n] - half)
  if vecmin(levels) < margin
    let margin = vecmin(levels)
  end
  echo decoder: code $&code current $&iin expected $&want
  let code = code + 1
end
let s_margin_mv = margin*1000
print codes_ok s_margin_mv
let supply = v(vdd)[0]
set supply = $&supply

* Hold each code for switch resistance, leakage and capacitance
set ron_worst = 0
set leak_worst = 0
set cap_worst = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let level = $b2*$supply
      alter vm2 dc = $&level
      let level = $b1*$supply
      alter vm1 dc = $&level
      let level = $b0*$supply
      alter vm0 dc = $&level
      op
      let code = 4*$b2 + 2*$b1 + $b0

      * Take on resistance from the drop across each selected gate
      let drops = vector(4)
      let drops[0] = sel1[$&code]*(v(t1) - v(vout))/1u
      let drops[1] = sel2[$&code]*(v(t2) - v(vout))/2u
      let drops[2] = sel3[$&code]*(v(t3) - v(vout))/4u
      let drops[3] = sel5[$&code]*(v(t5) - v(vout))/8u
      let ron = vecmax(drops)
      if ron > $ron_worst
        set ron_worst = $&ron
      end

      * Count any shortfall of tap current as leakage
      let leak = abs(i(vmeter) - expect[$&code])
      if leak > $leak_worst
        set leak_worst = $&leak
      end
      echo decoder: code $&code on resistance $&ron leakage $&leak

      ac lin 1 1meg 1meg
      let cap = abs(imag(i(vmeter)))/(2*pi*1meg)
      if cap > $cap_worst
        set cap_worst = $&cap
      end
      echo decoder: capacitance $&cap
    end
  end
end
let ron_kohm = $ron_worst/1k
let ileak_na = $leak_worst/1n
let cvout_ff = $cap_worst/1f
print ron_kohm cvout_ff ileak_na
.endc
.end
