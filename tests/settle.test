# Settle bench measurement on synthetic tones
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools filter.tcl]

set bench [file join $filter::root benches settle.sp]
set folder [file join /tmp settle_test[pid]]
file mkdir $folder

# Hold lengths (us) as in the bench: holds 7 to 15 are short
set lengths [concat [lrepeat 7 20] [lrepeat 9 8] [lrepeat 3 20]]

# start time (s) of each hold, and the end of the last
proc edges {} {
    set time 0
    set edges {}
    foreach length $::lengths {
        lappend edges $time
        set time [expr {$time + $length * 1e-6}]
    }
    lappend edges $time
}

# Build a deck whose vout is a tone with the given levels (mV), one per hold, that
# approach each new level exponentially with the given time constants (us).
# The tone drops to 1 MHz at hold 15 as in the bench, and scale moves it off both tones.
proc synthetic_deck {levels taus {scale 1}} {
    set text [filter::slurp $::bench]
    if {![regexp {\n(\.control\n.*)$} $text -> control]} {
        error "benches/settle.sp has no control block"
    }
    set edges [edges]
    set amplitude ""
    for {set k [expr {[llength $levels] - 1}]} {$k >= 1} {incr k -1} {
        set level [lindex $levels $k]
        set previous [lindex $levels [expr {$k - 1}]]
        set tau [expr {[lindex $taus [expr {$k - 1}]] * 1e-6}]
        set edge [lindex $edges $k]
        set approach "$level + ($previous - $level)*exp(-(time - $edge)/$tau)"
        if {$amplitude eq ""} {
            set amplitude $approach
        } else {
            set amplitude "(time < [lindex $edges [expr {$k + 1}]] ? $approach : $amplitude)"
        }
    }
    set amplitude "(time < [lindex $edges 1] ? [lindex $levels 0] : $amplitude)"

    # count of holds, one step a hold, 1 ns ahead of each edge as in the bench
    set holds "Vholds holds 0 pwl(0 0"
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set edge [lindex $edges $k]
        append holds " [expr {$edge - 1e-9}] [expr {$k - 1}] $edge $k"
    }
    append holds ")"

    return [join [list \
        "Synthetic tone for the settle bench" \
        "Vref vref 0 0.9" \
        "Btone tone 0 V = time < [lindex $edges 15] ? 2 : 1" \
        "Bout vout vref v = 1e-3*$amplitude*sin(2*pi*1e6*$scale*v(tone)*time)" \
        $holds \
        "Vstop stop 0 [lindex $edges end]" \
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

# Error lines of the bench, and ngspice's warnings of a slice past a vector's end, which void a run in signoff
proc errors {log} {
    regexp -all -inline -line {^(?:Error:.*|.*limit -?\d+ should be -?\d+)$} $log
}

# Holds after the first, each named by its step and the group that it counts in, and its tone in MHz
set steps {f0_down f0_back f0_up f0_up_back f0_bit6 f0_bit6_back mode_lp mode_bp mode_ap mode_ap_back gain_3 gain_1 gain_0 gain_2 slow q_slice_b q_slice_c q_slice_c_back}
set groups {f0 f0 f0 f0 f0 f0 mode mode mode mode gain gain gain gain none q q q}
set tones {2 2 2 2 2 2 2 2 2 2 2 2 2 2 1 1 1 1}
set levels {30 20 30 40 30 42 30 15 30 55 30 43 21 15 30 50 29 25 29}
set taus {1.0 1.5 2.0 0.5 2.5 1.2 0.3 0.4 0.5 0.35 0.25 0.45 0.35 0.3 0.3 1.0 1.4 0.9}

# step with the longest exact 2% time in each group
proc slowest {taus} {
    set worst {}
    foreach step $::steps group $::groups tau $taus k [lsearch -all $::steps *] {
        if {$group eq "none"} {
            continue
        }
        set time [expected_us [lindex $::levels $k] [lindex $::levels [expr {$k + 1}]] $tau]
        if {![dict exists $worst $group] || $time > [lindex [dict get $worst $group] 1]} {
            dict set worst $group [list $step $time]
        }
    }
    return $worst
}

# group figures that do not equal their slowest step's figure, and settle_us against the slowest of all
proc wrong_worst {log taus} {
    set wrong {}
    set slowest_time 0
    dict for {group entry} [slowest $taus] {
        lassign $entry step time
        if {[measure::figure $log settle_${group}_us] != [measure::figure $log settle_${step}_us]} {
            lappend wrong $group $step
        }
        if {$time > $slowest_time} {
            set slowest_time $time
            set slowest_step $step
        }
    }
    if {[measure::figure $log settle_us] != [measure::figure $log settle_${slowest_step}_us]} {
        lappend wrong settle_us $slowest_step
    }
    return $wrong
}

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
test known-settle "each step settles within a fifth of a tone period of the exponential's 2% time" -body {
    set wrong {}
    foreach step $steps group $groups tone $tones tau $taus k [lsearch -all $steps *] {
        if {$group eq "none"} {
            continue
        }
        set expected [expected_us [lindex $levels $k] [lindex $levels [expr {$k + 1}]] $tau]
        set value [measure::figure $known settle_${step}_us]
        if {abs($value - $expected) > 0.2 / $tone} {
            lappend wrong $step $value $expected
        }
    }
    set wrong
} -result {}

test known-tone-change "the hold that changes the tone is not timed" -body {
    catch {measure::figure $known settle_slow_us}
} -result 1

# worst of unequal steps, in both orders
test worst-forward "each group and settle_us give their slowest step" -body {
    wrong_worst $known $taus
} -result {}

set reversed_taus {1.2 2.5 0.5 2.0 1.5 1.0 0.35 0.5 0.4 0.3 0.3 0.3 0.5 0.25 0.3 0.6 0.8 1.5}
set reversed [run_deck reversed [synthetic_deck $levels $reversed_taus]]

test worst-reversed "with other time constants, each group and settle_us follow their new slowest step" -body {
    list [wrong_worst $reversed $reversed_taus] [errors $reversed]
} -result {{} {}}

# The Q steps change the level by 9.5% at ss_cold, so a smaller step must still be timed cleanly.
test small-step "a 7% step at the 1 MHz tone is timed within a fifth of a period" -body {
    set small [lreplace $levels 17 17 27]
    set log [run_deck small_step [synthetic_deck $small $taus]]
    set expected [expected_us 29 27 [lindex $taus 16]]
    list [errors $log] [expr {abs([measure::figure $log settle_q_slice_c_us] - $expected) <= 0.2}]
} -result {{} 1}

# runs that must fail
test fail-unsettled "a step slower than its hold fails" -body {
    errors [run_deck unsettled [synthetic_deck $levels [lreplace $taus 2 2 12.0]]]
} -match glob -result {*Error: *step f0_up*}

test fail-no-step "a step that leaves the level unchanged fails" -body {
    errors [run_deck no_step [synthetic_deck [lreplace $levels 1 1 30] $taus]]
} -match glob -result {*changes by less than 5% at step f0_down*}

test fail-no-step-slow-tone "a step at the 1 MHz tone that leaves the level unchanged fails" -body {
    errors [run_deck no_step_slow [synthetic_deck [lreplace $levels 17 17 29] $taus]]
} -match glob -result {*changes by less than 5% at step q_slice_c*}

test fail-no-tone "a silent vout fails" -body {
    errors [run_deck no_tone [synthetic_deck [lrepeat [llength $levels] 0] $taus]]
} -match glob -result {*no tone reaches vout*}

test fail-off-tone "a tone 5% off its nominal frequency, which beats in the window, fails" -body {
    errors [run_deck off_tone [synthetic_deck $levels $taus 0.95]]
} -match glob -result {*Error: *}

file delete -force $folder
cleanupTests
