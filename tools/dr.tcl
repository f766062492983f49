# Shiquad dynamic range at nominal codes
source [file join [file dirname [file normalize [info script]]] filter.tcl]
source [file join [file dirname [file normalize [info script]]] dynamic_range.tcl]

set thd_limit -40.0
set swings {50 100 150 200 300 400}
set order 2
set f0_nominal 1e6

# run the low-pass tone at one input swing in mVpp, as {thd fund}
proc tone {header swing} {
    set name dr_tone_[string map {. p} $swing]mvpp
    set log [filter::simulate $name [filter::deck benches/thd.sp $header [list vpp ${swing}m]]]
    set point [dr::tone $log]
    puts stderr "dr: $swing mVpp gives THD [format %.2f [lindex $point 0]] dBc, fundamental [format %.2f [lindex $point 1]] mV"
    return $point
}

try {
    set header [filter::slurp $env(SIGNOFF_HEADER)]
    set vdd [measure::number $env(SIGNOFF_VDD) "supply voltage"]

    # step the swing up to the first tone past the THD limit
    set points [dict create]
    foreach swing $swings {
        set swing [format %.1f $swing]
        dict set points $swing [tone $header $swing]
        if {[lindex [dict get $points $swing] 0] >= $thd_limit} break
    }

    # refine once at the interpolated swing
    set estimate [format %.1f [lindex [dr::crossing $points $thd_limit] 0]]
    if {![dict exists $points $estimate]} {
        dict set points $estimate [tone $header $estimate]
    }
    lassign [dr::crossing $points $thd_limit] swing fund
    set vout [expr {$fund / sqrt(2)}]

    # integrate the output noise and read the supply current at nominal codes
    puts stderr "dr: noise at nominal codes"
    set log [filter::simulate dr_noise [filter::deck benches/noise.sp $header]]
    set noise [measure::figure $log vn_uvrms]
    set power [expr {[measure::figure $log idd_op_ua] * $vdd}]

    set figures [dr::figures $vout $noise $power $f0_nominal $order]
} on error message {
    puts stderr "dr: $message"
    exit 1
}

puts "tone_runs = [dict size $points]"
puts "amp_40dbc_mvpp = [format %.2f $swing]"
puts "vout_40dbc_mvrms = [format %.3f $vout]"
puts "vn_uvrms = [format %.3f $noise]"
puts "power_uw = [format %.2f $power]"
puts "dr_db = [format %.2f [dict get $figures dr_db]]"
puts "fom_fj = [format %.4f [dict get $figures fom_fj]]"
