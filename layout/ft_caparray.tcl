# ft_caparray layout

# Open the top cell
drc off
load ft_caparray

# Set the unit pitch
# Columns keep 0.05 um more than Magic's capm.11 (1.34 um from a capacitor to its neighbour's bottom plate).
# Rows leave a metal4 channel of 1.37 um between the units for one strap.
set pitch_x 7.90
set pitch_y 6.50

# Record the generated unit's geometry
# The unit is not centred on its origin, because its bottom-plate via3 column sits on the right.
set plate_x 3.355
set plate_y 2.625
set top_right 1.50
set top_y 2.23
set top_mid -0.73
set column_left 2.855
set column_right 3.335
set column_y 2.565

# Size the via4 cuts
# Magic draws a via4 with its metal4 enclosure, so 1.18 um is the smallest.
set via4_half 0.59

# Define the floor plan, south row first
# Ci = I, Cs = S, Ch = H and dummies = D
set plan {
    {D D D D D D D}
    {D I I I I I D}
    {D D S H S D D}
    {D I I I I I D}
    {D D D D D D D}
}
set columns 7
set rows 5

# Locate a unit's origin
proc unit_x {col} { return [expr {$col * $::pitch_x}] }
proc unit_y {row} { return [expr {$row * $::pitch_y}] }

# Paint a rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Place a port label on a rectangle
proc pin {name index layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# Place every unit from the kit's generator
array set count {I 0 S 0 H 0 D 0}
array set prefix {I CI S CS H CH D CD}
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        set kind [lindex $plan $row $col]
        incr count($kind)
        set x [expr {[unit_x $col] - $plate_x}]
        set y [expr {[unit_y $row] - $plate_y}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $prefix($kind)$count($kind) w 4.85 l 4.85
    }
}
puts "ft_caparray: placed $count(S) Cs, $count(H) Ch, $count(I) Ci and $count(D) dummy units"

# Find the array's edges
set west [expr {[unit_x 0] - $plate_x}]
set east [expr {[unit_x 6] + $plate_x}]
set south [expr {[unit_y 0] - $plate_y}]
set north [expr {[unit_y 4] + $plate_y}]

# Strap the Ci top plates on metal5
foreach row {1 3} {
    set y [unit_y $row]
    for {set col 1} {$col <= 5} {incr col} {
        set x [expr {[unit_x $col] + $top_mid}]
        rect via4 [expr {$x - $via4_half}] [expr {$y - $via4_half}] \
            [expr {$x + $via4_half}] [expr {$y + $via4_half}]
    }
    rect metal5 [expr {[unit_x 0] + $top_mid - 0.8}] [expr {$y - 0.8}] \
        [expr {[unit_x 5] + $top_mid + 0.8}] [expr {$y + 0.8}]
}

# Join both sum straps over the west dummy column
set sum_x1 [expr {[unit_x 0] + $top_mid - 0.8}]
set sum_x2 [expr {[unit_x 0] + $top_mid + 0.8}]
rect metal5 $sum_x1 [expr {[unit_y 1] - 0.8}] $sum_x2 [expr {[unit_y 3] + 0.8}]

# Run every Ci bottom-plate column into its outer channel
# Row 1 reaches the channel to the south and row 3 the one to the north, so each unit gets the same stub.
foreach row {1 3} side {-1 1} {
    set channel [expr {[unit_y $row] + $side * $pitch_y / 2.0}]
    for {set col 1} {$col <= 5} {incr col} {
        set x [unit_x $col]
        rect metal4 [expr {$x + $column_left}] [expr {[unit_y $row] + $side * $column_y}] \
            [expr {$x + $column_right}] [expr {$channel - $side * 0.25}]
    }
    rect metal4 [expr {$west - 0.6}] [expr {$channel - 0.25}] \
        [expr {[unit_x 5] + $column_right}] [expr {$channel + 0.25}]
}

# Join both out straps outside the west dummy column
set out_x1 [expr {$west - 0.6}]
set out_x2 [expr {$west - 0.1}]
rect metal4 $out_x1 [expr {[unit_y 0] + $pitch_y / 2.0 - 0.25}] \
    $out_x2 [expr {[unit_y 3] + $pitch_y / 2.0 + 0.25}]

# Strap the Cs top plates on metal5 to the east edge
set y [unit_y 2]
foreach col {2 4} {
    set x [expr {[unit_x $col] + $top_mid}]
    rect via4 [expr {$x - $via4_half}] [expr {$y - $via4_half}] \
        [expr {$x + $via4_half}] [expr {$y + $via4_half}]
}
rect metal5 [expr {[unit_x 2] + $top_mid - 0.8}] [expr {$y - 0.8}] $east [expr {$y + 0.8}]

# Take the Ch top plate north into its channel and east on metal4
# The cso strap covers the middle row on metal5, so cho leaves on metal4.
set x [expr {[unit_x 3] + $top_mid}]
set channel [expr {[unit_y 2] + $pitch_y / 2.0}]
rect metal4 [expr {$x - 0.25}] [expr {$y + $top_y - 0.2}] [expr {$x + 0.25}] $channel
rect metal4 [expr {$x - 0.25}] [expr {$channel - 0.25}] $east [expr {$channel + 0.25}]

# Drop the Cs and Ch bottom plates to metal2 straps under the middle row
# The input plates run under their own row and the dummies beside it, away from the metal5 sum straps.
# Each via2 sits between the capacitor and the via3 column, 0.35 um clear of capm (capm.8 asks 0.1 um).
set csi_y [expr {[unit_y 2] - 1.0}]
set chi_y [expr {[unit_y 2] + 1.0}]
foreach col {2 4 3} y [list $csi_y $csi_y $chi_y] {
    set x [unit_x $col]
    rect via2 [expr {$x + 2.05}] [expr {$y - 0.25}] [expr {$x + 2.55}] [expr {$y + 0.25}]
}
rect metal2 [expr {[unit_x 2] + 2.0}] [expr {$csi_y - 0.25}] $east [expr {$csi_y + 0.25}]
rect metal2 [expr {[unit_x 3] + 2.0}] [expr {$chi_y - 0.25}] $east [expr {$chi_y + 0.25}]

# Short both plates of every dummy on metal4
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        if {[lindex $plan $row $col] ne "D"} continue
        set x [unit_x $col]
        set y [unit_y $row]
        rect metal4 [expr {$x + $top_right - 0.1}] [expr {$y - $top_y}] \
            [expr {$x + $column_left + 0.1}] [expr {$y + $top_y}]
    }
}

# Join the dummy bottom plates around the ring on metal3
for {set col 0} {$col < $columns - 1} {incr col} {
    foreach row {0 4} {
        set y [unit_y $row]
        rect metal3 [expr {[unit_x $col] + $plate_x}] [expr {$y - $plate_y}] \
            [expr {[unit_x [expr {$col + 1}]] - $plate_x}] [expr {$y + $plate_y}]
    }
}
for {set row 0} {$row < $rows - 1} {incr row} {
    foreach col {0 6} {
        set x [unit_x $col]
        rect metal3 [expr {$x - $plate_x}] [expr {[unit_y $row] + $plate_y}] \
            [expr {$x + $plate_x}] [expr {[unit_y [expr {$row + 1}]] - $plate_y}]
    }
}

# Join the two core dummies to the ring
set y [unit_y 2]
foreach col {0 5} {
    rect metal3 [expr {[unit_x $col] + $plate_x}] [expr {$y - $plate_y}] \
        [expr {[unit_x [expr {$col + 1}]] - $plate_x}] [expr {$y + $plate_y}]
}
puts "ft_caparray: wired sum, out, cso, cho, csi, chi and avss"

# Label the ports
set y [unit_y 2]
pin csi 1 metal2 [expr {$east - 0.5}] [expr {$csi_y - 0.25}] $east [expr {$csi_y + 0.25}]
pin cso 2 metal5 [expr {$east - 1.6}] [expr {$y - 0.8}] $east [expr {$y + 0.8}]
pin chi 3 metal2 [expr {$east - 0.5}] [expr {$chi_y - 0.25}] $east [expr {$chi_y + 0.25}]
pin cho 4 metal4 [expr {$east - 0.5}] [expr {$channel - 0.25}] $east [expr {$channel + 0.25}]
pin sum 5 metal5 $sum_x1 [expr {$y - 0.8}] $sum_x2 [expr {$y + 0.8}]
pin out 6 metal4 $out_x1 [expr {$y - 0.25}] $out_x2 [expr {$y + 0.25}]
pin avss 7 metal3 [expr {[unit_x 0] + $plate_x}] [expr {[unit_y 0] - 0.25}] \
    [expr {[unit_x 1] - $plate_x}] [expr {[unit_y 0] + 0.25}]

# Write the layout
set width [expr {$east - $out_x1}]
set height [expr {$north - $south}]
puts [format "ft_caparray: %.3f x %.3f um" $width $height]
gds write ft_caparray.gds
puts "ft_caparray: wrote ft_caparray.gds"
quit -noprompt
