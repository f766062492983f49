# One MIM unit of loop_core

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

# Place the kit unit as an active unit of the array
load mim_unit
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 28.9 l 28.9]
getcell $unit child 0 0 parent 0 0
identify xcap

# Open the top plate contact where the metal 5 strap lands
set plate_offset -0.73
rect via4 [expr {$plate_offset - 0.6}] -0.6 [expr {$plate_offset + 0.6}] 0.6

# Paint the bottom plate sheet over one array pitch (31 by 30 um), edges as at the array border
rect metal3 -15.8 -14.7 15.8 14.7

# Label both plates
box [um [expr {$plate_offset - 0.6}]] [um -0.6] [um [expr {$plate_offset + 0.6}]] [um 0.6]
label top c metal5
port make 1
box [um -15.8] [um -14.7] [um -15.3] [um 14.7]
label bot c metal3
port make 2

# Extract capacitance only, with no threshold, into build/mim
file mkdir build/mim
extract path build/mim
extract no resistance
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -p build/mim -o build/mim/mim_unit.spice mim_unit
quit -noprompt
