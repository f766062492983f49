Bias and code DACs at their outputs
.include ../cells/bias_cgm.spice
.include ../cells/dac_f0.spice
.include ../cells/dac_q.spice

Vdd vdd 0 {vdd}

* code sources, nominal f0 31 and Q 7
Vb6 f0_6 0 dc 0
Vb5 f0_5 0 dc 0
Vb4 f0_4 0 dc {vdd}
Vb3 f0_3 0 dc {vdd}
Vb2 f0_2 0 dc {vdd}
Vb1 f0_1 0 dc {vdd}
Vb0 f0_0 0 dc {vdd}
Vq4 q_4 0 dc 0
Vq3 q_3 0 dc 0
Vq2 q_2 0 dc {vdd}
Vq1 q_1 0 dc {vdd}
Vq0 q_0 0 dc {vdd}

* blocks, with ammeters on iref and ifq
Xbias iref vdd 0 bias_cgm
Vmref iref iref_dac 0
Xf0 iref_dac f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 if2 if3 ifq vdd 0 dac_f0
Vmq ifq ifq_dac 0
Xq ifq_dac q_4 q_3 q_2 q_1 q_0 iq1 iq5 vdd 0 dac_q

* each copy into an OTA's ib diode through an ammeter, as in the filter
Vl2 if2 ld2 0
XLD2 ld2 ld2 0 0 sky130_fd_pr__nfet_01v8 w=12.3 l=2 nf=2 ad=1.7835 as=3.567 pd=12.88 ps=25.76 $ OTA2's ib diode
Vl3 if3 ld3 0
XLD3 ld3 ld3 0 0 sky130_fd_pr__nfet_01v8 w=12.3 l=2 nf=2 ad=1.7835 as=3.567 pd=12.88 ps=25.76 $ OTA3's ib diode
Vl1 iq1 ld1 0
XLD1 ld1 ld1 0 0 sky130_fd_pr__nfet_01v8 w=12.3 l=2 nf=2 ad=1.7835 as=3.567 pd=12.88 ps=25.76 $ OTA1's ib diode
Vl5 iq5 ld5 0
XLD5 ld5 ld5 0 0 sky130_fd_pr__nfet_01v8 w=12.3 l=2 nf=2 ad=1.7835 as=3.567 pd=12.88 ps=25.76 $ OTA5's ib diode

.control
set num_threads=1
set sfx = _pct

* nominal codes
op
let vhigh = v(vdd)
set vhigh_text = "$&vhigh"
let if2_ua = i(vl2)*1e6
let if3_ua = i(vl3)*1e6
let ifq_ua = i(vmq)*1e6
let iq1_ua = i(vl1)*1e6
let iq5_ua = i(vl5)*1e6
let iref_ua = i(vmref)*1e6
print iref_ua if2_ua if3_ua ifq_ua iq1_ua iq5_ua

* supply current less the currents delivered to the loads (ifq counts as a load)
let idd_bias_ua = -i(vdd)*1e6 - (if2_ua + if3_ua + ifq_ua + iq1_ua + iq5_ua)
print idd_bias_ua

* f0 sweep over every code, at Q code 7
* Law If = iref (code + 33) / 160, 4.0 uA at code 31 from 10 uA
* The error is the worst of the three copies against it.
set code_text = 0
set last2 = 0
set last3 = 0
set lastq = 0
set f0_nonmono = 0
set err_text = 0
while $code_text lt 128
  let k = $code_text
  let b0 = $vhigh_text*(k - 2*floor(k/2))
  let b1 = $vhigh_text*(floor(k/2) - 2*floor(k/4))
  let b2 = $vhigh_text*(floor(k/4) - 2*floor(k/8))
  let b3 = $vhigh_text*(floor(k/8) - 2*floor(k/16))
  let b4 = $vhigh_text*(floor(k/16) - 2*floor(k/32))
  let b5 = $vhigh_text*(floor(k/32) - 2*floor(k/64))
  let b6 = $vhigh_text*(floor(k/64) - 2*floor(k/128))
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  alter vb4 dc = $&b4
  alter vb5 dc = $&b5
  alter vb6 dc = $&b6
  op
  let ideal = i(vmref)*($code_text + 33)/160
  let e2 = 100*(i(vl2)/ideal - 1)
  let e3 = 100*(i(vl3)/ideal - 1)
  let eifq = 100*(i(vmq)/ideal - 1)
  let err = max(max(abs(e2), abs(e3)), abs(eifq))
  let err_max = max(err, $err_text)
  set err_text = "$&err_max"
  let rise = min(min(i(vl2) - $last2, i(vl3) - $last3), i(vmq) - $lastq)
  if rise le 0
    let count = $f0_nonmono + 1
    set f0_nonmono = "$&count"
  end
  let now2 = i(vl2)
  let now3 = i(vl3)
  let nowq = i(vmq)
  set last2 = "$&now2"
  set last3 = "$&now3"
  set lastq = "$&nowq"
  if ($code_text eq 0) or ($code_text eq 15) or ($code_text eq 31) or ($code_text eq 63) or ($code_text eq 127)
    echo err_c$code_text$sfx = $&err
  end
  let next = $code_text + 1
  set code_text = "$&next"
  destroy all
end
echo f0_err_max_pct = $err_text
echo f0_nonmono = $f0_nonmono

* Q sweep over every code, at f0 codes 31 and 127
* Law iq = ifq (code + 6) / 13, so iq = ifq at Q code 7. Code 127 gives the largest unit
* current, where the rail leaves the output copies least headroom.
alter vb4 dc = $vhigh_text
alter vb3 dc = $vhigh_text
alter vb2 dc = $vhigh_text
alter vb1 dc = $vhigh_text
alter vb0 dc = $vhigh_text
set q_nonmono = 0
set err_text = 0
foreach f0_top 0 1
  let top = $vhigh_text*$f0_top
  alter vb5 dc = $&top
  alter vb6 dc = $&top
  set code_text = 0
  set last1 = 0
  set last5 = 0
  while $code_text lt 32
    let k = $code_text
    let b0 = $vhigh_text*(k - 2*floor(k/2))
    let b1 = $vhigh_text*(floor(k/2) - 2*floor(k/4))
    let b2 = $vhigh_text*(floor(k/4) - 2*floor(k/8))
    let b3 = $vhigh_text*(floor(k/8) - 2*floor(k/16))
    let b4 = $vhigh_text*(floor(k/16) - 2*floor(k/32))
    alter vq0 dc = $&b0
    alter vq1 dc = $&b1
    alter vq2 dc = $&b2
    alter vq3 dc = $&b3
    alter vq4 dc = $&b4
    op
    let ideal = i(vmq)*($code_text + 6)/13
    let e1 = 100*(i(vl1)/ideal - 1)
    let e5 = 100*(i(vl5)/ideal - 1)
    let err = max(abs(e1), abs(e5))
    let err_max = max(err, $err_text)
    set err_text = "$&err_max"
    let rise = min(i(vl1) - $last1, i(vl5) - $last5)
    if rise le 0
      let count = $q_nonmono + 1
      set q_nonmono = "$&count"
    end
    let now1 = i(vl1)
    let now5 = i(vl5)
    set last1 = "$&now1"
    set last5 = "$&now5"
    if ($code_text eq 0) or ($code_text eq 7) or ($code_text eq 31)
      if $f0_top eq 1
        echo errq_f0top_c$code_text$sfx = $&err
      else
        echo errq_c$code_text$sfx = $&err
      end
    end
    let next = $code_text + 1
    set code_text = "$&next"
    destroy all
  end
end
echo q_err_max_pct = $err_text
echo q_nonmono = $q_nonmono
.endc
.end
