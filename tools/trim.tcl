# Shiquad f0 trim search
source [file join [file dirname [file normalize [info script]]] filter.tcl]

try {
    set header [filter::slurp $env(SIGNOFF_HEADER)]

    # sweep the codes at 27 C and 1.8 V on the corner's process and passives
    puts stderr "trim: sweeping f0 codes $filter::trim_first to $filter::trim_last at 27 C and 1.8 V"
    lassign [filter::trim_search $header] code points
    puts stderr "trim: code $code is nearest 1 MHz"

    # hold the code at the corner's own temperature and supply
    set control "[filter::code_lines f0 7 $env(SIGNOFF_VDD) $code]\n[filter::band_pass_lines trimpoint $code]"
    set held [filter::simulate held [filter::deck benches/bp.sp $header {} $control]]
    set f0 [dict get [measure::sweep_points $held] $code]
} on error message {
    puts stderr "trim: $message"
    exit 1
}

puts "code = $code"
puts "f0_27c_mhz = [format %.5f [expr {[dict get $points $code] / 1e6}]]"
puts "f0_mhz = [format %.5f [expr {$f0 / 1e6}]]"
