# Noise report tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools noise_report.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# round each block to 0.1 uVrms
proc blocks {text} {
    lmap pair [measure::noise_blocks $text] {
        list [lindex $pair 0] [format %.1f [lindex $pair 1]]
    }
}

# pick some figures out of the report
proc report {text names} {
    set figures [dict create]
    foreach line [noise_report::figures $text] {
        lassign $line name - value
        dict set figures $name $value
    }
    lmap name $names {dict get $figures $name}
}

# blocks
test noise-known "devices of one block add as squares, parts are not counted twice" -body {
    lrange [blocks [case noise_blocks.txt]] 0 1
} -result {{xdut.xota4 50.0} {xdut.xcore.xota3 13.0}}

test noise-order "the larger block comes first whatever the order of the lines" -body {
    set lines [split [string trim [case noise_blocks.txt]] \n]
    set reversed [join [lreverse $lines] \n]
    lrange [blocks $reversed] 0 1
} -result {{xdut.xota4 50.0} {xdut.xcore.xota3 13.0}}

test noise-bench "bench resistors and pin drivers form the bench group" -body {
    lsearch -inline -index 0 [blocks [case noise_blocks.txt]] bench
} -result {bench 0.2}

test noise-block-parts "a block splits into thermal and flicker noise" -body {
    report [case noise_blocks.txt] {noise_block_ota4_uvrms noise_block_ota4_thermal_uvrms noise_block_ota4_flicker_uvrms noise_block_ota3_flicker_uvrms}
} -result {50.040 49.031 10.000 12.000}

test noise-block-names "blocks are named by their last instance" -body {
    lmap block {xdut.xcore.xota1 xdut.xota4 xdut.xdacf xdut bench} {measure::block_name $block}
} -result {ota1 ota4 dacf top bench}

# roles
test noise-roles-known "each OTA device goes to its role" -body {
    report [case noise_blocks.txt] {noise_role_pair_thermal_uvrms noise_role_pair_flicker_uvrms noise_role_pmos_mirror_flicker_uvrms noise_role_nmos_mirror_thermal_uvrms noise_role_tail_bias_uvrms noise_role_outside_uvrms}
} -result {48.990 10.000 12.000 5.000 2.000 0.224}

test noise-roles-names "devices of the ota cell get the right roles" -body {
    lmap device {xm1 xm2 xmn0 xrn2a xmpa xmca xmc1 xmp2b xcsa xcsb xmt xmib xmbs xmbp} {measure::noise_role xdut.xcore.xota2 $device}
} -result {pair pair nmos_mirror nmos_mirror pmos_mirror pmos_mirror pmos_mirror pmos_mirror pmos_mirror pmos_mirror tail_bias tail_bias tail_bias tail_bias}

test noise-roles-segment "devices of an OTA4 segment and its gain decode get their roles" -body {
    concat [lmap device {xm1 xmpoa xmcob xmcgbn xmnoc xrnod xmnsa xmt} {measure::noise_role xdut.xota4.xsegb $device}] [measure::noise_role xdut.xota4 xenb]
} -result {pair pmos_mirror pmos_mirror pmos_mirror nmos_mirror nmos_mirror nmos_mirror tail_bias tail_bias}

test noise-roles-outside "a device outside the OTAs has no OTA role" -body {
    measure::noise_role xdut.xbias xm1
} -result outside

test noise-roles-unknown "a device of an OTA with no role fails" -body {
    measure::noise_role xdut.xota4 xmq
} -returnCodes error -result "no noise role for xmq in xdut.xota4"

test noise-roles-first "the larger role comes first" -body {
    lmap row [measure::noise_groups {{b xm1 pair 3e-6 3e-6 0} {b xmpa pmos_mirror 4e-6 0 4e-6}} 2] {lindex $row 0}
} -result {pmos_mirror pair}

test noise-roles-swapped "the order follows the values, not the input" -body {
    lmap row [measure::noise_groups {{b xm1 pair 4e-6 4e-6 0} {b xmpa pmos_mirror 3e-6 0 3e-6}} 2] {lindex $row 0}
} -result {pair pmos_mirror}

# worse code
test worse-first "the larger figure wins when it comes first" -body {
    measure::worse_code {30 104.2 31 103.5}
} -result 30

test worse-second "the larger figure wins when it comes second" -body {
    measure::worse_code {30 103.5 31 104.2}
} -result 31

test worse-dbc "a THD nearer zero is the worse" -body {
    measure::worse_code {20 -41.9 31 -44.0}
} -result 20

test worse-empty "no figures fail" -body {
    measure::worse_code {}
} -returnCodes error -result "no figures to compare"

test worse-garbled "a figure that is not a number fails" -body {
    measure::worse_code {30 104.2 31 nan}
} -returnCodes error -match glob -result "*not a finite number*"

# figures printed by ngspice
test figure-known "the printed value is read" -body {
    measure::figure "Doing analysis\nvn_uvrms = 1.041900e+02\n" vn_uvrms
} -result 1.041900e+02

test figure-last "the last print wins" -body {
    measure::figure "vn_uvrms = 1.0e+02\nvn_uvrms = 2.0e+02\n" vn_uvrms
} -result 2.0e+02

test figure-missing "a figure that was never printed fails" -body {
    measure::figure "vn_other = 1.0\n" vn_uvrms
} -returnCodes error -result "no figure vn_uvrms in the log"

test figure-garbled "a cut figure fails" -body {
    measure::figure "vn_uvrms = \n" vn_uvrms
} -returnCodes error -match glob -result "*not a finite number*"

# bad logs
test noise-missing-device "a total that the devices do not reach fails" -body {
    measure::noise_blocks [string map {"xm2.msky130_fd_pr__nfet_01v8_lvt = 4.0e-05" "xm2.msky130_fd_pr__nfet_01v8_lvt = 2.0e-05"} [case noise_blocks.txt]]
} -returnCodes error -match glob -result "noise contributions add to *"

test noise-parts-short "parts that do not add to their device fail" -body {
    measure::noise_blocks [string map {"xm1.msky130_fd_pr__nfet_01v8_lvt.id = 2.828427e-05" "xm1.msky130_fd_pr__nfet_01v8_lvt.id = 1.0e-05"} [case noise_blocks.txt]]
} -returnCodes error -match glob -result "parts of '*xm1*' add to *"

test noise-no-parts "a device with no thermal or flicker parts fails" -body {
    measure::noise_blocks "onoise_total = 1e-6\nonoise_total.m.xdut.xota4.xm1.msky130_fd_pr__nfet_01v8 = 1e-6\n"
} -returnCodes error -match glob -result "*has no thermal or flicker parts"

test noise-no-total "a log with no total fails" -body {
    measure::noise_blocks "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8 = 1e-6\n"
} -returnCodes error -result "no onoise_total line"

test noise-garbled "a cut line fails" -body {
    measure::noise_blocks "onoise_total = 1e-6\nonoise_total.m.xdut.xota4.xm1.msky130_fd_pr__nfet_01v8 =\n"
} -returnCodes error -match glob -result "garbled noise line*"

test noise-nan "a nan value fails" -body {
    measure::noise_blocks "onoise_total = nan\n"
} -returnCodes error -match glob -result "*not a finite number*"

# devices of an extracted loop
test noise-extracted-roles "extracted devices get their OTA and role from their nets" -body {
    set roles [measure::extracted_roles [case extracted_loop.spice] loop_core xdut.xcore]
    lmap device {x0 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11} {dict get $roles xdut.xcore.$device}
} -result {{xdut.xcore outside} {xdut.xcore.xota1 pair} {xdut.xcore.xota1 tail_bias} {xdut.xcore.xota1 tail_bias} {xdut.xcore.xota1 nmos_mirror} {xdut.xcore.xota1 nmos_mirror} {xdut.xcore.xota1 tail_bias} {xdut.xcore.xota1 pmos_mirror} {xdut.xcore.xota2 pair} {xdut.xcore outside} {xdut.xcore.xota1 pmos_mirror}}

test noise-extracted-caps "capacitors and other cells are left out" -body {
    set roles [measure::extracted_roles ".subckt other a b\nX1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n[case extracted_loop.spice]" loop_core xdut.xcore]
    list [dict exists $roles xdut.xcore.x1] [dict size $roles]
} -result {0 11}

test noise-extracted-report "an extracted device's noise goes to its OTA and role" -body {
    set roles [measure::extracted_roles [case extracted_loop.spice] loop_core xdut.xcore]
    set text "onoise_total = 5e-06
onoise_total.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8_lvt = 4e-06
onoise_total.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8_lvt.id = 4e-06
onoise_total.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8_lvt.1overf = 0
onoise_total.m.xdut.xcore.x8.msky130_fd_pr__pfet_01v8_lvt = 3e-06
onoise_total.m.xdut.xcore.x8.msky130_fd_pr__pfet_01v8_lvt.id = 0
onoise_total.m.xdut.xcore.x8.msky130_fd_pr__pfet_01v8_lvt.1overf = 3e-06"
    set figures [dict create]
    foreach line [noise_report::figures $text $roles] {
        lassign $line name - value
        dict set figures $name $value
    }
    lmap name {noise_block_ota1_uvrms noise_role_pair_uvrms noise_role_pmos_mirror_flicker_uvrms noise_role_outside_uvrms} {dict get $figures $name}
} -result {5.000 4.000 3.000 0.000}

test noise-extracted-unknown "an extracted OTA device of an unknown type fails" -body {
    measure::extracted_roles ".subckt loop_core a vss\nX1 xota1_a vss sky130_fd_pr__res_generic_m1 w=1 l=1\n.ends" loop_core xdut.xcore
} -returnCodes error -match glob -result {*no noise role*}

cleanupTests
