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
                lappend lines "let currents = vector(5)" "let currents\[0\] = i(vmref)" "let currents\[1\] = i(vl2)" \
                    "let currents\[2\] = i(vl3)" "let currents\[3\] = i(vl4)" "let currents\[4\] = i(vmq)"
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
    lassign [fit::power [lmap row $gains {list [lindex $row 0] [fit::pole [lindex $row 4] 1.3e6]}] $nominal] pole pole_exponent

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
    set side [dict create gm_fit_rms_pct [expr {$rms * 100}] cout1 $cout1 cout2 $cout2 cin $cin hd3_dbc $hd3]
    return [list $parameters $side]
}

# fit both DAC laws, each copy against its input current
proc model::fit_dacs {log} {
    set f0_rows [fit::rows $log dacf0 6 128]
    set q_rows [fit::rows $log dacq 4 32]
    set parameters [dict create]

    # reference current at the nominal code, which the f0 laws scale
    set iref [expr {abs([lindex $f0_rows 31 1])}]
    dict set parameters iref $iref
    foreach column {2 3 4 5} copy {2 3 4 q} {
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

# write the fitted model as the shiquad subcircuit
proc model::netlist {path parameters corner} {
    set lines [list "* Shiquad model fitted at corner $corner, written by tools/model.tcl" \
        ".model shiquad_fit shiquad"]
    dict for {name value} $parameters {
        lappend lines "+ $name=[format %.6g $value]"
    }
    lappend lines ".subckt shiquad vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 vdd vss" \
        "nmodel vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 vdd vss shiquad_fit" \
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

proc model::run {} {
    global env
    variable root
    variable units
    variable compare_codes
    variable q_nominal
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

    # add the wiring of the loop and of the output to the capacitors
    set loop_wires [fit::net_caps [filter::slurp $env(SIGNOFF_NETLIST)] loop_core {v1 v2}]
    set top [filter::slurp [file join $root cells/shiquad.spice]]
    set core_wires [fit::net_caps $top shiquad_core {vout t2}]
    set top_wires [fit::net_caps $top shiquad {vout}]
    dict with side {}
    set c1 [expr {$units * $unit + [dict get $loop_wires v1] + 2 * $cout1 + 3 * $cin}]
    set c2 [expr {$units * $unit + [dict get $loop_wires v2] + $cout1 + $cin}]
    set cout [expr {2 * $cout2 + $cin + [dict get $core_wires vout] + [dict get $core_wires t2] + [dict get $top_wires vout]}]
    set parameters [dict merge $dacs $ota [dict create c1 $c1 c2 $c2 cout $cout]]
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
