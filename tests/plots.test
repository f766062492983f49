# Plot data tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools plots.tcl]

proc table_file {text} {
    set path [makeFile $text plot_table.txt]
    return $path
}

# wrdata tables
test plots-table-scale "the repeated scale column is read once" -body {
    set table [plots::table [table_file " frequency frequency a b\n 1 1 2 3\n 10 10 4 5\n"]]
    list [dict keys $table] [dict get $table frequency] [dict get $table b]
} -cleanup {
    removeFile plot_table.txt
} -result {{frequency a b} {1 10} {3 5}}

test plots-table-garbled "a short row fails" -body {
    plots::table [table_file " time a\n 0 1\n 1e-9\n"]
} -cleanup {
    removeFile plot_table.txt
} -returnCodes error -match glob -result "garbled row*"

test plots-table-nan "a value that is not a number fails" -body {
    plots::table [table_file " time a\n 0 nan\n"]
} -cleanup {
    removeFile plot_table.txt
} -returnCodes error -match glob -result "*not a finite number*"

# all-pass group delay from the phase
test plots-delay "a phase falling by 2 pi per MHz is a delay of 1 us" -body {
    set pi [expr {acos(-1)}]
    set path [table_file " frequency lp_db bp_db hp_db bs_db ap_db ap_phase\n 1e6 0 0 0 0 0 0\n 2e6 0 0 0 0 0 [expr {-2 * $pi}]\n 3e6 0 0 0 0 0 [expr {-4 * $pi}]\n"]
    lmap row [plots::modes_rows $path] {format %.3f [lindex $row 7]}
} -cleanup {
    removeFile plot_table.txt
} -result {1.000 1.000 1.000}

# tuning lines
test plots-tune "codes come out in order with f0 in MHz" -body {
    set rows [plots::tune_rows [table_file "tuneq 10 1.0 6e5 1.5e6\ntuneq 2 1.0 5e5 2e6\n"] tuneq]
    lmap row $rows {lmap value $row {format %.4g $value}}
} -cleanup {
    removeFile plot_table.txt
} -result {{2 1 0.6667} {10 0.9487 1.054}}

cleanupTests
