# Shiquad model fit and comparison
source [file join [file dirname [file normalize [info script]]] filter.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable nominal 4e-6
    variable currents {1e-6 1.4e-6 2e-6 2.4e-6 2.8e-6 3.4e-6 4e-6 4.8e-6 5.6e-6 6.8e-6 8e-6 11e-6 16e-6}

    # Fit where the f0 codes put the loop OTAs. Above 8 uA the tail runs out of headroom and gm
    # bends away from the EKV form, so the top points are simulated and printed but not fitted.
    variable fit_low 1.4e-6
    variable fit_high 8e-6
    variable units 12
    variable compare_codes {15 31 63}
    variable q_nominal 7
    variable q_slices 31
    variable gain_codes {0 1 2 3}
    variable iv_lag_frequency 1.3e6
    variable hd3_amplitude 0.05
    variable sweep "ac dec 200 5k 20meg"
}

# sweep one OTA over its bias current at the loop's load
proc model::ota_control {} {
    variable currents
    variable nominal
    variable hd3_amplitude
    set lines {}
    foreach current $currents {
        lappend lines [string map [list @I $current] {
alterparam ibias = @I
alterparam acin = 1
alterparam acout = 0
reset
op
let tail = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]
set tail_text = "$&tail"
ac lin 1 1k 1k
let g1 = i(vo1)
let g2 = i(vo2)
set low = $curplot
ac lin 1 1.3meg 1.3meg
let gm1 = abs({$low}.g1)
let gm2 = abs({$low}.g2)
let lag1 = (cph({$low}.g1) - cph(i(vo1)))*180/pi
let lag2 = (cph({$low}.g2) - cph(i(vo2)))*180/pi
echo "otagain @I $tail_text $&gm1 $&gm2 $&lag1 $&lag2"
noise v(sense) vinp dec 10 10k 1meg
setplot previous
let vn = inoise_spectrum
let vn_low = vn[0]
let vn_high = vn[20]
echo "otanoise @I $&vn_low $&vn_high"
alterparam acin = 0
alterparam acout = 1
reset
ac lin 1 1k 1k
let r1 = 1/abs(real(i(vo1)))
set r1_text = "$&r1"
alter vo1 acmag = 0
alter vo2 acmag = 1
ac lin 1 1k 1k
let r2 = 1/abs(real(i(vo2)))
echo "otarout @I $r1_text $&r2"}]
    }

    # take the terminal capacitances and HD3 at the nominal current
    lappend lines [string map [list @I $nominal @A $hd3_amplitude] {
alterparam ibias = @I
alterparam acin = 0
alterparam acout = 1
reset
ac lin 1 1meg 1meg
let c1 = abs(imag(i(vo1)))/(2*pi*1e6)
set c1_text = "$&c1"
alter vo1 acmag = 0
alter vo2 acmag = 1
ac lin 1 1meg 1meg
let c2 = abs(imag(i(vo2)))/(2*pi*1e6)
set c2_text = "$&c2"
alter vo2 acmag = 0
alter vinn acmag = 1
ac lin 1 1meg 1meg
let cin = abs(imag(i(vinn)))/(2*pi*1e6)
echo "otacap $c1_text $c2_text $&cin"
alterparam ibias = 0
reset
alter vo1 acmag = 0
alter vinn acmag = 1
ac lin 1 1meg 1meg
let cin_off = abs(imag(i(vinn)))/(2*pi*1e6)
set cin_off_text = "$&cin_off"
alter vinn acmag = 0
alter vo1 acmag = 1
ac lin 1 1meg 1meg
let c1_off = abs(imag(i(vo1)))/(2*pi*1e6)
echo "otaoff $&c1_off $cin_off_text"
alterparam ibias = @I
alterparam acin = 1
alterparam acout = 0
alterparam vdiff = @A
reset
tran 5n 30u 10u 5n
linearize i(vo1)
let npts = length(time)
let x = i(vo1)[0,npts-2]
let t = time[0,npts-2]
let w = 2*pi*1e5
let h1 = sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
let h3 = sqrt(mean(x*sin(3*w*t))^2 + mean(x*cos(3*w*t))^2)
let hd3 = db(h3/h1)
echo "otahd3 $&hd3"}]
    return [join $lines \n]
}

# step both DACs over their codes from the live bias
proc model::dac_control {vdd} {
    set lines {}
    foreach {source bits codes tag} {vb 7 128 dacf0 vq 5 32 dacq} {
        if {$tag eq "dacq"} {
            lappend lines [bit_lines vb 7 $vdd 31]
        } else {
            lappend lines [bit_lines vq 5 $vdd 7]
        }
        for {set code 0} {$code < $codes} {incr code} {
            lappend lines [bit_lines $source $bits $vdd $code] op
            if {$tag eq "dacf0"} {
                lappend lines "let currents = vector(4)" "let currents\[0\] = i(vmref)" "let currents\[1\] = i(vl2)" \
                    "let currents\[2\] = i(vl3)" "let currents\[3\] = i(vmq)"
            } else {
                lappend lines "let currents = vector(3)" "let currents\[0\] = i(vmq)" "let currents\[1\] = i(vl1)" \
                    "let currents\[2\] = i(vl5)"
            }
            lappend lines "echo $tag $code \$&currents"
        }
    }
    return [join $lines \n]
}

# set the code sources of the DAC bench, high for a one bit
proc model::bit_lines {source bits vdd code} {
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "alter $source$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# fit the OTA from its sweep, as a dict of model parameters and side figures
proc model::fit_ota {log temp} {
    variable currents
    variable nominal
    variable hd3_amplitude
    set count [llength $currents]
    set gains [fit::rows $log otagain 6 $count]
    set noises [fit::rows $log otanoise 3 $count]
    set routs [fit::rows $log otarout 3 $count]
    lassign [lindex [fit::rows $log otacap 3 1] 0] cout1 cout2 cin
    lassign [lindex [fit::rows $log otaoff 2 1] 0] cout1_off cin_off
    set hd3 [lindex [fit::rows $log otahd3 1 1] 0 0]
    set ut [fit::thermal_voltage $temp]

    # keep the points inside the fitted range
    variable fit_low
    variable fit_high
    set inside {}
    foreach gain $gains noise $noises rout $routs {
        if {[lindex $gain 0] >= $fit_low * 0.999 && [lindex $gain 0] <= $fit_high * 1.001} {
            lappend inside [list $gain $noise $rout]
        }
    }
    if {[llength $inside] < 3} {
        error "only [llength $inside] OTA points lie from $fit_low to $fit_high A"
    }
    set gains [lmap point $inside {lindex $point 0}]
    set noises [lmap point $inside {lindex $point 1}]
    set routs [lmap point $inside {lindex $point 2}]
    set count [llength $inside]

    # tail mirror ratio and the EKV pair
    set ratios [lmap row $gains {expr {[lindex $row 1] / [lindex $row 0]}}]
    set tail_ratio [expr {[tcl::mathop::+ {*}$ratios] / $count}]
    set points [lmap row $gains {list [expr {$tail_ratio * [lindex $row 0] / 2}] [lindex $row 2]}]
    lassign [fit::ekv $points $ut] n ispec rms

    # out2 share, output resistances and the excess-phase pole
    set shares [lmap row $gains {expr {[lindex $row 3] / [lindex $row 2]}}]
    set out2_ratio [expr {[tcl::mathop::+ {*}$shares] / $count}]
    lassign [fit::power [lmap row $routs {lrange $row 0 1}] $nominal] rout1 rout1_slope
    lassign [fit::power [lmap row $routs {list [lindex $row 0] [lindex $row 2]}] $nominal] rout2 rout2_slope
    # The lead capacitors turn the lag into a small lead at the lowest currents, which no pole
    # describes, so the pole is fitted over the currents that still lag.
    set lagging [lmap row $gains {if {[lindex $row 4] > 0} {set row} else continue}]
    if {[llength $lagging] < 3} {
        error "only [llength $lagging] bias currents show a phase lag, too few for the pole's power law"
    }
    lassign [fit::power [lmap row $lagging {list [lindex $row 0] [fit::pole [lindex $row 4] 1.3e6]}] $nominal] pole pole_exponent

    # white and flicker noise from 10 kHz and 1 MHz, gamma at each current
    set gammas {}
    set flickers {}
    foreach noise $noises gain $gains {
        lassign $noise current low high
        set white [expr {($high ** 2 * 1e6 - $low ** 2 * 1e4) / (1e6 - 1e4)}]
        lappend gammas [expr {$white * [lindex $gain 2] / (4 * $fit::boltzmann * ($temp + 273.15))}]
        lappend flickers [expr {($low ** 2 - $white) * 1e4}]
    }
    set gamma [expr {[tcl::mathop::+ {*}$gammas] / $count}]
    set flicker [expr {max(0.0, [tcl::mathop::+ {*}$flickers] / $count)}]

    set parameters [dict create tail_ratio $tail_ratio n $n ispec $ispec out2_ratio $out2_ratio \
        inom $nominal rout1 $rout1 rout1_exponent [expr {-$rout1_slope}] \
        rout2 $rout2 rout2_exponent [expr {-$rout2_slope}] pole $pole pole_exponent $pole_exponent \
        cubic [fit::cubic $hd3 $hd3_amplitude] gamma $gamma flicker $flicker]
    set side [dict create gm_fit_rms_pct [expr {$rms * 100}] cout1 $cout1 cout2 $cout2 cin $cin \
        cout1_off $cout1_off cin_off $cin_off hd3_dbc $hd3]
    return [list $parameters $side]
}

# fit both DAC laws, each copy against its input current
proc model::fit_dacs {log} {
    set f0_rows [fit::rows $log dacf0 5 128]
    set q_rows [fit::rows $log dacq 4 32]
    set parameters [dict create]

    # reference current at the nominal code, which the f0 laws scale
    set iref [expr {abs([lindex $f0_rows 31 1])}]
    dict set parameters iref $iref
    foreach column {2 3 4} copy {2 3 q} {
        lassign [fit::line [lmap row $f0_rows {list [lindex $row 0] [expr {abs([lindex $row $column]) / $iref}]}]] offset slope
        dict set parameters f0_offset_$copy $offset
        dict set parameters f0_slope_$copy $slope
    }
    foreach column {2 3} copy {1 5} {
        lassign [fit::line [lmap row $q_rows {list [lindex $row 0] [expr {abs([lindex $row $column] / [lindex $row 1])}]}]] offset slope
        dict set parameters q_offset_$copy $offset
        dict set parameters q_slope_$copy $slope
    }
    return $parameters
}

# step OTA4 over its gain codes at the nominal slice current
proc model::iv_control {} {
    variable gain_codes
    variable nominal
    variable iv_lag_frequency
    set lines [list "alterparam ibias = $nominal"]
    foreach code $gain_codes {
        lappend lines [string map [list @G $code @F $iv_lag_frequency] {
alterparam gcode = @G
alterparam acin = 1
alterparam acout = 0
reset
op
ac lin 1 1k 1k
let g4 = i(vo4)
let g1 = i(vv1)
set low = $curplot
ac lin 1 @F @F
let ratio = abs({$low}.g4)/abs({$low}.g1)
let lag = (cph({$low}.g4) - cph(i(vo4)))*180/pi
set ratio_text = "$&ratio"
set lag_text = "$&lag"
alterparam acin = 0
alterparam acout = 1
reset
ac lin 1 1k 1k
let rout = 1/abs(real(i(vo4)))
echo "ivgain @G $ratio_text $lag_text $&rout"}]
    }

    # take the output capacitance at the reset code, and the on-resistance of the t3 switch
    lappend lines {
alterparam gcode = 2
reset
ac lin 1 1meg 1meg
let cout = abs(imag(i(vo4)))/(2*pi*1e6)
echo "ivcap $&cout"
alterparam acout = 0
alterparam actap = 1
reset
ac lin 1 1k 1k
let switch = abs(real(v(st3)))
echo "ivswitch $&switch"}
    return [join $lines \n]
}

# fit OTA4 from its gain-code steps: F/5 of each code, output resistance at F/5 = 1, excess-phase pole,
# and the tap switch's on-resistance
proc model::fit_iv {log} {
    variable gain_codes
    variable iv_lag_frequency
    set rows [fit::rows $log ivgain 4 [llength $gain_codes]]
    set cout [lindex [fit::rows $log ivcap 1 1] 0 0]
    set switch [lindex [fit::rows $log ivswitch 1 1] 0 0]
    set parameters [dict create rsel $switch]
    set routs {}
    set poles {}
    foreach row $rows {
        lassign $row code ratio lag rout
        if {$code ni $gain_codes} {
            error "OTA4 result has no gain code $code"
        }
        if {[dict exists $parameters fb_ratio_$code]} {
            error "OTA4 result holds gain code $code twice"
        }
        if {$ratio <= 0 || $rout <= 0} {
            error "OTA4 at gain code $code has no positive feedback ratio and output resistance"
        }
        dict set parameters fb_ratio_$code $ratio
        lappend routs [expr {$rout * $ratio}]
        lappend poles [fit::pole $lag $iv_lag_frequency]
    }
    dict set parameters rout4 [expr {[tcl::mathop::+ {*}$routs] / [llength $routs]}]
    dict set parameters pole4 [expr {[tcl::mathop::+ {*}$poles] / [llength $poles]}]
    return [list $parameters [dict create cout_iv $cout]]
}

# write the fitted model as the shiquad subcircuit
proc model::netlist {path parameters corner} {
    set lines [list "* Shiquad model fitted at corner $corner, written by tools/model.tcl" \
        ".model shiquad_fit shiquad"]
    dict for {name value} $parameters {
        lappend lines "+ $name=[format %.6g $value]"
    }
    lappend lines ".subckt shiquad vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 g_1 g_0 vdd vss" \
        "nmodel vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 g_1 g_0 vdd vss shiquad_fit" \
        ".ends shiquad"
    filter::spill $path [join $lines \n]
}

# load the compiled model ahead of the circuit
proc model::with_osdi {text osdi} {
    if {[regsub {\n\.control\n} $text "\n.control\npre_osdi $osdi\n" text] != 1} {
        error "the deck has no control block for the model"
    }
    return $text
}

# band-pass f0 and Q at some f0 codes, as code -> {f0 q peak}
proc model::band_pass {name header vdd codes netlists osdi} {
    variable q_nominal
    variable sweep
    set control [list [filter::code_lines q 5 $vdd $q_nominal]]
    foreach code $codes {
        lappend control [filter::code_lines f0 7 $vdd $code] [filter::band_pass_lines $name $code $sweep]
    }
    set text [filter::deck benches/bp.sp $header {} [join $control \n] $netlists]
    if {$osdi ne ""} {
        set text [with_osdi $text $osdi]
    }
    measure::band_points [filter::simulate $name $text] $name
}

# largest f0 error of the model against the transistors, in %
proc model::f0_error {transistor model} {
    set worst ""
    dict for {code point} $transistor {
        if {![dict exists $model $code]} {
            error "the model has no f0 at code $code"
        }
        set error [expr {abs([lindex [dict get $model $code] 0] / [lindex $point 0] - 1) * 100}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no f0 codes to compare"
    }
    return $worst
}

# all-pass group delay deviation up to f0/2, in %, from "apdelay FREQUENCY DELAY" lines
proc model::delay_deviation {text f0} {
    set rows [fit::rows $text apdelay 2]
    set reference [lindex $rows 0 1]
    if {$reference <= 0} {
        error "the all-pass delay at [lindex $rows 0 0] Hz is not positive"
    }
    if {[lindex $rows end 0] < $f0 / 2} {
        error "the all-pass sweep stops below f0/2"
    }
    set worst 0.0
    foreach row $rows {
        lassign $row frequency delay
        if {$frequency > $f0 / 2} break
        set worst [expr {max($worst, abs($delay / $reference - 1) * 100)}]
    }
    return $worst
}

# pick the Q code whose Q lies nearest a target, from points code -> {f0 q peak}
proc model::nearest_q {points target} {
    set best ""
    foreach code [lsort -integer [dict keys $points]] {
        set error [expr {abs([lindex [dict get $points $code] 1] - $target)}]
        if {$best eq "" || $error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    if {$best eq ""} {
        error "no Q codes to choose from"
    }
    return $best
}

# all-pass group delay from DC to past f0/2, as "apdelay FREQUENCY DELAY" lines
proc model::delay_control {vdd f0_code q_code stop} {
    return [join [list \
        [filter::code_lines f0 7 $vdd $f0_code] \
        [filter::code_lines q 5 $vdd $q_code] \
        "alter vmode_2n dc = 0" "alter vmode_1n dc = $vdd" "alter vmode_0n dc = $vdd" \
        "ac dec 100 10k [format %.6g $stop]" \
        "let phase = cph(v(vout))" \
        "let delay = -deriv(phase)/(2*pi)" \
        "let hz = real(frequency)" \
        "let k = 0" \
        "while k < length(hz)" \
        "  let point = vector(2)" \
        "  let point\[0\] = hz\[k\]" \
        "  let point\[1\] = delay\[k\]" \
        "  echo apdelay \$&point" \
        "  let k = k + 1" \
        "end"] \n]
}

# low-pass gain in dB at one frequency over the Q and gain codes, as "lpgain QCODE GAINCODE DB" lines
proc model::gain_control {vdd frequency q_codes} {
    variable gain_codes
    set lines [list [filter::code_lines f0 7 $vdd $filter::nominal_code] \
        "alter vmode_2n dc = $vdd" "alter vmode_1n dc = $vdd" "alter vmode_0n dc = $vdd"]
    foreach q_code $q_codes {
        lappend lines [filter::code_lines q 5 $vdd $q_code]
        foreach code $gain_codes {
            lappend lines [filter::code_lines g 2 $vdd $code] \
                "ac lin 1 [format %.6g $frequency] [format %.6g $frequency]" \
                "let gain = db(v(vout))" \
                "echo lpgain $q_code $code \$&gain" \
                "destroy all"
        }
    }
    return [join $lines \n]
}

# read "lpgain QCODE GAINCODE DB" lines into a dict Q code -> gain code -> dB
proc model::gain_points {text} {
    set points [dict create]
    foreach row [fit::rows $text lpgain 3] {
        lassign $row q_code code gain
        if {[dict exists $points $q_code $code]} {
            error "the gain sweep holds Q code $q_code and gain code $code twice"
        }
        dict set points $q_code $code $gain
    }
    return $points
}

# largest gain difference of the model against the transistors, in dB, from gain code -> dB
proc model::gain_error {transistor model} {
    set worst ""
    dict for {code gain} $transistor {
        if {![dict exists $model $code]} {
            error "the model has no gain at gain code $code"
        }
        set error [expr {abs([dict get $model $code] - $gain)}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no gain codes to compare"
    }
    return $worst
}

proc model::run {} {
    global env
    variable root
    variable units
    variable compare_codes
    variable q_nominal
    variable q_slices
    variable gain_codes
    variable sweep
    set header [filter::slurp $env(SIGNOFF_HEADER)]
    set vdd $env(SIGNOFF_VDD)
    set temp $env(SIGNOFF_TEMP)
    set corner $env(SIGNOFF_CORNER)
    set figures [dict create]

    # simulate the blocks at this corner
    puts stderr "model: MIM unit"
    set unit [expr {[measure::figure [filter::simulate mim [filter::deck benches/mim.sp $header]] c_unit_pf] * 1e-12}]
    puts stderr "model: OTA over [llength $model::currents] bias currents"
    lassign [fit_ota [filter::simulate ota [filter::deck benches/ota.sp $header {} [ota_control]]] $temp] ota side
    puts stderr "model: bias and both DACs over their codes"
    set dacs [fit_dacs [filter::simulate dacs [filter::deck benches/dac.sp $header {} [dac_control $vdd]]]]
    puts stderr "model: OTA4 over its gain codes"
    lassign [fit_iv [filter::simulate iv [filter::deck benches/iv.sp $header {} [iv_control]]]] iv iv_side

    # add the wiring of the loop and of the output to the capacitors
    set loop_wires [fit::net_caps [filter::slurp $env(SIGNOFF_NETLIST)] loop_core {v1 v2}]
    set top [filter::slurp [file join $root cells/shiquad.spice]]
    set core_wires [fit::net_caps $top shiquad_core {vout t2}]
    set top_wires [fit::net_caps $top shiquad {vout}]
    dict with side {}
    dict with iv_side {}

    # C1 holds OTA1's first slice and OTA3 live, and two gm1 slices and three OTA5 slices off
    set c1 [expr {$units * $unit + [dict get $loop_wires v1] + 2 * $cout1 + 2 * $cin + 2 * $cout1_off + 5 * $cin_off}]
    set c2 [expr {$units * $unit + [dict get $loop_wires v2] + $cout1 + $cin}]
    set cin_live [expr {max(0.0, $cin - $cin_off)}]
    set cout_live [expr {max(0.0, $cout1 - $cout1_off)}]

    # vout holds one tap, OTA4's output with the selector, and OTA4's three segment inputs, one of them live
    set cout [expr {$cout2 + $cout_iv + $cin + 2 * $cin_off + [dict get $core_wires vout] + [dict get $core_wires t2] + [dict get $top_wires vout]}]
    set parameters [dict merge $dacs $ota $iv [dict create c1 $c1 c2 $c2 cout $cout cin_live $cin_live cout_live $cout_live]]
    puts stderr "model: C1 [format %.3f [expr {$c1 * 1e12}]] pF, C2 [format %.3f [expr {$c2 * 1e12}]] pF"

    # compile the model and write its netlist
    set osdi [file join $env(SIGNOFF_DIR) shiquad.osdi]
    puts stderr "model: compiling model/shiquad.va"
    exec openvaf [file join $root model/shiquad.va] -o $osdi >@ stderr 2>@ stderr
    set netlist [file join $env(SIGNOFF_DIR) shiquad_model.spice]
    netlist $netlist $parameters $corner

    # compare band-pass f0 and Q with the transistors
    puts stderr "model: band-pass at f0 codes $compare_codes, transistors and model"
    set transistor [band_pass transistor $header $vdd $compare_codes {} ""]
    set model [band_pass model $header $vdd $compare_codes [list $netlist] $osdi]
    dict set figures f0_err_pct [format %.3f [f0_error $transistor $model]]
    foreach code $compare_codes {
        dict set figures f0_code${code}_transistor_mhz [format %.5f [expr {[lindex [dict get $transistor $code] 0] / 1e6}]]
        dict set figures f0_code${code}_model_mhz [format %.5f [expr {[lindex [dict get $model $code] 0] / 1e6}]]
    }
    dict set figures q_transistor [format %.4f [lindex [dict get $transistor 31] 1]]
    dict set figures q_model [format %.4f [lindex [dict get $model 31] 1]]

    # compare the low-pass gain at f0/10 over the gain codes, at one and at three slices
    set frequency [expr {[lindex [dict get $transistor 31] 0] / 10}]
    puts stderr "model: low-pass gain at [format %.1f [expr {$frequency / 1e3}]] kHz over gain codes $gain_codes, Q codes $q_nominal and $q_slices"
    set control [gain_control $vdd $frequency [list $q_nominal $q_slices]]
    set gains_transistor [gain_points [filter::simulate gain_transistor [filter::deck benches/bp.sp $header {} $control]]]
    set text [with_osdi [filter::deck benches/bp.sp $header {} $control [list $netlist]] $osdi]
    set gains_model [gain_points [filter::simulate gain_model $text]]
    set gain_err [gain_error [dict get $gains_transistor $q_nominal] [dict get $gains_model $q_nominal]]
    set gain_err_slices [gain_error [dict get $gains_transistor $q_slices] [dict get $gains_model $q_slices]]
    foreach code $gain_codes {
        set transistor_gain [dict get $gains_transistor $q_nominal $code]
        set model_gain [dict get $gains_model $q_nominal $code]
        dict set figures gain_g${code}_transistor_db [format %.3f $transistor_gain]
        dict set figures gain_g${code}_model_db [format %.3f $model_gain]
        dict set figures gain_g${code}_diff_db [format %.3f [expr {$model_gain - $transistor_gain}]]
    }
    dict set figures gain_err_db [format %.3f $gain_err]
    dict set figures gain_q${q_slices}_err_db [format %.3f $gain_err_slices]

    # compare noise and THD at the nominal codes
    foreach {bench figure suffix} {noise vn_uvrms uvrms thd thd_dbc dbc} {
        puts stderr "model: $bench at the nominal codes, transistors and model"
        set text [filter::deck benches/$bench.sp $header]
        dict set figures ${bench}_transistor_$suffix [format %.3f [measure::figure [filter::simulate ${bench}_transistor $text] $figure]]
        set text [with_osdi [filter::deck benches/$bench.sp $header {} "" [list $netlist]] $osdi]
        dict set figures ${bench}_model_$suffix [format %.3f [measure::figure [filter::simulate ${bench}_model $text] $figure]]
    }

    # sweep the model's tuning laws
    puts stderr "model: tuning sweeps on the model"
    set control [list [filter::code_lines q 5 $vdd $q_nominal]]
    for {set code 0} {$code <= 127} {incr code} {
        lappend control [filter::code_lines f0 7 $vdd $code] [filter::band_pass_lines tunef0 $code $sweep]
    }
    lappend control [filter::code_lines f0 7 $vdd $filter::nominal_code]
    for {set code 0} {$code <= 31} {incr code} {
        lappend control [filter::code_lines q 5 $vdd $code] [filter::band_pass_lines tuneq $code $sweep]
    }
    set text [with_osdi [filter::deck benches/bp.sp $header {} [join $control \n] [list $netlist]] $osdi]
    set log [filter::simulate tune_model $text]
    set f0_points [measure::band_points $log tunef0]
    set q_points [measure::band_points $log tuneq]
    if {[dict size $f0_points] != 128 || [dict size $q_points] != 32} {
        error "the model's sweeps gave [dict size $f0_points] f0 codes and [dict size $q_points] Q codes"
    }
    lassign [measure::tuning_span $f0_points $filter::nominal_code 0.10] f0_min f0_max
    dict set figures tune_f0_min_mhz [format %.5f [expr {$f0_min / 1e6}]]
    dict set figures tune_f0_max_mhz [format %.5f [expr {$f0_max / 1e6}]]
    dict set figures tune_q_dev_pct [format %.3f [measure::q_deviation $f0_points $filter::nominal_code 0.5e6 2.0e6]]

    # all-pass group delay at the Q code nearest 0.58
    set ap_code [nearest_q $q_points 0.58]
    lassign [dict get $q_points $ap_code] ap_f0 ap_q
    puts stderr "model: all-pass delay at Q code $ap_code (Q [format %.3f $ap_q])"
    set text [with_osdi [filter::deck benches/bp.sp $header {} \
        [delay_control $vdd $filter::nominal_code $ap_code [expr {0.6 * $ap_f0}]] [list $netlist]] $osdi]
    dict set figures ap_qcode $ap_code
    dict set figures ap_q [format %.4f $ap_q]
    dict set figures ap_gd_dev_pct [format %.3f [delay_deviation [filter::simulate allpass $text] $ap_f0]]

    # report the fitted parameters beside the figures
    dict set figures fit_n [format %.4f [dict get $ota n]]
    dict set figures fit_ispec_ua [format %.4f [expr {[dict get $ota ispec] * 1e6}]]
    dict set figures fit_gm_rms_pct [format %.3f [dict get $side gm_fit_rms_pct]]
    dict set figures fit_iref_ua [format %.4f [expr {[dict get $dacs iref] * 1e6}]]
    dict set figures fit_c_unit_pf [format %.4f [expr {$unit * 1e12}]]
    dict set figures fit_c1_pf [format %.4f [expr {$c1 * 1e12}]]
    dict set figures fit_c2_pf [format %.4f [expr {$c2 * 1e12}]]
    dict set figures fit_pole_mhz [format %.3f [expr {[dict get $ota pole] / 1e6}]]
    dict set figures fit_rout1_mohm [format %.3f [expr {[dict get $ota rout1] / 1e6}]]
    foreach code $gain_codes {
        dict set figures fit_fb_ratio_g$code [format %.4f [dict get $iv fb_ratio_$code]]
    }
    dict set figures fit_rout4_mohm [format %.3f [expr {[dict get $iv rout4] / 1e6}]]
    dict set figures fit_pole4_mhz [format %.3f [expr {[dict get $iv pole4] / 1e6}]]
    dict set figures fit_rsel_kohm [format %.3f [expr {[dict get $iv rsel] / 1e3}]]
    dict set figures fit_cin_live_ff [format %.2f [expr {$cin_live * 1e15}]]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        set figures [model::run]
    } on error message {
        puts stderr "model: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
