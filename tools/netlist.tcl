# Gate netlist reader and SPICE writer

namespace eval netlist {
    variable supplies {VPWR vdd VPB vdd VGND vss VNB vss}
}

# split Verilog text into tokens, escaped names keeping their backslash
proc netlist::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regexp -all -inline {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+|[0-9]+|\S} $text
}

proc netlist::is_name {token} {
    expr {[string index $token 0] eq "\\" || [regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]}
}

proc netlist::name {token} {
    expr {[string index $token 0] eq "\\" ? [string range $token 1 end] : $token}
}

# token cursor
proc netlist::peek {} {
    variable tokens
    variable at
    lindex $tokens $at
}

proc netlist::next {} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} {
        error "the netlist ends early"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc netlist::expect {wanted} {
    set token [next]
    if {$token ne $wanted} {
        error "expected '$wanted' but found '$token'"
    }
}

proc netlist::take_name {what} {
    set token [next]
    if {![is_name $token]} {
        error "expected $what but found '$token'"
    }
    name $token
}

proc netlist::take_integer {} {
    set token [next]
    if {![string is integer -strict $token]} {
        error "expected a bit index but found '$token'"
    }
    return $token
}

# optional [msb:lsb]
proc netlist::range {} {
    if {[peek] ne "\["} {
        return {}
    }
    next
    set msb [take_integer]
    expect :
    set lsb [take_integer]
    expect \]
    list $msb $lsb
}

proc netlist::bits {name range} {
    if {$range eq {}} {
        return [list $name]
    }
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set index $msb} {$index != $lsb + $step} {incr index $step} {
        lappend bits "$name\[$index\]"
    }
    return $bits
}

# one net: a scalar, one bit of a bus, or a 0/1 constant
proc netlist::net {} {
    variable widths
    set token [next]
    if {[regexp {^1'[bBhHdD]([01])$} $token - value]} {
        return [expr {$value ? "1'b1" : "1'b0"}]
    }
    if {![is_name $token]} {
        error "unsupported connection '$token'"
    }
    set name [name $token]
    if {[peek] eq "\["} {
        next
        set index [take_integer]
        if {[peek] eq ":"} {
            error "part select of $name is not supported"
        }
        expect \]
        set bit "$name\[$index\]"
        if {![dict exists $widths $name] || [lsearch -exact [dict get $widths $name] $bit] < 0} {
            error "$bit is not declared"
        }
        return $bit
    }
    if {![dict exists $widths $name]} {
        error "$name is not declared"
    }
    if {[dict get $widths $name] ne [list $name]} {
        error "bus $name is connected whole to a single pin"
    }
    return $name
}

# parse one module into a dict: module, ports, directions, bits, instances, aliases
proc netlist::parse {text} {
    variable tokens [tokens $text]
    variable at 0
    variable widths [dict create]
    set directions [dict create]
    set instances {}
    set aliases {}

    expect module
    set module [take_name "a module name"]
    set order {}
    expect (
    while {[peek] ne ")"} {
        lappend order [take_name "a port name"]
        if {[peek] eq ","} {
            next
        }
    }
    expect )
    expect \;

    while {1} {
        set token [next]
        switch -- $token {
            endmodule {
                break
            }
            input - output - inout - wire {
                set range [range]
                while {1} {
                    set name [take_name "a net name"]
                    dict set widths $name [bits $name $range]
                    if {$token ne "wire"} {
                        dict set directions $name $token
                    }
                    set separator [next]
                    if {$separator eq ";"} break
                    if {$separator ne ","} {
                        error "expected ',' or ';' after $name but found '$separator'"
                    }
                }
            }
            assign {
                set left [net]
                expect =
                set right [net]
                expect \;
                lappend aliases [list $left $right]
            }
            default {
                if {![is_name $token]} {
                    error "unexpected '$token'"
                }
                set cell [name $token]
                if {[peek] eq "#"} {
                    error "instance of $cell has parameters"
                }
                set instance [take_name "an instance name"]
                set pins [dict create]
                expect (
                while {[peek] ne ")"} {
                    expect .
                    set pin [take_name "a pin name"]
                    expect (
                    if {[peek] ne ")"} {
                        dict set pins $pin [net]
                    }
                    expect )
                    if {[peek] eq ","} {
                        next
                    }
                }
                expect )
                expect \;
                lappend instances [list $cell $instance $pins]
            }
        }
    }

    foreach port $order {
        if {![dict exists $directions $port]} {
            error "port $port has no direction"
        }
    }
    dict create module $module ports $order directions $directions \
        bits $widths instances $instances aliases $aliases
}

# read .subckt pin lists of a SPICE library into a dict cell -> {pins empty}
proc netlist::kit_cells {text} {
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    set cell ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            set pins {}
            foreach word [lrange $words 2 end] {
                if {![string match *=* $word]} {
                    lappend pins $word
                }
            }
            dict set cells $cell [list $pins 1]
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && $first ne "" && ![string match {[*$]*} $first]} {
            dict set cells $cell [list [lindex [dict get $cells $cell] 0] 0]
        }
    }
    return $cells
}

# a SPICE node name for a Verilog bit
proc netlist::node {bit} {
    regsub {\[([0-9]+)\]$} $bit {_\1} node
    regsub -all {[^A-Za-z0-9_]} $node _ node
    return $node
}

# write the design as a SPICE subcircuit; order lists the ports, buses by name
proc netlist::spice {design kit subckt order header} {
    variable supplies

    # check the port list
    set ports [dict get $design ports]
    if {[lsort $order] ne [lsort $ports]} {
        error "the wanted ports {$order} are not the module's {$ports}"
    }
    set port_bits {}
    foreach port $order {
        lappend port_bits {*}[dict get $design bits $port]
    }

    # join the nets that assign statements tie together
    set alias [dict create]
    set find {{alias bit} {
        while {[dict exists $alias $bit]} {
            set bit [dict get $alias $bit]
        }
        return $bit
    }}
    foreach pair [dict get $design aliases] {
        lassign [lmap bit $pair {apply $find $alias $bit}] left right
        if {$left eq $right} continue
        set fixed [lmap bit [list $left $right] {expr {$bit in $port_bits || [string match 1'b? $bit]}}]
        if {[lindex $fixed 0] && [lindex $fixed 1]} {
            error "assign joins $left and $right, which a subcircuit cannot short"
        }
        if {[lindex $fixed 1]} {
            dict set alias $left $right
        } else {
            dict set alias $right $left
        }
    }

    # name every node once
    set names [dict create 1'b1 vdd 1'b0 vss]
    set taken [dict create vdd 1'b1 vss 1'b0]
    set nodes {}
    foreach bit $port_bits {
        set node [node $bit]
        if {[dict exists $taken $node]} {
            error "ports [dict get $taken $node] and $bit both become $node"
        }
        dict set names $bit $node
        dict set taken $node $bit
        lappend nodes $node
    }

    # instances in kit pin order
    set lines {}
    set left_out {}
    set open {}
    set instance_names [dict create]
    foreach entry [dict get $design instances] {
        lassign $entry cell instance pins
        if {![dict exists $kit $cell]} {
            error "cell $cell of $instance is not in the kit's netlist"
        }
        lassign [dict get $kit $cell] kit_pins empty
        if {$empty} {
            dict incr left_out $cell
            continue
        }
        foreach pin [dict keys $pins] {
            if {$pin ni $kit_pins} {
                error "$instance has pin $pin, which $cell lacks"
            }
        }
        set connections {}
        foreach pin $kit_pins {
            if {[dict exists $supplies $pin]} {
                lappend connections [dict get $supplies $pin]
                continue
            }
            if {![dict exists $pins $pin]} {
                set bit "$instance.$pin"
                lappend open "$instance $pin"
            } else {
                set bit [apply $find $alias [dict get $pins $pin]]
            }
            if {![dict exists $names $bit]} {
                set node [node $bit]
                if {[dict exists $taken $node]} {
                    error "nets [dict get $taken $node] and $bit both become $node"
                }
                dict set names $bit $node
                dict set taken $node $bit
            }
            lappend connections [dict get $names $bit]
        }
        set name x[node $instance]
        if {[dict exists $instance_names $name]} {
            error "instances [dict get $instance_names $name] and $instance both become $name"
        }
        dict set instance_names $name $instance
        lappend lines "$name [join $connections] $cell"
    }

    # header, then the subcircuit
    set text {}
    foreach line $header {
        lappend text "* $line"
    }
    set dropped [lmap {cell count} $left_out {string cat "$count $cell"}]
    lappend text "* Cells with no devices in the kit's netlist (fill, tap) are left out:\
        [expr {[llength $dropped] ? [join $dropped {, }] : "none in this netlist"}]."
    if {[llength $open]} {
        lappend text "* Pins left open: [join $open {, }]."
    }
    lappend text "" ".subckt $subckt [join $nodes] vdd vss"
    lappend text {*}[lsort -dictionary $lines]
    lappend text ".ends $subckt"
    return "[join $text \n]\n"
}
