# ft_caparray layout

drc off
load ft_caparray
units microns
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# Floor plan, south row first
# Ci = I, Cs = S, Ch = H and dummies = D
set plan {
    {D D D D D D D}
    {D I I I I I D}
    {D D S H S D D}
    {D I I I I I D}
    {D D D D D D D}
}
set planned {I 10 S 2 H 1 D 22}

# Set the unit pitch
# Columns keep 0.05 um more than Magic's capm.11 (1.34 um from a capacitor to its neighbour's bottom plate).
set pitch_x 7.90
set pitch_y 6.50

# Record the generated unit's boxes about the centre of its bottom plate
# The unit is not centred on its capacitor, because its bottom-plate via3 column sits on the right.
set unit_boxes {
    m3     {-3.355 -2.625 3.355 2.625}
    capm   {-3.155 -2.425 1.695 2.425}
    top    {-2.960 -2.230 1.500 2.230}
    column { 2.855 -2.565 3.335 2.565}
}
lassign [dict get $unit_boxes m3] - - plate_x plate_y
lassign [dict get $unit_boxes top] top_left - top_right top_y
lassign [dict get $unit_boxes column] column_left - column_right column_y
set top_mid [expr {($top_left + $top_right) / 2.0}]

# Keep the avss grid on metal 4 this far from the units
set grid_space 0.4

proc unit_x {col} { expr {$col * $::pitch_x} }
proc unit_y {row} { expr {$row * $::pitch_y} }

# Check the plan against the schematic's units
set rows [llength $plan]
set columns [llength [lindex $plan 0]]
array set count {I 0 S 0 H 0 D 0}
for {set row 0} {$row < $rows} {incr row} {
    if {[llength [lindex $plan $row]] != $columns} {
        error "ft_caparray: row $row of the plan has [llength [lindex $plan $row]] units, not $columns"
    }
    for {set col 0} {$col < $columns} {incr col} {
        set role [lindex $plan $row $col]
        if {![info exists count($role)]} {
            error "ft_caparray: unknown unit $role at row $row, column $col"
        }
        set edge [expr {$row == 0 || $row == $rows - 1 || $col == 0 || $col == $columns - 1}]
        if {$edge && $role ne "D"} {
            error "ft_caparray: the dummy ring holds $role at row $row, column $col"
        }
        incr count($role)
        lappend units_of($role,$row) $col
    }
}
foreach {role number} $planned {
    if {$count($role) != $number} {
        error "ft_caparray: the plan has $count($role) units $role where $number are expected"
    }
}

# Sort the rows into Ci rows and the one Cs and Ch row
set ci_rows {}
set cs_row ""
for {set row 0} {$row < $rows} {incr row} {
    set has_cs [info exists units_of(S,$row)]
    set has_ch [info exists units_of(H,$row)]
    if {[info exists units_of(I,$row)]} {
        if {$has_cs || $has_ch} {
            error "ft_caparray: row $row holds Ci with Cs or Ch, which need straps of their own"
        }
        lappend ci_rows $row
    } elseif {$has_cs || $has_ch} {
        if {$cs_row ne "" || !($has_cs && $has_ch)} {
            error "ft_caparray: Cs and Ch must share one row"
        }
        set cs_row $row
    }
}
puts "ft_caparray: plan of $rows x $columns units, Ci in rows $ci_rows, Cs and Ch in row $cs_row"

# Compare one placed unit with the recorded boxes
proc check_unit {name ux uy} {
    set windows [list m3 m3 -3.4 3.4 capm capm -3.4 3.4 top m4 -3.4 2.2 column m4 2.2 3.4]
    foreach {part layer left right} $windows {
        select clear
        box values [expr {$ux + $left}]um [expr {$uy - 2.7}]um [expr {$ux + $right}]um [expr {$uy + 2.7}]um
        select area $layer
        set found [select bbox]
        foreach have $found want [dict get $::unit_boxes $part] offset [list $ux $uy $ux $uy] {
            if {abs($have - $want - $offset) > 0.001} {
                error "ft_caparray: $name $part is at $found, expected [dict get $::unit_boxes $part] about ($ux, $uy)"
            }
        }
    }
    select clear
}

# Place every unit from the kit's generator
array set prefix {I CI S CS H CH D CD}
array set placed {I 0 S 0 H 0 D 0}
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        set role [lindex $plan $row $col]
        set name $prefix($role)[incr placed($role)]
        set ux [unit_x $col]
        set uy [unit_y $row]
        box values [expr {$ux - $plate_x}]um [expr {$uy - $plate_y}]um [expr {$ux - $plate_x}]um [expr {$uy - $plate_y}]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4.85 l 4.85
        check_unit $name $ux $uy
    }
}
puts "ft_caparray: placed $placed(S) Cs, $placed(H) Ch, $placed(I) Ci and $placed(D) dummy units"

# Find the array's edges and the cell's, outside the tap ring
set west [expr {[unit_x 0] - $plate_x}]
set east [expr {[unit_x [expr {$columns - 1}]] + $plate_x}]
set south [expr {[unit_y 0] - $plate_y}]
set north [expr {[unit_y [expr {$rows - 1}]] + $plate_y}]
set ring_gap 0.6
set ring_width 0.6
set edge [expr {$ring_gap + $ring_width}]

# Strap the Ci top plates on metal 5, one strap a row, joined over the west column
# Each strap runs past the bottom-plate column of its last unit, so that every Ci unit,
# like every Cs unit, has its own column under its top-plate strap.
set spine_x [expr {[unit_x 0] + $top_mid}]
foreach row $ci_rows {
    set y [unit_y $row]
    foreach col $units_of(I,$row) {
        via4 [expr {[unit_x $col] + $top_mid}] $y
    }
    set end [expr {[unit_x [lindex $units_of(I,$row) end]] + $column_right + $grid_space}]
    rect m5 [expr {$spine_x - 0.8}] [expr {$y - 0.8}] $end [expr {$y + 0.8}]
}
set sum_y0 [expr {[unit_y [lindex $ci_rows 0]] - 0.8}]
set sum_y1 [expr {[unit_y [lindex $ci_rows end]] + 0.8}]
rect m5 [expr {$spine_x - 0.8}] $sum_y0 [expr {$spine_x + 0.8}] $sum_y1

# Drop the Ci bottom plates to a metal 2 strap under each row, joined under the west column
# Each via2 sits between the capacitor and the via3 column, 0.35 um clear of capm (capm.8 asks 0.1 um).
set out_x [expr {[unit_x 0] - 1.5}]
foreach row $ci_rows {
    set y [unit_y $row]
    foreach col $units_of(I,$row) {
        set x [unit_x $col]
        rect via2 [expr {$x + 2.05}] [expr {$y - 0.25}] [expr {$x + 2.55}] [expr {$y + 0.25}]
    }
    set end [expr {[unit_x [lindex $units_of(I,$row) end]] + 2.6}]
    rect m2 [expr {$out_x - 0.25}] [expr {$y - 0.25}] $end [expr {$y + 0.25}]
}
rect m2 [expr {$out_x - 0.25}] [expr {[unit_y [lindex $ci_rows 0]] - 0.25}] \
    [expr {$out_x + 0.25}] [expr {[unit_y [lindex $ci_rows end]] + 0.25}]
set out_y [unit_y $cs_row]
rect m2 [expr {$west - $edge}] [expr {$out_y - 0.25}] $out_x [expr {$out_y + 0.25}]

# Strap Cs and Ch east to the edge, top plates on metal 5 and bottom plates on metal 2
# Cs takes the south half of the row and Ch the north half, each plate strap over its own
# bottom-plate strap.
set y [unit_y $cs_row]
foreach role {S H} top_net {cso cho} bottom_net {csi chi} offset {-1.6 1.6} {
    set ty [expr {$y + $offset}]
    foreach col $units_of($role,$cs_row) {
        set x [unit_x $col]
        via4 [expr {$x + $top_mid}] $ty
        rect via2 [expr {$x + 2.05}] [expr {$ty - 0.25}] [expr {$x + 2.55}] [expr {$ty + 0.25}]
    }
    set first [unit_x [lindex $units_of($role,$cs_row) 0]]
    rect m5 [expr {$first + $top_mid - 0.8}] [expr {$ty - 0.8}] [expr {$east + $edge}] [expr {$ty + 0.8}]
    rect m2 [expr {$first + 2.0}] [expr {$ty - 0.25}] [expr {$east + $edge}] [expr {$ty + 0.25}]
    set strap_y($top_net) $ty
    set strap_y($bottom_net) $ty
}
puts "ft_caparray: strapped sum, out, cso, cho, csi and chi from the plan"

# Lay the avss grid on metal 4 in every column gap and row channel
# The grid keeps each unit's top plate off its neighbour's bottom-plate column and off the
# straps, so that Cs and Ci units see the same surroundings.
for {set col 0} {$col < $columns - 1} {incr col} {
    set x0 [expr {[unit_x $col] + $column_right + $grid_space}]
    set x1 [expr {[unit_x [expr {$col + 1}]] + $top_left - $grid_space}]
    rect m4 $x0 $south $x1 $north
    set gap_x($col) $x0
}
for {set row 0} {$row < $rows - 1} {incr row} {
    set y0 [expr {[unit_y $row] + $column_y + $grid_space}]
    set y1 [expr {[unit_y [expr {$row + 1}]] - $column_y - $grid_space}]
    rect m4 $west $y0 $east $y1
}

# Short both plates of every dummy on metal 4 and tie it to the grid beside it
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        if {[lindex $plan $row $col] ne "D"} continue
        set x [unit_x $col]
        set y [unit_y $row]
        rect m4 [expr {$x + $top_right - 0.1}] [expr {$y - $top_y}] [expr {$x + $column_left + 0.1}] [expr {$y + $top_y}]
        if {$col < $columns - 1} {
            rect m4 [expr {$x + $column_right - 0.1}] [expr {$y - 1.0}] [expr {$gap_x($col) + 0.1}] [expr {$y + 1.0}]
        } else {
            rect m4 [expr {$x + $top_left - $grid_space - 0.1}] [expr {$y - 1.0}] [expr {$x + $top_left + 0.1}] [expr {$y + 1.0}]
        }
    }
}

# Join neighbouring dummy bottom plates on metal 3
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        if {[lindex $plan $row $col] ne "D"} continue
        set x [unit_x $col]
        set y [unit_y $row]
        if {$col < $columns - 1 && [lindex $plan $row [expr {$col + 1}]] eq "D"} {
            rect m3 [expr {$x + $plate_x}] [expr {$y - $plate_y}] [expr {[unit_x [expr {$col + 1}]] - $plate_x}] [expr {$y + $plate_y}]
        }
        if {$row < $rows - 1 && [lindex $plan [expr {$row + 1}] $col] eq "D"} {
            rect m3 [expr {$x - $plate_x}] [expr {$y + $plate_y}] [expr {$x + $plate_x}] [expr {[unit_y [expr {$row + 1}]] - $plate_y}]
        }
    }
}

# Tie the substrate with a p-tap ring around the dummy ring
set x0 [expr {$west - $edge}]
set y0 [expr {$south - $edge}]
set x1 [expr {$east + $edge}]
set y1 [expr {$north + $edge}]
tap psd $x0 $y0 $x1 [expr {$y0 + $ring_width}]
tap psd $x0 [expr {$y1 - $ring_width}] $x1 $y1
tap psd $x0 $y0 [expr {$x0 + $ring_width}] $y1
tap psd [expr {$x1 - $ring_width}] $y0 $x1 $y1

# Join the ring to the corner dummies through metal 3
set half [expr {$ring_width / 2.0}]
foreach cx [list [expr {$x0 + $half}] [expr {$x1 - $half}]] side {1 -1} {
    foreach cy [list [expr {$y0 + $half}] [expr {$y1 - $half}]] rise {1 -1} {
        via1 $cx $cy
        via2 $cx $cy
        set inner_x [expr {$cx + $side * ($edge + 1.0)}]
        set inner_y [expr {$cy + $rise * ($edge + 1.0)}]
        rect m3 [expr {min($cx, $inner_x) - 0.2}] [expr {min($cy, $inner_y) - 0.2}] \
            [expr {max($cx, $inner_x) + 0.2}] [expr {max($cy, $inner_y) + 0.2}]
    }
}
puts "ft_caparray: tied the dummies, the avss grid and the tap ring"

# Label the ports
set y [unit_y $cs_row]
pin csi m2 [expr {$x1 - 0.5}] [expr {$strap_y(csi) - 0.25}] $x1 [expr {$strap_y(csi) + 0.25}] 1
pin cso m5 [expr {$x1 - 1.6}] [expr {$strap_y(cso) - 0.8}] $x1 [expr {$strap_y(cso) + 0.8}] 2
pin chi m2 [expr {$x1 - 0.5}] [expr {$strap_y(chi) - 0.25}] $x1 [expr {$strap_y(chi) + 0.25}] 3
pin cho m5 [expr {$x1 - 1.6}] [expr {$strap_y(cho) - 0.8}] $x1 [expr {$strap_y(cho) + 0.8}] 4
pin sum m5 [expr {$spine_x - 0.8}] [expr {$y - 0.8}] [expr {$spine_x + 0.8}] [expr {$y + 0.8}] 5
pin out m2 $x0 [expr {$out_y - 0.25}] [expr {$x0 + 0.5}] [expr {$out_y + 0.25}] 6
pin avss m1 [expr {$x0 + 1.5}] [expr {$y0 + 0.1}] [expr {$x0 + 2.5}] [expr {$y0 + $ring_width - 0.1}] 7

# Write the layout
puts [format "ft_caparray: %.3f x %.3f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
gds write ft_caparray.gds
puts "ft_caparray: wrote ft_caparray.gds"
quit -noprompt
