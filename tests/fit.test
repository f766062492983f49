# Model fit tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools model.tcl]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# make EKV points at some drain currents
proc ekv_points {currents n ispec ut} {
    lmap id $currents {list $id [fit::ekv_gm $id $n $ispec $ut]}
}

set ut [fit::thermal_voltage 27]

test fit-ekv-known "n and Ispec come back within 1% from exact points" -body {
    lassign [fit::ekv [ekv_points {2.8e-6 4e-6 5.7e-6 8e-6 11e-6 16e-6} 1.35 7e-6 $ut] $ut] n ispec
    list [near $n 1.35 0.01] [near $ispec 7e-6 0.01]
} -result {1 1}

test fit-ekv-weak "a weak-inversion Ispec far above the currents comes back too" -body {
    lassign [fit::ekv [ekv_points {0.1e-6 0.2e-6 0.5e-6 1e-6 2e-6} 1.5 40e-6 $ut] $ut] n ispec
    list [near $n 1.5 0.01] [near $ispec 40e-6 0.01]
} -result {1 1}

test fit-ekv-order "unequal points give the same fit in either order" -body {
    set points [ekv_points {1.4e-6 2.1e-6 5e-6 9.5e-6 13e-6} 1.2 3e-6 $ut]
    set up [fit::ekv $points $ut]
    set down [fit::ekv [lreverse $points] $ut]
    list [near [lindex $up 0] [lindex $down 0] 1e-9] [near [lindex $up 1] [lindex $down 1] 1e-9] \
        [near [lindex $up 0] 1.2 0.01] [near [lindex $up 1] 3e-6 0.01]
} -result {1 1 1 1}

test fit-ekv-too-few "two points cannot fix two parameters" -body {
    fit::ekv [ekv_points {1e-6 2e-6} 1.3 5e-6 $ut] $ut
} -returnCodes error -match glob -result {*at least three points*}

test fit-ekv-negative "a negative transconductance fails" -body {
    fit::ekv {{1e-6 3e-5} {2e-6 -5e-5} {4e-6 9e-5}} $ut
} -returnCodes error -match glob -result {*positive*}

test fit-line-known "a line through three points" -body {
    lassign [fit::line {{0 0.2} {10 0.3} {20 0.4}}] a b
    list [format %.6f $a] [format %.6f $b]
} -result {0.200000 0.010000}

test fit-power-known "a power law with a known exponent" -body {
    set points [lmap x {1 2 4 8} {list $x [expr {3.0 * ($x / 4.0) ** -0.5}]}]
    lassign [fit::power $points 4] y0 exponent
    list [format %.6f $y0] [format %.6f $exponent]
} -result {3.000000 -0.500000}

test fit-pole-known "one degree at 1.3 MHz is a pole near 74.5 MHz" -body {
    format %.2f [expr {[fit::pole 1.0 1.3e6] / 1e6}]
} -result {74.48}

test fit-pole-lead "a phase lead gives no pole" -body {
    fit::pole -0.5 1.3e6
} -returnCodes error -match glob -result {*no single pole*}

test fit-cubic-known "HD3 of a cubic with c = -10 at 50 mV peak gives c back" -body {
    set third [expr {10 * 0.05 ** 2 / 4}]
    set hd3 [expr {20 * log10($third / (1 - 3 * $third))}]
    format %.4f [fit::cubic $hd3 0.05]
} -result {-10.0000}

test fit-caps-known "capacitors on two nets of one subcircuit, other cells left out" -body {
    set text ".subckt other v1 vss\nC9 v1 vss 1p\n.ends\n.subckt loop_core v1 v2 vss\nCw0 v1 vss 1.5e-13\nCw1 V1 v2 20f\nX1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9\nCw2 v2 vss 0.1p\n.ends"
    set caps [fit::net_caps $text loop_core {v1 v2}]
    list [format %.1f [expr {[dict get $caps v1] * 1e15}]] [format %.1f [expr {[dict get $caps v2] * 1e15}]]
} -result {170.0 120.0}

test fit-caps-missing "a netlist without the cell fails" -body {
    fit::net_caps ".subckt ota a b\n.ends" loop_core {v1}
} -returnCodes error -match glob -result {*no subcircuit loop_core*}

test fit-caps-garbled "a capacitor line without a value fails" -body {
    fit::net_caps ".subckt loop_core v1 vss\nCw0 v1 vss\n.ends" loop_core {v1}
} -returnCodes error -match glob -result {*garbled*}

test fit-rows-missing "a block result without its lines fails" -body {
    fit::rows "otagain 4e-6 1.6e-5 1.4e-4 2.8e-4 1.0 1.0" otanoise 3
} -returnCodes error -match glob -result {*no otanoise lines*}

test fit-rows-garbled "a short or non-numeric block line fails" -body {
    list [catch {fit::rows "otarout 4e-6 1.6e6" otarout 3}] [catch {fit::rows "otarout 4e-6 1.6e6 nan" otarout 3}]
} -result {1 1}

test fit-rows-count "a sweep with a point missing fails" -body {
    fit::rows "dacq 0 1 2 3\ndacq 1 1 2 3" dacq 4 32
} -returnCodes error -match glob -result {*2 dacq lines, not 32*}

test model-ota-missing "an OTA result without its HD3 line fails" -body {
    set lines {}
    foreach current $model::currents {
        lappend lines "otagain $current [expr {4 * $current}] [expr {30 * $current}] [expr {60 * $current}] 1.0 1.0" \
            "otanoise $current 5e-8 2.5e-8" "otarout $current 1.6e6 0.8e6"
    }
    lappend lines "otacap 7e-15 1.6e-14 1.07e-13" "otaoff 5.4e-15 4.8e-14"
    model::fit_ota [join $lines \n] 27
} -returnCodes error -match glob -result {*no otahd3 lines*}

test model-ota-off-missing "an OTA result without its off-slice capacitances fails" -body {
    set lines {}
    foreach current $model::currents {
        lappend lines "otagain $current [expr {4 * $current}] [expr {30 * $current}] [expr {60 * $current}] 1.0 1.0" \
            "otanoise $current 5e-8 2.5e-8" "otarout $current 1.6e6 0.8e6"
    }
    lappend lines "otacap 7e-15 1.6e-14 1.07e-13" "otahd3 -40"
    model::fit_ota [join $lines \n] 27
} -returnCodes error -match glob -result {*no otaoff lines*}

# make OTA4 gain-code lines from F/5, the output resistance at F/5 = 1 and a pole
proc iv_lines {ratios rout pole} {
    set lines {}
    set code 0
    foreach ratio $ratios {
        set lag [expr {atan(1.3e6 / $pole) * 180 / acos(-1)}]
        lappend lines "ivgain $code $ratio $lag [expr {$rout / $ratio}]"
        incr code
    }
    lappend lines "ivcap 8.3e-14" "ivswitch 1450"
    return $lines
}

test model-iv-known "F/5 of each gain code, rout4, pole4 and the switch come back" -body {
    lassign [model::fit_iv [join [iv_lines {4.0 2.8 2.0 1.4} 1.7e6 100e6] \n]] parameters side
    list [dict get $parameters fb_ratio_0] [dict get $parameters fb_ratio_3] \
        [format %.4f [expr {[dict get $parameters rout4] / 1e6}]] [format %.3f [expr {[dict get $parameters pole4] / 1e6}]] \
        [dict get $parameters rsel] [dict get $side cout_iv]
} -result {4.0 1.4 1.7000 100.000 1450 8.3e-14}

test model-iv-order "gain-code lines in either order give the same fit" -body {
    set lines [iv_lines {3.98 2.79 1.99 1.39} 1.69e6 95e6]
    set up [lindex [model::fit_iv [join $lines \n]] 0]
    set down [lindex [model::fit_iv [join [lreverse $lines] \n]] 0]
    list [expr {[dict get $up fb_ratio_1] == [dict get $down fb_ratio_1]}] [near [dict get $up rout4] [dict get $down rout4] 1e-12] \
        [near [dict get $up pole4] [dict get $down pole4] 1e-12] [near [dict get $up rout4] 1.69e6 1e-9]
} -result {1 1 1 1}

test model-iv-missing "a gain code left out fails" -body {
    model::fit_iv [join [lreplace [iv_lines {4.0 2.8 2.0 1.4} 1.7e6 100e6] 1 1] \n]
} -returnCodes error -match glob -result {*3 ivgain lines, not 4*}

test model-iv-twice "a gain code given twice fails" -body {
    set lines [iv_lines {4.0 2.8 2.0 1.4} 1.7e6 100e6]
    lset lines 2 [string map {"ivgain 2 " "ivgain 1 "} [lindex $lines 2]]
    model::fit_iv [join $lines \n]
} -returnCodes error -match glob -result {*gain code 1 twice*}

test model-iv-unknown "a gain code outside 0 to 3 fails" -body {
    set lines [iv_lines {4.0 2.8 2.0 1.4} 1.7e6 100e6]
    lset lines 3 [string map {"ivgain 3 " "ivgain 4 "} [lindex $lines 3]]
    model::fit_iv [join $lines \n]
} -returnCodes error -match glob -result {*no gain code 4*}

test model-iv-garbled "a short, non-numeric or negative gain-code line, or a missing switch or capacitance line, fails" -body {
    set lines [iv_lines {4.0 2.8 2.0 1.4} 1.7e6 100e6]
    list [catch {model::fit_iv [join [lreplace $lines 0 0 "ivgain 0 4.0 0.7"] \n]}] \
        [catch {model::fit_iv [join [lreplace $lines 0 0 "ivgain 0 nan 0.7 4e5"] \n]}] \
        [catch {model::fit_iv [join [lreplace $lines 0 0 "ivgain 0 -4.0 0.7 4e5"] \n]}] \
        [catch {model::fit_iv [join [lrange $lines 0 end-1] \n]}] [catch {model::fit_iv [join [lreplace $lines end-1 end-1] \n]}]
} -result {1 1 1 1 1}

test model-gain-control "low-pass mode, then each gain code on the pins at each Q code" -body {
    set lines [split [model::gain_control 1.8 1e5 {7 31}] \n]
    set code2 [lsearch -exact $lines "echo lpgain 7 2 \$&gain"]
    list [llength [lsearch -all -glob $lines "echo lpgain *"]] [lrange $lines $code2-4 $code2-3] \
        [lsearch -exact $lines "alter vmode_0n dc = 1.8"] [expr {[lsearch -exact $lines "ac lin 1 100000 100000"] > 0}]
} -result {8 {{alter vg_1n dc = 0} {alter vg_0n dc = 1.8}} 9 1}

test model-gain-points "gain lines by Q code and gain code" -body {
    set points [model::gain_points "lpgain 7 0 -6.1\nlpgain 7 2 -0.05\nlpgain 31 2 -0.1"]
    list [dict get $points 7 0] [dict get $points 7 2] [dict get $points 31 2]
} -result {-6.1 -0.05 -0.1}

test model-gain-points-twice "a gain line given twice fails" -body {
    model::gain_points "lpgain 7 0 -6.1\nlpgain 7 0 -6.0"
} -returnCodes error -match glob -result {*twice*}

test model-gain-error-worst "the worst gain difference wins in either order" -body {
    set transistor {0 -6.10 1 -3.00 2 -0.05 3 3.00}
    set model {0 -6.05 1 -3.02 2 -0.02 3 3.12}
    list [format %.3f [model::gain_error $transistor $model]] \
        [format %.3f [model::gain_error [dict create 3 3.00 2 -0.05 1 -3.00 0 -6.10] [dict create 3 3.12 2 -0.02 1 -3.02 0 -6.05]]] \
        [format %.3f [model::gain_error {0 -6.0 1 -3.0} {0 -6.3 1 -3.1}]] \
        [format %.3f [model::gain_error {1 -3.0 0 -6.0} {1 -3.1 0 -6.3}]]
} -result {0.120 0.120 0.300 0.300}

test model-gain-error-missing "a gain code that the model lacks fails" -body {
    model::gain_error {0 -6.0 3 3.0} {0 -6.0}
} -returnCodes error -match glob -result {*no gain at gain code 3*}

test model-f0-error-worst "the worst f0 error wins in either order" -body {
    set transistor {15 {0.8e6 1.0 1.0} 31 {1.0e6 1.0 1.0}}
    set model {15 {0.78e6 1.0 1.0} 31 {1.01e6 1.0 1.0}}
    list [format %.3f [model::f0_error $transistor $model]] \
        [format %.3f [model::f0_error [dict create 31 {1.0e6 1 1} 15 {0.8e6 1 1}] [dict create 31 {1.01e6 1 1} 15 {0.78e6 1 1}]]]
} -result {2.500 2.500}

test model-f0-error-missing "a code that the model lacks fails" -body {
    model::f0_error {15 {0.8e6 1 1} 63 {1.3e6 1 1}} {15 {0.8e6 1 1}}
} -returnCodes error -match glob -result {*no f0 at code 63*}

test model-delay-known "delay deviation up to f0/2 only" -body {
    set text "apdelay 1e4 1.00e-6\napdelay 2e5 1.01e-6\napdelay 5e5 0.97e-6\napdelay 6e5 0.5e-6"
    format %.3f [model::delay_deviation $text 1e6]
} -result {3.000}

test model-delay-short "a sweep that stops below f0/2 fails" -body {
    model::delay_deviation "apdelay 1e4 1e-6\napdelay 2e5 1e-6" 1e6
} -returnCodes error -match glob -result {*below f0/2*}

test model-nearest-q "the Q code nearest the target in either order" -body {
    list [model::nearest_q {20 {1 0.62 1} 23 {1 0.57 1} 24 {1 0.55 1}} 0.58] \
        [model::nearest_q {24 {1 0.55 1} 23 {1 0.57 1} 20 {1 0.62 1}} 0.58]
} -result {23 23}

cleanupTests
