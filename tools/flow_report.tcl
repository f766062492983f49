# Flow report readers

namespace eval flowreport {}

# check one number
proc flowreport::number {word what} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        error "$what is not a finite number: '$word'"
    }
    return $word
}

# last count of a pattern with one (\S+) group
proc flowreport::last_count {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        error "no $what found"
    }
    set word [lindex $found end]
    if {![string is integer -strict $word] || $word < 0} {
        error "$what is not a count: '$word'"
    }
    return $word
}

# detailed-routing violations left after the last iteration
proc flowreport::route_violations {text} {
    last_count $text {DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} "detailed-routing violation count"
}

# nets that break the antenna rule in the last check
proc flowreport::antenna_violations {text} {
    last_count $text {ANT-0002\]\s+Found (\S+) net violations} "antenna violation count"
}

# one "NAME = value" line of a timing log
proc flowreport::slack {text name} {
    set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)\\s*$" $text]
    if {[llength $found] == 0} {
        error "no $name in the timing log"
    }
    if {[llength $found] > 2} {
        error "$name appears more than once in the timing log"
    }
    set word [number [lindex $found 1] $name]

    # OpenSTA gives a huge slack when no path is timed
    if {abs($word) > 1e6} {
        error "$name has no timed path: '$word'"
    }
    return $word
}

# worst (least) of some slacks
proc flowreport::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    set least [number [lindex $values 0] slack]
    foreach value [lrange $values 1 end] {
        if {[number $value slack] < $least} {
            set least $value
        }
    }
    return $least
}
