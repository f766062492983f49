# MIM capacitance from an extracted netlist
source [file join [file dirname [file normalize [info script]]] fit.tcl]

# Typical figures of the kit's MIM model (camimc, cpmimc), in fF/um2 and fF/um
namespace eval mim {
    variable area_ff 2.00
    variable perimeter_ff 0.19
}

# join continuation lines and lower the case
proc mim::lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# read what lies between two nets of one subcircuit, as a dict of devices {w l} and extra {name farads}
proc mim::plates {text cell first second} {
    set pair [lsort [list $first $second]]
    set devices {}
    set extra {}
    set inside 0
    set found 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            set found [expr {$found || $inside}]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} {
            set inside 0
            continue
        }

        # collect the capacitors between the two nets
        if {[string match c* $head]} {
            if {[llength $words] < 4} {
                error "garbled capacitor line: '$line'"
            }
            if {[lsort [lrange $words 1 2]] eq $pair} {
                lappend extra [list $head [fit::spice_value [lindex $words 3]]]
            }
            continue
        }

        # collect the MIM devices between the two nets
        set model [lsearch -inline -glob $words sky130_fd_pr__cap_mim_m3_*]
        if {![string match x* $head] || $model eq ""} continue
        if {[lsort [lrange $words 1 2]] ne $pair} continue
        set size [dict create]
        foreach word [lrange $words [expr {[lsearch -exact $words $model] + 1}] end] {
            if {[regexp {^([wl])=(.*)$} $word -> key value]} {
                dict set size $key [fit::spice_value $value]
            }
        }
        if {![dict exists $size w] || ![dict exists $size l]} {
            error "MIM device $head has no w and l: '$line'"
        }
        lappend devices [list [dict get $size w] [dict get $size l]]
    }
    if {!$found} {
        error "the netlist has no subcircuit $cell"
    }
    return [dict create devices $devices extra $extra]
}

# area and perimeter capacitance of one unit by the kit's typical figures, in fF
proc mim::kit_unit {w l} {
    variable area_ff
    variable perimeter_ff
    if {$w <= 0 || $l <= 0} {
        error "a MIM unit of $w by $l um has no area"
    }
    list [expr {$area_ff * $w * $l}] [expr {$perimeter_ff * 2 * ($w + $l)}]
}

# sum of the extra capacitors, in fF
proc mim::extra_ff {plates} {
    set total 0.0
    foreach capacitor [dict get $plates extra] {
        set total [expr {$total + [lindex $capacitor 1] * 1e15}]
    }
    return $total
}

# read one unit drawn alone, as a dict of w and l (um), area, perimeter, device and extra (fF),
# and capacitors, the extra capacitors as {name fF}
proc mim::unit {text {cell mim_unit} {top top} {bottom bot}} {
    set plates [plates $text $cell $top $bottom]
    set devices [dict get $plates devices]
    if {[llength $devices] != 1} {
        error "the unit holds [llength $devices] MIM devices between its plates, not 1"
    }
    if {[llength [dict get $plates extra]] == 0} {
        error "the unit holds no capacitor between its plates beside the device"
    }
    lassign [lindex $devices 0] w l
    lassign [kit_unit $w $l] area perimeter
    set capacitors [lmap capacitor [dict get $plates extra] {
        list [lindex $capacitor 0] [expr {[lindex $capacitor 1] * 1e15}]
    }]
    dict create w $w l $l area $area perimeter $perimeter device [expr {$area + $perimeter}] \
        extra [extra_ff $plates] capacitors $capacitors
}

# change of f0 in % from one run to another
proc mim::shift_pct {value reference} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number] || $number <= 0} {
            error "an f0 of '$number' cannot be compared"
        }
    }
    expr {($value / $reference - 1) * 100}
}

# f0 change in % from extra capacitance x1 and x2 on C1 and C2, gm held
proc mim::expected_shift_pct {c1 c2 x1 x2} {
    if {$c1 <= 0 || $c2 <= 0} {
        error "the loop capacitors must be positive"
    }
    expr {(sqrt($c1 * $c2 / (($c1 + $x1) * ($c2 + $x2))) - 1) * 100}
}
