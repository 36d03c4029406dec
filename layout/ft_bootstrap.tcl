# ft_bootstrap layout

load ft_bootstrap
units microns
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# Device row, left to right, with the gate net's devices together
# name, model, w, l, gate, left and right source/drain, body
set devices {
    MGD nfet_01v8     0.5  0.15 phi1_b avss gm   avss
    MGP nfet_01v8     1.0  0.15 avdd   gm   gate avss
    MTG pfet_01v8     0.42 0.5  xg     gate top  top
    MCH pfet_01v8     1.5  0.15 gate   avdd top  top
    MXP pfet_01v8     0.42 0.5  gate   top  xg   top
    MSW nfet_01v8     1.0  0.15 gate   vs   vin  avss
    MBI nfet_01v8     1.0  0.15 gate   vin  bot  avss
    MBG nfet_01v8     1.0  0.15 phi1_b bot  avss avss
    MXB nfet_01v8_lvt 1.0  0.15 pd_n   bot  xm   avss
    MXA nfet_01v8_lvt 1.0  0.15 phi1   xm   xg   avss
}

# Lower tracks, counted down from the row, with their widths
set track_of {gm 1 top 1 vin 1 xm 1 gate 2 bot 2 avdd 3 vs 3 xg 4 avss 5}
set track_width {1 0.3 2 0.3 3 0.3 4 0.3 5 0.5}

# Upper tracks for the wired gates, counted up from the row
set gate_track_of {gate 1 avdd 2 xg 3 phi1_b 4}

# Nets that cross the row, in the gap after the device of that number
set links {gate 2 avdd 3 xg 4}

# Place devices
set gap 0.35
set x 0
set half_height 0
set pins {}
set gates {}
set gap_x {}
foreach {name model w l gate left right body} $devices {
    box values ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
        botc 1 viagate 0 viagl 100
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set cx [expr {$x + ($x1 - $x0) / 2.0}]
    set half_height [expr {max($half_height, ($y1 - $y0) / 2.0)}]
    move to $x [expr {-($y1 - $y0) / 2.0}]
    select clear
    set device_left($name) $x
    set device_right($name) [expr {$x + $x1 - $x0}]
    set device_half($name) [expr {($y1 - $y0) / 2.0}]

    # These offsets follow the generator's drawing for nf 1 with both poly
    # pads. Check them against its output after a PDK update.
    set pmos [string match pfet* $model]
    set sd [expr {$l / 2.0 + 0.145}]
    set ring_x [expr {$l / 2.0 + 0.715}]
    set ring_y [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)}]
    set gate_y [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]

    # Contact only the top poly pad. With viagate 0 both pads stay on local
    # interconnect, so the drain drops can pass over the bottom one.
    rect mcon [expr {$cx - 0.085}] [expr {$gate_y - 0.085}] [expr {$cx + 0.085}] [expr {$gate_y + 0.085}]
    rect m1 [expr {$cx - 0.145}] [expr {$gate_y - 0.115}] [expr {$cx + 0.145}] [expr {$gate_y + 0.115}]
    lappend gates $gate $cx $gate_y

    lappend pins $left [expr {$cx - $sd}] [expr {-$w / 2.0}]
    lappend pins $right [expr {$cx + $sd}] [expr {-$w / 2.0}]
    lappend pins $body [expr {$cx - $ring_x}] [expr {0.025 - $ring_y}]
    set x [expr {$x + $x1 - $x0 + $gap}]
    lappend gap_x [expr {$x - $gap / 2.0}]
}
set width [expr {$x - $gap}]
puts "ft_bootstrap: placed [expr {[llength $devices] / 8}] devices in a row [format %.2f $width] um long"

# Join the boosted PMOS wells into one well on net top
foreach {left right} {MTG MCH MCH MXP} {
    set half [expr {min($device_half($left), $device_half($right))}]
    rect nwell $device_right($left) -$half $device_left($right) $half
}

# Stack the tracks
set y [expr {-$half_height - 0.25}]
foreach {track size} $track_width {
    set y [expr {$y - 0.25 - $size / 2.0}]
    set track_y($track) $y
    set y [expr {$y - $size / 2.0}]
}
set rise_top [expr {$half_height + 0.5}]
foreach {net track} $gate_track_of {
    set gate_track_y($net) [expr {$rise_top + 0.3 + 0.55 * $track}]
}

# Link the upper and lower tracks through the row
foreach {net index} $links {
    set lx [lindex $gap_x [expr {$index - 1}]]
    set top_y $gate_track_y($net)
    set bottom_y $track_y([dict get $track_of $net])
    rect m1 [expr {$lx - 0.115}] [expr {$bottom_y - 0.1}] [expr {$lx + 0.115}] [expr {$top_y + 0.1}]
    via1 $lx $top_y
    via1 $lx $bottom_y
    lappend span($net) $lx
    lappend gate_span($net) $lx
}

# Drop sources, drains and bodies to their tracks
foreach {net px py} $pins {
    set ty $track_y([dict get $track_of $net])
    rect m1 [expr {$px - 0.115}] [expr {$ty - 0.1}] [expr {$px + 0.115}] [expr {$py + 0.02}]
    via1 $px $ty
    lappend span($net) $px
}

# Draw the lower buses
foreach {net track} $track_of {
    set size [dict get $track_width $track]
    set ty $track_y($track)
    set x0 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.3}]
    if {$net eq "avss"} {
        set x0 -0.2
        set x1 [expr {$width + 0.2}]
    }
    claim $track $net $x0 $x1
    set bus_left($net) $x0
    set bus_right($net) $x1
    rect m2 $x0 [expr {$ty - $size / 2.0}] $x1 [expr {$ty + $size / 2.0}]
    if {$net in {avdd avss vin vs}} {
        pin $net m2 $x0 [expr {$ty - $size / 2.0}] [expr {$x0 + 0.6}] [expr {$ty + $size / 2.0}]
    }
}

# Raise the gates and label the single ones
foreach {net gx gy} $gates {
    if {[dict exists $gate_track_of $net]} {
        set ty $gate_track_y($net)
        rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$ty + 0.1}]
        via1 $gx $ty
        lappend gate_span($net) $gx
    } else {
        rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] $rise_top
        pin $net m1 [expr {$gx - 0.115}] [expr {$rise_top - 0.3}] [expr {$gx + 0.115}] $rise_top
    }
}

# Draw the upper buses
foreach {net track} $gate_track_of {
    set ty $gate_track_y($net)
    set x0 [expr {[tcl::mathfunc::min {*}$gate_span($net)] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$gate_span($net)] + 0.3}]
    claim gate$track $net $x0 $x1
    rect m2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
    if {$net eq "phi1_b"} {
        pin $net m2 $x0 [expr {$ty - 0.15}] [expr {$x0 + 0.6}] [expr {$ty + 0.15}]
    }
}

# Place the boost capacitor under the lower tracks. The limits keep the
# metal 4 strap on the top plate, which spans -4.785 to 3.325 um about the
# cell origin, and the metal 3 strap on the bottom plate, 5.18 um either side.
set top_x [expr {round(($bus_left(top) + $bus_right(top)) * 50) / 100.0}]
set bot_x [expr {$bus_left(bot) + 0.6}]
set cap_low [expr {max($bot_x - 4.8, $top_x - 2.6)}]
set cap_high [expr {min($bot_x + 4.8, $top_x + 4.3)}]
if {$cap_low > $cap_high} { error "top and bot buses too far apart for the capacitor" }
set cap_x [expr {round(($cap_low + $cap_high) * 50) / 100.0}]
set cap_top [expr {$y - 0.6}]
box values ${cap_x}um ${cap_top}um ${cap_x}um ${cap_top}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCB w 8.5 l 8.5
select cell XCB
lassign [box values] x0 y0 x1 y1
move to [expr {$cap_x - ($x1 - $x0) / 2.0}] [expr {$cap_top - ($y1 - $y0)}]
select clear
set plate_y [expr {$cap_top - ($y1 - $y0) / 2.0}]

# Connect the top plate to the top bus
set ty $track_y(1)
via2 $top_x $ty
via3 $top_x $ty
rect m3 [expr {$top_x - 0.25}] [expr {$ty - 0.25}] [expr {$top_x + 0.25}] [expr {$ty + 0.25}]
rect m4 [expr {$top_x - 0.25}] [expr {$plate_y + 3.5}] [expr {$top_x + 0.25}] [expr {$ty + 0.165}]

# Connect the bottom plate to the bot bus
set ty $track_y(2)
via2 $bot_x $ty
rect m3 [expr {$bot_x - 0.2}] [expr {$plate_y + 4.0}] [expr {$bot_x + 0.2}] [expr {$ty + 0.19}]

# Write the layout
select top cell
lassign [box values] x0 y0 x1 y1
puts "ft_bootstrap: [format {%.2f x %.2f} [expr {$x1 - $x0}] [expr {$y1 - $y0}]] um"
gds write ft_bootstrap.gds
puts "ft_bootstrap: wrote ft_bootstrap.gds"
quit -noprompt
