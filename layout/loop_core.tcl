# Loop core layout

units internal
snap internal
drc off

# Paint helpers, coordinates in um
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Place a kit cell with its origin at x, y
proc place {name cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Tap ring: diffusion, contacts, local interconnect and metal 1
proc ring {x0 y0 x1 y1 diffusion contact} {
    foreach {layer inset width} [list $diffusion 0 0.41 $contact 0.12 0.17 locali 0 0.41 viali 0.12 0.17 metal1 0 0.41] {
        set a [expr {$x0 + $inset}]
        set b [expr {$y0 + $inset}]
        set c [expr {$x1 - $inset}]
        set d [expr {$y1 - $inset}]
        rect $layer $a $b $c [expr {$b + $width}]
        rect $layer $a [expr {$d - $width}] $c $d
        rect $layer $a $b [expr {$a + $width}] $d
        rect $layer [expr {$c - $width}] $b $c $d
    }
}

# Channel tracks of the OTA on metal 3, bottom up
set track_nets {tail da db sa sb p1 p2 p3 nd n0 n1 n2a n2b vbp ib inp inn out1 out2 vss vdd}
set track_base 3.0
set track_pitch 0.8
set index 0
foreach net $track_nets {
    set track($net) [expr {$track_base + $index * $track_pitch}]
    incr index
}

# Vias with the metal enclosure that KLayout asks for
proc via1 {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    square via2 $x $y 0.28
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square metal3 $x $y 0.4
}

proc via3 {x y} {
    square via3 $x $y 0.32
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
}

# Drop a stub from a terminal to its track
proc stub {x y net} {
    global track span
    lappend span($net) $x
    via1 $x $y
    vwire metal2 $x $y $track($net) 0.14
    via2 $x $track($net)
}

# Place a MOSFET at the cursor with its diffusion top on y = 0 and tie every finger to its track
set device_gap 0.8
proc mos {name type w l nf source drain gate} {
    global cursor device_gap
    set finger [expr {$w / $nf}]
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    set x [expr {$cursor + $width / 2.0}]
    set cursor [expr {$cursor + $width + $device_gap}]

    # Diffusion and gate contact offsets of the kit generator
    if {[string match p* $type]} {
        set offset 0.18
        set gate_y 0.32
    } else {
        set offset 0.155
        set gate_y 0.275
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $finger l $l nf $nf \
        guard 0 topc 1 botc 0 full_metal 1]
    place $name $cell $x [expr {$offset - $finger / 2.0}]

    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        stub [expr {$x + ($k - $nf / 2.0) * $pitch}] [expr {-$finger / 2.0}] $net
    }
    for {set k 0} {$k < $nf} {incr k} {
        stub [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] $gate_y $gate
    }
}

# Place a poly resistor whose lower end is strapped to the ring below
proc resistor {name top} {
    global cursor resistor_cell resistor_length ring_bottom
    set x [expr {$cursor + 0.7}]
    set cursor [expr {$cursor + 2.0}]
    place $name $resistor_cell $x [expr {-$resistor_length / 2.0 - 1.5}]
    stub $x -0.5 $top
    vwire metal1 $x [expr {-$resistor_length - 2.5}] [expr {$ring_bottom + 0.2}] 0.25
}

# OTA cell
load ota
set resistor_length 7.5
set resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $resistor_length guard 0]
set ring_bottom [expr {-$resistor_length - 5.0}]
set ring_top 1.91

# NMOS side: degeneration resistors first
set cursor 1.5
resistor xrn2a n2a
resistor xrn0 n0
resistor xrn1 n1
resistor xrn2b n2b

# NMOS mirror row with dummies at both ends
set cursor [expr {$cursor + 0.7}]
mos xdn0 nfet_01v8_lvt 3.4 1.25 1 vss vss vss
mos xmn2a nfet_01v8_lvt 3.4 1.25 1 n2a out2 nd
mos xmn0 nfet_01v8_lvt 3.4 1.25 1 n0 nd nd
mos xmn1 nfet_01v8_lvt 3.4 1.25 1 n1 out1 nd
mos xmn2b nfet_01v8_lvt 3.4 1.25 1 n2b out2 nd
mos xdn1 nfet_01v8_lvt 3.4 1.25 1 vss vss vss

# Bias diode, cascode bias and tail
set cursor [expr {$cursor + 0.7}]
mos xmib nfet_01v8 12.3 2 2 vss ib ib
mos xmbs nfet_01v8 2.4 2 1 vss vbp ib
mos xmt nfet_01v8 51.2 2 8 vss tail ib

# Input pair as one ABBA quad, one finger each
set cursor [expr {$cursor + 0.7}]
mos xm1a nfet_01v8_lvt 8 2 1 tail da inp
mos xm2a nfet_01v8_lvt 8 2 1 tail db inn
mos xm2b nfet_01v8_lvt 8 2 1 tail db inn
mos xm1b nfet_01v8_lvt 8 2 1 tail da inp

# Lead capacitors on the diode-side cascode sources
set cursor [expr {$cursor + 0.7}]
mos xcsa nfet_01v8 12 2.5 2 vss vss sa
mos xcsb nfet_01v8 12 2.5 2 vss vss sb

# Close the substrate ring and tie it to vss
set nmos_right [expr {$cursor + 0.7}]
ring 0 $ring_bottom $nmos_right $ring_top psubdiff psubdiffcont
stub 0.205 [expr {$ring_top - 0.205}] vss

# PMOS side inside its own well ring
set pmos_left [expr {$nmos_right + 3.0}]
set cursor [expr {$pmos_left + 1.5}]

# PMOS mirror row: every pair of units shares one centroid
mos xdp0 pfet_01v8_lvt 2.56 0.8 1 vdd vdd vdd
mos xmp2a pfet_01v8_lvt 2.56 0.8 1 vdd p2 da
mos xmpb pfet_01v8_lvt 2.56 0.8 1 vdd sb db
mos xmpa pfet_01v8_lvt 2.56 0.8 1 vdd sa da
mos xmp1 pfet_01v8_lvt 2.56 0.8 1 vdd p1 da
mos xmp3 pfet_01v8_lvt 2.56 0.8 1 vdd p3 db
mos xmp2b pfet_01v8_lvt 2.56 0.8 1 vdd p2 da
mos xdp1 pfet_01v8_lvt 2.56 0.8 1 vdd vdd vdd

# Cascodes and the cascode bias diode
set cursor [expr {$cursor + 0.7}]
mos xmca pfet_01v8_lvt 12.8 1 2 sa da vbp
mos xmcb pfet_01v8_lvt 12.8 1 2 sb db vbp
mos xmc1 pfet_01v8_lvt 12.8 1 2 p1 out1 vbp
mos xmc3 pfet_01v8_lvt 12.8 1 2 p3 nd vbp
mos xmc2 pfet_01v8_lvt 25.6 1 4 p2 out2 vbp
mos xmbp pfet_01v8_lvt 0.42 4 1 vdd vbp vbp

# Close the well ring and tie it to vdd
set pmos_right [expr {$cursor + 0.7}]
ring $pmos_left -7.91 $pmos_right $ring_top nsubdiff nsubdiffcont
rect nwell [expr {$pmos_left - 0.3}] -8.21 [expr {$pmos_right + 0.3}] [expr {$ring_top + 0.3}]
stub [expr {$pmos_left + 0.205}] [expr {$ring_top - 0.205}] vdd

# Trim each track to its stubs, ports run on to the right edge
set ota_width [expr {$pmos_right + 0.3}]
foreach net $track_nets {
    set right [expr {[lsearch {inp inn out1 out2 ib vss vdd} $net] >= 0 ? $ota_width : [tcl::mathfunc::max {*}$span($net)] + 0.3}]
    hwire metal3 $track($net) [expr {[tcl::mathfunc::min {*}$span($net)] - 0.3}] $right 0.4
}

# Label the OTA ports at the right edge
set order 0
foreach net {inp inn out1 out2 ib vdd vss} {
    box [um [expr {$ota_width - 1.0}]] [um [expr {$track($net) - 0.2}]] [um $ota_width] [um [expr {$track($net) + 0.2}]]
    label $net c metal3
    port make [incr order]
}

# Loop core
load loop_core
set ota_pitch 36.0
set ota_base 30.0

# Loop nets on metal 4 columns right of the OTAs
set column_nets {vss vdd ib1 ib2 ib3 vin vref t1 t2 t3 v1 v2}
set column_base [expr {$ota_width + 4.0}]
set column_pitch 1.5
set index 0
foreach net $column_nets {
    set column($net) [expr {$column_base + $index * $column_pitch}]
    incr index
}

# Capacitor array geometry
set unit_pitch_x 31.0
set unit_pitch_y 30.0
set array_columns 6
set array_rows 8
set array_left [expr {$column(v2) + 6.0}]
set array_bottom 0.0
set plate_offset -0.73
set bus_low [expr {$array_bottom - $unit_pitch_y / 2.0 - 3.0}]
set bus_high [expr {$array_bottom + ($array_rows - 0.5) * $unit_pitch_y + 3.0}]

# Columns span both capacitor buses
foreach net $column_nets {
    vwire metal4 $column($net) [expr {$bus_low - 1.5}] [expr {$bus_high + 1.5}] 0.5
}

# Three OTAs and their ports: inp inn out1 out2 ib
set ports(xota1) {vin v1 v1 t1 ib1}
set ports(xota2) {v1 vref v2 t2 ib2}
set ports(xota3) {vref v2 v1 t3 ib3}
set slot 0
foreach name {xota1 xota2 xota3} {
    set y [expr {$ota_base + $slot * $ota_pitch}]
    place $name ota 0 $y
    foreach pin {inp inn out1 out2 ib vss vdd} net [concat $ports($name) vss vdd] {
        set track_y [expr {$y + $track($pin)}]
        hwire metal3 $track_y $ota_width $column($net) 0.4
        via3 $column($net) $track_y
    }
    incr slot
}

# Capacitor units: C1 in the outer active columns, C2 in the inner ones, dummies round the edge
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 28.9 l 28.9]
for {set row 0} {$row < $array_rows} {incr row} {
    for {set col 0} {$col < $array_columns} {incr col} {
        set x [expr {$array_left + ($col + 0.5) * $unit_pitch_x}]
        set y [expr {$array_bottom + $row * $unit_pitch_y}]
        place xcap_${row}_${col} $mim_cell $x $y
        set dummy [expr {$row == 0 || $row == $array_rows - 1 || $col == 0 || $col == $array_columns - 1}]
        if {$dummy} {
            # Strap the dummy top plate to its own bottom plate contact
            rect metal4 [expr {$x + 13.4}] [expr {$y - 1.0}] [expr {$x + 14.95}] [expr {$y + 1.0}]
        } else {
            square via4 [expr {$x + $plate_offset}] $y 1.2
        }
    }
}

# Shared bottom plate, tied to the vss column
set array_right [expr {$array_left + $array_columns * $unit_pitch_x}]
rect metal3 [expr {$array_left - 0.3}] [expr {$array_bottom - $unit_pitch_y / 2.0 + 0.3}] \
    [expr {$array_right + 0.3}] [expr {$array_bottom + ($array_rows - 0.5) * $unit_pitch_y - 0.3}]
rect metal3 [expr {$column(vss) - 0.25}] 2.0 $array_left 5.0
via3 $column(vss) 3.5

# Top plate straps on metal 5: C1 up to its bus, C2 down to its bus
set first_row [expr {$array_bottom + $unit_pitch_y}]
set last_row [expr {$array_bottom + ($array_rows - 2) * $unit_pitch_y}]
foreach col {1 2 3 4} net {v1 v2 v2 v1} {
    set x [expr {$array_left + ($col + 0.5) * $unit_pitch_x + $plate_offset}]
    if {$net eq "v1"} {
        vwire metal5 $x [expr {$first_row - 1.5}] $bus_high 3.0
    } else {
        vwire metal5 $x $bus_low [expr {$last_row + 1.5}] 3.0
    }
}

# Buses out to the v1 and v2 columns
hwire metal5 $bus_high [expr {$column(v1) - 1.5}] [expr {$array_right - $unit_pitch_x}] 3.0
hwire metal5 $bus_low [expr {$column(v2) - 1.5}] [expr {$array_right - $unit_pitch_x}] 3.0
square via4 $column(v1) $bus_high 1.2
square via4 $column(v2) $bus_low 1.2

# Port labels on the metal 4 columns
set order 0
foreach net {vin vref v1 v2 t1 t2 t3 ib1 ib2 ib3 vdd vss} {
    box [um [expr {$column($net) - 0.25}]] [um [expr {$bus_high}]] [um [expr {$column($net) + 0.25}]] [um [expr {$bus_high + 1.0}]]
    label $net c metal4
    port make [incr order]
}

# Write the GDS
file mkdir build/layout
gds write build/layout/loop_core.gds
quit -noprompt
