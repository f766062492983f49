# Shiquad tuning plane over the f0 and Q codes
source [file join [file dirname [file normalize [info script]]] filter.tcl]

set q_nominal 7
set q_last 31
set f0_last 127
set f0_planes {0 7 31}
set q_planes {0 31 63 95 127}
set idd_q_codes {0 7 8 15 16 31}

# Take 100 points a decade, which holds the interpolated f0 within about 0.05%, well under the
# 0.37% step at the top code. The nominal plane sweeps from 50 kHz, under code 0's lower -3 dB
# point at ss_cold, and the others sweep 1/6 to 6 times the f0 that it found, wide enough for Q 0.3.
set full_sweep "ac dec 100 50k 20meg"

# Step the sources up from zero for each operating point. Every code change otherwise falls back
# to gmin stepping, which took three times as long, and the two agree within 0.01% of f0.
set options "option klu noopiter gminsteps=0"

proc mhz {value} {
    format %.5f [expr {$value / 1e6}]
}

proc window {f0} {
    format "ac dec 100 %.6g %.6g" [expr {$f0 / 6}] [expr {$f0 * 6}]
}

try {
    set header [filter::slurp $env(SIGNOFF_HEADER)]
    set vdd $env(SIGNOFF_VDD)

    # step the f0 code at the nominal Q code over the whole window
    set control [list $options [filter::code_lines q 5 $vdd $q_nominal]]
    for {set code 0} {$code <= $f0_last} {incr code} {
        lappend control [filter::code_lines f0 7 $vdd $code] [filter::band_pass_lines f0plane$q_nominal $code $full_sweep]
    }
    puts stderr "tune: f0 codes 0 to $f0_last at Q code $q_nominal"
    set log [filter::simulate tune_nominal [filter::deck benches/bp.sp $header {} [join $control \n]]]
    set planes [dict create f0plane$q_nominal [measure::band_points $log f0plane$q_nominal]]
    set reference [dict map {code point} [dict get $planes f0plane$q_nominal] {lindex $point 0}]

    # step the f0 code at the other Q codes, and the Q code at the chosen f0 codes, in two runs side by side
    set halves [list {} {}]
    set half 0
    foreach q_code $f0_planes {
        if {$q_code == $q_nominal} continue
        set control [list $options [filter::code_lines q 5 $vdd $q_code]]
        for {set code 0} {$code <= $f0_last} {incr code} {
            lappend control [filter::code_lines f0 7 $vdd $code] [filter::band_pass_lines f0plane$q_code $code [window [dict get $reference $code]]]
        }
        lset halves $half [concat [lindex $halves $half] $control]
        set half [expr {1 - $half}]
    }
    foreach f0_code $q_planes {
        set control [list [filter::code_lines f0 7 $vdd $f0_code]]
        for {set code 0} {$code <= $q_last} {incr code} {
            lappend control [filter::code_lines q 5 $vdd $code]
            if {$code in $idd_q_codes} {
                lappend control "op" "let idd_point = -i(vdd)*1e6" "echo idd $f0_code $code \$&idd_point" "destroy all"
            }
            lappend control [filter::band_pass_lines qplane$f0_code $code [window [dict get $reference $f0_code]]]
        }
        lset halves $half [concat [lindex $halves $half] $control]
        set half [expr {1 - $half}]
    }
    puts stderr "tune: f0 codes at Q codes [join $f0_planes {, }], Q codes at f0 codes [join $q_planes {, }], in two runs"
    set texts [lmap control $halves {filter::deck benches/bp.sp $header {} [join $control \n]}]
    set log [join [filter::simulate_all {tune_planes_a tune_planes_b} $texts] \n]
    foreach q_code $f0_planes {
        if {$q_code != $q_nominal} {
            dict set planes f0plane$q_code [measure::band_points $log f0plane$q_code]
        }
    }
    foreach f0_code $q_planes {
        dict set planes qplane$f0_code [measure::band_points $log qplane$f0_code]
    }
    dict for {tag points} $planes {
        set expected [expr {[string match f0plane* $tag] ? $f0_last + 1 : $q_last + 1}]
        if {[dict size $points] != $expected} {
            error "plane $tag gave [dict size $points] of $expected codes"
        }
    }

    # read the supply current at the corners of the plane
    set idd [dict create]
    foreach line [split $log \n] {
        if {[regexp {^idd (\d+) (\d+) (\S+)$} [string trim $line] -> f0_code q_code value]} {
            dict set idd "$f0_code $q_code" [measure::number $value "supply current at f0 code $f0_code, Q code $q_code"]
        }
    }
    if {[dict size $idd] != [llength $q_planes] * [llength $idd_q_codes]} {
        error "the plane gave [dict size $idd] supply currents"
    }

    # count the folds of each law over the planes
    set f0_nonmono 0
    foreach q_code $f0_planes {
        set steps [measure::wrong_steps [dict map {code point} [dict get $planes f0plane$q_code] {lindex $point 0}] rise]
        dict set f0_steps $q_code $steps
        incr f0_nonmono $steps
    }
    set q_nonmono 0
    set shift_max 0
    foreach f0_code $q_planes {
        set points [dict get $planes qplane$f0_code]
        set steps [measure::wrong_steps [dict map {code point} $points {lindex $point 1}] fall]
        dict set q_steps $f0_code $steps
        incr q_nonmono $steps
        set shift [measure::spread_pct [lmap {code point} $points {lindex $point 0}]]
        dict set shifts $f0_code $shift
        if {$shift > $shift_max} {
            set shift_max $shift
            set shift_code $f0_code
        }
    }
    puts stderr "tune: $f0_nonmono f0 steps do not rise, $q_nonmono Q steps do not fall, f0 moves up to [format %.3f $shift_max]% across the Q codes"

    # find the span with Q held within 10%
    set nominal_points [dict get $planes f0plane$q_nominal]
    lassign [measure::tuning_span $nominal_points $filter::nominal_code 0.10] f0_min f0_max
    set q_dev [measure::q_deviation $nominal_points $filter::nominal_code 0.5e6 2.0e6]

    # find the smallest f0 step, which shows how near the law comes to a fold
    set step_min ""
    for {set code 1} {$code <= $f0_last} {incr code} {
        set step [expr {([dict get $reference $code] / [dict get $reference [expr {$code - 1}]] - 1) * 100}]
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
foreach q_code $f0_planes {
    puts "f0_nonmono_qcode$q_code = [dict get $f0_steps $q_code]"
}
foreach f0_code $q_planes {
    puts "q_nonmono_f0code$f0_code = [dict get $q_steps $f0_code]"
    puts "f0_shift_f0code${f0_code}_pct = [format %.4f [dict get $shifts $f0_code]]"
}
puts "f0_shift_q_pct = [format %.4f $shift_max]"
puts "f0_shift_code = $shift_code"
puts "f0_step_min_pct = [format %.4f $step_min]"
puts "f0_step_min_code = $step_code"
foreach q_code $f0_planes {
    foreach code [list 0 $filter::nominal_code 63 $f0_last] {
        lassign [dict get $planes f0plane$q_code $code] f0 q peak
        puts "f0_code${code}_qcode${q_code}_mhz = [mhz $f0]"
        puts "q_f0code${code}_qcode${q_code} = [format %.4f $q]"
    }
}
foreach f0_code $q_planes {
    foreach code [list 0 $q_nominal 8 15 16 $q_last] {
        puts "q_qcode${code}_f0code$f0_code = [format %.4f [lindex [dict get $planes qplane$f0_code $code] 1]]"
    }
}
set idd_max 0
dict for {point value} $idd {
    lassign $point f0_code q_code
    puts "idd_f0code${f0_code}_qcode${q_code}_ua = [format %.2f $value]"
    set idd_max [expr {max($idd_max, $value)}]
}
puts "idd_plane_max_ua = [format %.2f $idd_max]"
puts "tune_f0_min_mhz = [mhz $f0_min]"
puts "tune_f0_max_mhz = [mhz $f0_max]"
puts "tune_q_dev_pct = [format %.3f $q_dev]"
