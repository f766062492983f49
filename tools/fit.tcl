# Shiquad model parameter fits
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# thermal voltage at a temperature in C
proc fit::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($temp + 273.15) / $charge}
}

# read block lines "TAG V1 V2 ..." into a list of rows, each of the given width
proc fit::rows {text tag width {count ""}} {
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} continue
        if {[llength $words] != $width + 1} {
            error "garbled $tag line: '$line'"
        }
        lappend rows [lmap word [lrange $words 1 end] {measure::number $word "$tag value"}]
    }
    if {[llength $rows] == 0} {
        error "the block result holds no $tag lines"
    }
    if {$count ne "" && [llength $rows] != $count} {
        error "the block result holds [llength $rows] $tag lines, not $count"
    }
    return $rows
}

# least-squares line y = a + b x through points {x y}, as {a b}
proc fit::line {points} {
    set count [llength $points]
    if {$count < 2} {
        error "a line needs at least two points"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$count * $sxx - $sx * $sx}]
    if {$det == 0} {
        error "a line needs two different x values"
    }
    set b [expr {($count * $sxy - $sx * $sy) / $det}]
    set a [expr {($sy - $b * $sx) / $count}]
    return [list $a $b]
}

# power law y = y0 (x / x0)^e through positive points, fitted in logs, as {y0 e}
proc fit::power {points x0} {
    set logs {}
    foreach point $points {
        lassign $point x y
        if {$x <= 0 || $y <= 0} {
            error "a power law needs positive points, not {$x $y}"
        }
        lappend logs [list [expr {log(double($x) / $x0)}] [expr {log($y)}]]
    }
    lassign [line $logs] a e
    return [list [expr {exp($a)}] $e]
}

# EKV transconductance of one device at drain current id
proc fit::ekv_gm {id n ispec ut} {
    expr {2.0 * $id / ($n * $ut * (1.0 + sqrt(1.0 + 4.0 * $id / $ispec)))}
}

# best n for one Ispec, and the relative residual, minimising sum (gm_fit / gm - 1)^2
proc fit::ekv_n {points ispec ut} {
    set su 0.0
    set suu 0.0
    foreach point $points {
        lassign $point id gm
        set u [expr {[ekv_gm $id 1.0 $ispec $ut] / $gm}]
        set su [expr {$su + $u}]
        set suu [expr {$suu + $u * $u}]
    }
    set inverse [expr {$su / $suu}]
    set residual [expr {[llength $points] - $su * $su / $suu}]
    return [list [expr {1.0 / $inverse}] $residual]
}

# fit n and Ispec of gm = 2 I / (n UT (1 + sqrt(1 + 4 I / Ispec))) to points {id gm}, as {n ispec rms}
proc fit::ekv {points ut} {
    if {[llength $points] < 3} {
        error "an EKV fit needs at least three points"
    }
    set points [lsort -real -index 0 $points]
    foreach point $points {
        lassign $point id gm
        if {$id <= 0 || $gm <= 0} {
            error "an EKV fit needs positive currents and transconductances, not {$id $gm}"
        }
    }

    # scan Ispec over six decades around the largest current
    set top [tcl::mathfunc::max {*}[lmap point $points {lindex $point 0}]]
    set best ""
    for {set step 0} {$step <= 240} {incr step} {
        set ispec [expr {$top * 10 ** (-4.0 + $step / 40.0)}]
        set residual [lindex [ekv_n $points $ispec $ut] 1]
        if {$best eq "" || $residual < $best_residual} {
            set best $step
            set best_residual $residual
        }
    }
    if {$best == 0 || $best == 240} {
        error "the EKV fit found no Ispec inside six decades of the largest current"
    }

    # refine in log Ispec by golden section
    set low [expr {log($top) + (-4.0 + ($best - 1) / 40.0) * log(10)}]
    set high [expr {log($top) + (-4.0 + ($best + 1) / 40.0) * log(10)}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set round 0} {$round < 60} {incr round} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [ekv_n $points [expr {exp($a)}] $ut] 1] < [lindex [ekv_n $points [expr {exp($b)}] $ut] 1]} {
            set high $b
        } else {
            set low $a
        }
    }
    set ispec [expr {exp(($low + $high) / 2)}]
    lassign [ekv_n $points $ispec $ut] n residual
    set rms [expr {sqrt(max(0.0, $residual) / [llength $points])}]
    return [list $n $ispec $rms]
}

# excess-phase pole from the lag in degrees at a frequency
proc fit::pole {lag_deg frequency} {
    if {$lag_deg <= 0 || $lag_deg >= 90} {
        error "a lag of $lag_deg deg gives no single pole"
    }
    expr {$frequency / tan($lag_deg * acos(-1) / 180)}
}

# cubic coefficient of y = g (x + c x^3) that gives an HD3 in dBc at peak amplitude a
proc fit::cubic {hd3_dbc amplitude} {
    set ratio [expr {10 ** ($hd3_dbc / 20.0)}]
    if {$ratio >= 0.1} {
        error "an HD3 of $hd3_dbc dBc is too large for a cubic term"
    }
    expr {-4.0 * $ratio / ($amplitude ** 2 * (1 + 3 * $ratio))}
}

# total capacitance of the C elements that touch each net inside one subcircuit, in farads
proc fit::net_caps {text cell nets} {
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {![string match c* [lindex $words 0]]} continue
        if {[llength $words] < 4} {
            error "garbled capacitor line: '$line'"
        }
        lassign $words - a b value
        set farads [spice_value $value]
        foreach net $nets {
            if {$a eq $net || $b eq $net} {
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
            }
        }
    }
    if {!$found} {
        error "the netlist has no subcircuit $cell"
    }
    return $totals
}

# read a SPICE number with its scale suffix
proc fit::spice_value {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $word -> number suffix]} {
        error "not a SPICE number: '$word'"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    expr {$number * $scale}
}
