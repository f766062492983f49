# Shiquad tuning law over the f0 and Q codes
source [file join [file dirname [file normalize [info script]]] filter.tcl]

set q_nominal 7
set q_last 31
set f0_last 127
# Take 200 points a decade, which holds the interpolated f0 within 0.01% and so resolves the
# 0.3% steps at the top codes. Start at 5 kHz because code 0 sits near 60 kHz.
set sweep "ac dec 200 5k 20meg"

proc mhz {value} {
    format %.5f [expr {$value / 1e6}]
}

try {
    set header [filter::slurp $env(SIGNOFF_HEADER)]
    set vdd $env(SIGNOFF_VDD)

    # step the f0 code at the nominal Q code
    set control [list [filter::code_lines q 5 $vdd $q_nominal]]
    for {set code 0} {$code <= $f0_last} {incr code} {
        lappend control [filter::code_lines f0 7 $vdd $code] [filter::band_pass_lines tunef0 $code $sweep]
    }

    # step the Q code at the nominal f0 code
    lappend control [filter::code_lines f0 7 $vdd $filter::nominal_code]
    for {set code 0} {$code <= $q_last} {incr code} {
        lappend control [filter::code_lines q 5 $vdd $code] [filter::band_pass_lines tuneq $code $sweep]
    }

    puts stderr "tune: [expr {$f0_last + 1}] f0 codes and [expr {$q_last + 1}] Q codes in one AC session"
    set log [filter::simulate tune [filter::deck benches/bp.sp $header {} [join $control \n]]]
    set f0_points [measure::band_points $log tunef0]
    set q_points [measure::band_points $log tuneq]
    if {[dict size $f0_points] != $f0_last + 1 || [dict size $q_points] != $q_last + 1} {
        error "the sweep gave [dict size $f0_points] f0 codes and [dict size $q_points] Q codes"
    }

    # count the folds of each law
    set f0_nonmono [measure::wrong_steps [dict map {code point} $f0_points {lindex $point 0}] rise]
    set q_nonmono [measure::wrong_steps [dict map {code point} $q_points {lindex $point 1}] fall]
    puts stderr "tune: $f0_nonmono f0 steps do not rise, $q_nonmono Q steps do not fall"

    # find the span with Q held within 10%
    lassign [measure::tuning_span $f0_points $filter::nominal_code 0.10] f0_min f0_max
    set q_dev [measure::q_deviation $f0_points $filter::nominal_code 0.5e6 2.0e6]

    # find the smallest f0 step, which shows how near the law comes to a fold
    set step_min ""
    for {set code 1} {$code <= $f0_last} {incr code} {
        set step [expr {([lindex [dict get $f0_points $code] 0] / [lindex [dict get $f0_points [expr {$code - 1}]] 0] - 1) * 100}]
        if {$step_min eq "" || $step < $step_min} {
            set step_min $step
            set step_code $code
        }
    }
} on error message {
    puts stderr "tune: $message"
    exit 1
}

puts "f0_nonmono = $f0_nonmono"
puts "q_nonmono = $q_nonmono"
puts "f0_step_min_pct = [format %.4f $step_min]"
puts "f0_step_min_code = $step_code"
foreach code [list 0 $filter::nominal_code 63 $f0_last] {
    lassign [dict get $f0_points $code] f0 q peak
    puts "f0_code${code}_mhz = [mhz $f0]"
    puts "q_f0code${code} = [format %.4f $q]"
    puts "peak_f0code${code} = [format %.4f $peak]"
}
foreach code [list 0 $q_nominal $q_last] {
    puts "q_qcode${code} = [format %.4f [lindex [dict get $q_points $code] 1]]"
}
puts "tune_f0_min_mhz = [mhz $f0_min]"
puts "tune_f0_max_mhz = [mhz $f0_max]"
puts "tune_q_dev_pct = [format %.3f $q_dev]"
