# Shiquad low-pass THD at the worse f0 code
source [file join [file dirname [file normalize [info script]]] filter.tcl]

try {
    set header [filter::slurp $env(SIGNOFF_HEADER)]

    # find the corner's trimmed code by the trim search
    puts stderr "thd: trim search over f0 codes $filter::trim_first to $filter::trim_last at 27 C and 1.8 V"
    set trim [lindex [filter::trim_search $header] 0]
    puts stderr "thd: trimmed f0 code $trim"

    # run the tone at the nominal and the trimmed code
    set runs [filter::run_codes thd benches/thd.sp $header [list $filter::nominal_code $trim] thd_dbc]
    set figures [dict map {code run} $runs {lindex $run 0}]
    set levels [dict map {code run} $runs {measure::figure [lindex $run 1] fund_mv}]
    set worse [measure::worse_code $figures]
    puts stderr "thd: f0 code $worse is the worse"
} on error message {
    puts stderr "thd: $message"
    exit 1
}

puts "trim_code = $trim"
puts "thd_code${filter::nominal_code}_dbc = [format %.3f [dict get $figures $filter::nominal_code]]"
puts "thd_trim_dbc = [format %.3f [dict get $figures $trim]]"
puts "fund_code${filter::nominal_code}_mv = [format %.3f [dict get $levels $filter::nominal_code]]"
puts "fund_trim_mv = [format %.3f [dict get $levels $trim]]"
puts "worse_code = $worse"
puts "thd_dbc = [format %.3f [dict get $figures $worse]]"
