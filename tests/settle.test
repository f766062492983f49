# Settle bench measurement on synthetic tones
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools filter.tcl]

set bench [file join $filter::root benches settle.sp]
set folder [file join /tmp settle_test[pid]]
file mkdir $folder

# Build a deck whose vout is a tone with the given levels (mV), one per hold, that
# approach each new level exponentially with the given time constants (us).
proc synthetic_deck {levels taus {frequency 2e6}} {
    set text [filter::slurp $::bench]
    if {![regexp {\n(\.control\n.*)$} $text -> control]} {
        error "benches/settle.sp has no control block"
    }
    set hold 20e-6
    set amplitude ""
    for {set k [expr {[llength $levels] - 1}]} {$k >= 1} {incr k -1} {
        set level [lindex $levels $k]
        set previous [lindex $levels [expr {$k - 1}]]
        set tau [expr {[lindex $taus [expr {$k - 1}]] * 1e-6}]
        set edge [expr {$k * $hold}]
        set approach "$level + ($previous - $level)*exp(-(time - $edge)/$tau)"
        if {$amplitude eq ""} {
            set amplitude $approach
        } else {
            set amplitude "(time < [expr {($k + 1) * $hold}] ? $approach : $amplitude)"
        }
    }
    set amplitude "(time < $hold ? [lindex $levels 0] : $amplitude)"
    return [join [list \
        "Synthetic tone for the settle bench" \
        "Vref vref 0 0.9" \
        "Bout vout vref v = 1e-3*$amplitude*sin(2*pi*$frequency*time)" \
        "Vhold hold 0 $hold" \
        $control] \n]
}

# run a deck in batch and return its log
proc run_deck {name text} {
    set deck [file join $::folder $name.sp]
    filter::spill $deck $text
    puts "settle.test: running $name"
    catch {exec ngspice -b $deck 2>@1} log
    return $log
}

# 2% settling time of an exponential from one level to the next
proc expected_us {previous level tau} {
    expr {$tau * log(abs($previous - $level) / (0.02 * $level))}
}

proc figures {log names} {
    lmap name $names {measure::figure $log $name}
}

proc errors {log} {
    regexp -all -inline -line {^Error:.*$} $log
}

set steps {f0_down f0_back f0_up f0_up_back mode_lp mode_bp}
set levels {30 20 30 40 30 15 30}
set taus {1.0 1.5 2.0 0.5 0.5 0.7}
set known [run_deck known [synthetic_deck $levels $taus]]

# known answers
test known-clean "a clean synthetic run prints no error" -body {
    errors $known
} -result {}

test known-levels "the final levels are read within 0.2%" -body {
    set names [lmap step $steps {string cat tone_ $step _mv}]
    set wrong {}
    foreach name [list tone_start_mv {*}$names] level $levels {
        set value [measure::figure $known $name]
        if {abs($value / $level - 1) > 0.002} {
            lappend wrong $name $value
        }
    }
    set wrong
} -result {}

# The level over a one-period window of a changing tone ripples at twice the tone, so allow a fifth of a period.
test known-settle "each step settles within 0.1 us of the exponential's 2% time" -body {
    set wrong {}
    foreach step $steps tau $taus k {1 2 3 4 5 6} {
        set expected [expected_us [lindex $levels [expr {$k - 1}]] [lindex $levels $k] $tau]
        set value [measure::figure $known settle_${step}_us]
        if {abs($value - $expected) > 0.1} {
            lappend wrong $step $value $expected
        }
    }
    set wrong
} -result {}

# worst of unequal steps, in both orders
test worst-forward "the worst f0 step is the third, the worst mode step the second" -body {
    lassign [figures $known {settle_f0_up_us settle_mode_bp_us settle_f0_us settle_mode_us settle_us}] up bp f0 mode worst
    list [expr {$f0 == $up}] [expr {$mode == $bp}] [expr {$worst == $f0}]
} -result {1 1 1}

set reversed [run_deck reversed [synthetic_deck $levels {2.0 1.5 1.0 0.5 0.7 0.5}]]

test worst-reversed "with the time constants reversed, the worst f0 step is the first" -body {
    lassign [figures $reversed {settle_f0_down_us settle_mode_lp_us settle_f0_us settle_mode_us settle_us}] down lp f0 mode worst
    list [expr {$f0 == $down}] [expr {$mode == $lp}] [expr {$worst == $f0}] [errors $reversed]
} -result {1 1 1 {}}

# runs that must fail
test fail-unsettled "a step slower than its hold fails" -body {
    errors [run_deck unsettled [synthetic_deck $levels {1.0 1.5 12.0 0.5 0.5 0.7}]]
} -match glob -result {*Error: *step f0_up*}

test fail-no-step "a step that leaves the level unchanged fails" -body {
    errors [run_deck no_step [synthetic_deck {30 30 30 40 30 15 30} $taus]]
} -match glob -result {*changes by less than 10% at step f0_down*}

test fail-no-tone "a silent vout fails" -body {
    errors [run_deck no_tone [synthetic_deck {0 0 0 0 0 0 0} $taus]]
} -match glob -result {*no tone reaches vout*}

test fail-off-tone "a tone off 2 MHz, which beats in the window, fails" -body {
    errors [run_deck off_tone [synthetic_deck $levels $taus 1.9e6]]
} -match glob -result {*Error: *}

file delete -force $folder
cleanupTests
