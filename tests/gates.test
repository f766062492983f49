# Gate netlist reader and writer tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools netlist.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set kit [netlist::kit_cells [case gates_kit.spice]]

proc small {verilog {order {clk en d q}}} {
    netlist::spice [netlist::parse $verilog] $::kit small_gates $order {{small test netlist}}
}

# kit pin lists
test kit-pins "pin lists are read across continuation lines" -body {
    list [lindex [dict get $kit sky130_fd_sc_hd__and2_1] 0] [lindex [dict get $kit sky130_fd_sc_hd__fill_2] 0]
} -result {{A B VGND VNB VPB VPWR X} {VGND VNB VPB VPWR}}

test kit-empty "cells without devices are marked empty" -body {
    lmap cell {tapvpwrvgnd_1 fill_2 decap_3 mux2_1} {lindex [dict get $kit sky130_fd_sc_hd__$cell] 1}
} -result {1 1 0 0}

# reading
test parse-ports "ports keep their order, buses expand from the msb" -body {
    set design [netlist::parse [case gates_small.v]]
    list [dict get $design ports] [dict get $design bits d] [dict get $design directions q]
} -result {{clk en d q} {{d[1]} {d[0]}} output}

test parse-escaped "escaped names lose their backslash and keep their brackets" -body {
    set design [netlist::parse [case gates_small.v]]
    lmap entry [dict get $design instances] {lindex $entry 1}
} -result {TAP_1 FILLER_0_1 PHY_2 _3_ {q[0]$_DFF_P_} _4_ {q[1]$_DFF_P_} _5_}

test parse-assign "assign statements are kept as pairs" -body {
    dict get [netlist::parse [case gates_small.v]] aliases
} -result {{{q[0]} {bus[0]$x}} {{mid[0]} {bus[0]$x}} {{q[1]} net5}}

# writing
test spice-known "the small netlist gives the expected subcircuit" -body {
    small [case gates_small.v]
} -result [case gates_small.spice]

test spice-order "ports follow the wanted order" -body {
    lindex [regexp -inline -line {^\.subckt .*$} [small [case gates_small.v] {q d en clk}]] 0
} -result ".subckt small_gates q_1 q_0 d_1 d_0 en clk vdd vss"

# failures
test fail-ports "a wanted port list that differs from the module's fails" -body {
    small [case gates_small.v] {clk d q}
} -returnCodes error -match glob -result "the wanted ports*"

test fail-cell "a cell missing from the kit fails" -body {
    small [string map {and2_1 and9_1} [case gates_small.v]]
} -returnCodes error -match glob -result "cell sky130_fd_sc_hd__and9_1 of _4_ is not in the kit's netlist"

test fail-pin "a pin that the kit cell lacks fails" -body {
    small [string map {.S(en) .SEL(en)} [case gates_small.v]]
} -returnCodes error -result "_3_ has pin SEL, which sky130_fd_sc_hd__mux2_1 lacks"

test fail-undeclared "an undeclared net fails" -body {
    small [string map {.S(en) .S(enable)} [case gates_small.v]]
} -returnCodes error -result "enable is not declared"

test fail-part "a part select fails" -body {
    small [string map {.A0(mid[0]) .A0(mid[1:0])} [case gates_small.v]]
} -returnCodes error -result "part select of mid is not supported"

test fail-whole-bus "a whole bus on one pin fails" -body {
    small [string map {.A0(mid[0]) .A0(mid)} [case gates_small.v]]
} -returnCodes error -result "bus mid is connected whole to a single pin"

test fail-port-short "an assign between two ports fails" -body {
    small [string map {"assign q\[1\] = net5;" "assign q\[1\] = en;"} [case gates_small.v]]
} -returnCodes error -match glob -result "assign joins * which a subcircuit cannot short"

test fail-port-tie "an assign of a constant to a port fails" -body {
    small [string map {"assign q\[1\] = net5;" "assign q\[1\] = 1'b0;"} [case gates_small.v]]
} -returnCodes error -match glob -result "assign joins * which a subcircuit cannot short"

test fail-cut "a netlist without endmodule fails" -body {
    small [string map {endmodule ""} [case gates_small.v]]
} -returnCodes error -result "the netlist ends early"

test fail-truncated "a netlist that stops inside an instance fails" -body {
    small [string range [case gates_small.v] 0 [string first ".CLK(clk));" [case gates_small.v]]]
} -returnCodes error -result "the netlist ends early"

test fail-collision "two nets that map to one node name fail" -body {
    small [string map {"wire net5;" "wire net5;\n wire \\mid_1 ;" ".X())" ".X(\\mid_1 ))"} [case gates_small.v]]
} -returnCodes error -match glob -result "nets * both become mid_1"

cleanupTests
