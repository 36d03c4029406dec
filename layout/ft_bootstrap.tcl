# ft_bootstrap layout

load ft_bootstrap
units microns
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# Device row, left to right: the rail generator, the three inverters of the island,
# MFC in its own avdd well, the three PMOS on top in one well with one n-tap ring, and
# the xg pull-downs right beside them
# name, model, w, l, gate, left and right source/drain, body
set devices {
    MRL nfet_01v8     0.42 5    rail_high avss      rail_low  avss
    MRH pfet_01v8     0.42 5    rail_low  avdd      rail_high avdd
    MRB pfet_01v8     0.42 6    rail_low  rail_high bleed     avdd
    MRA pfet_01v8     0.42 6    rail_low  bleed     avdd      avdd
    MRS nfet_01v8     0.42 0.5  pd_n      bleed     rail_low  avss
    MHN nfet_01v8     1.0  0.15 phi1      rail_low  hold      avss
    MHP pfet_01v8     0.42 0.25 phi1      hold      rail_high avdd
    MSN nfet_01v8     0.42 0.15 hold      rail_low  start     avss
    MSP pfet_01v8     0.42 0.25 hold      start     rail_high avdd
    MDN nfet_01v8     0.42 0.15 start     rail_low  ground    avss
    MDP pfet_01v8     1.0  0.25 start     ground    rail_high avdd
    MFC pfet_01v8     1.0  0.5  hold      rail_high ft        avdd
    MGD nfet_01v8     0.42 0.15 ground    avss      gm        avss
    MGP nfet_01v8     1.0  0.15 rail_high gm        gate      avss
    MFT pfet_01v8_hvt 0.42 0.15 gate      ft        top       top
    MTG pfet_01v8     0.42 0.5  xg        top       gate      top
    MXP pfet_01v8     0.42 0.5  gate      top       xg        top
    MXA nfet_01v8     0.5  0.15 start     xg        bot       avss
    MXG nfet_01v8     0.42 0.15 gate      bot       xg        avss
    MBG nfet_01v8     1.0  0.15 ground    avss      bot       avss
    MBI nfet_01v8_lvt 1.0  0.15 gate      bot       vin       avss
    MSW nfet_01v8     1.0  0.15 gate      vin       vs        avss
}

# The devices of the shared well, and MTG, whose gate xg is taken from its lower poly
# pad straight down to the xg track
set shared {MFT MTG MXP}
set gate_below {MTG}

# Lower tracks, counted down from the row, with their widths. The gate drains of MGP
# and MTG each have a short stub to their link, so gate keeps one bus above the row.
# The island's outputs meet on short stretches of track 1 and rise to their buses.
set track_of {
    bleed 1 hold 1 start 1 ground 1 stub_mgp 1 top 1 vs 1
    rail_low 2 ft 2 stub_mtg 2 bot 2
    avdd 3 gm 3 xg 3 vin 3
    rail_high 4
    avss 5
}
set track_width {1 0.3 2 0.3 3 0.3 4 0.3 5 0.5}
set stub_of {MGP stub_mgp MTG stub_mtg}

# Upper tracks, counted up from the row
set gate_track_of {rail_low 1 phi1 1 gate 1 rail_high 2 hold 3 start 4 ground 5}

# Links between a lower and an upper track, in the gap after the named device
set links {
    rail_low MRL rail_low rail_high MRH rail_high hold MHN hold start MSN start
    ground MDN ground stub_mgp MGP gate stub_mtg MTG gate
}

# Place devices. The shared well gets room for its ring on both sides, and two PMOS
# with wells of their own keep the n-well spacing between them.
set gap 0.35
set well_gap 1.3
set ring_room 0.6
set previous_well 0
set x 0
set half_height 0
set pins {}
set gates {}
set previous ""
foreach {name model w l gate left right body} $devices {
    set in_well [expr {$name in $shared}]
    set own_well [expr {[string match pfet* $model] && !$in_well}]
    if {$own_well && $previous_well} {
        set x [expr {$x + $well_gap - $gap}]
    }
    set previous_well $own_well
    if {$in_well && !($previous in $shared)} {
        set x [expr {$x + $ring_room}]
        set well_left $x
    }
    set guard [expr {$in_well ? 0 : 1}]
    box values ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
        guard $guard botc 1 viagate 0 viagl 100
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

    # Contact one poly pad. With viagate 0 both pads stay on local interconnect, so
    # the source and drain drops can pass over the other one. A lower pad sits between
    # those drops, so its metal is narrow across them and long along them.
    if {$name in $gate_below} {
        rect mcon [expr {$cx - 0.085}] [expr {-$gate_y - 0.085}] [expr {$cx + 0.085}] [expr {-$gate_y + 0.085}]
        rect m1 [expr {$cx - 0.115}] [expr {-$gate_y - 0.145}] [expr {$cx + 0.115}] [expr {-$gate_y + 0.145}]
        lappend pins $gate $cx [expr {-$gate_y}]
    } else {
        rect mcon [expr {$cx - 0.085}] [expr {$gate_y - 0.085}] [expr {$cx + 0.085}] [expr {$gate_y + 0.085}]
        rect m1 [expr {$cx - 0.145}] [expr {$gate_y - 0.115}] [expr {$cx + 0.145}] [expr {$gate_y + 0.115}]
        lappend gates $gate $cx $gate_y
    }

    foreach {net px} [list $left [expr {$cx - $sd}] $right [expr {$cx + $sd}]] {
        if {[dict exists $stub_of $name] && $net eq "gate"} {
            set net [dict get $stub_of $name]
        }
        lappend pins $net $px [expr {-$w / 2.0}]
    }
    if {!$in_well} {
        lappend pins $body [expr {$cx - $ring_x}] [expr {0.025 - $ring_y}]
    }
    set x [expr {$x + $x1 - $x0}]
    if {$in_well && [lindex $shared end] eq $name} {
        set well_right $x
        set x [expr {$x + $ring_room}]
    }
    set gap_after($name) [expr {$x + $gap / 2.0}]
    set x [expr {$x + $gap}]
    set previous $name
}
set width [expr {$x - $gap}]
puts "ft_bootstrap: placed [expr {[llength $devices] / 8}] devices in a row [format %.2f $width] um long"

# Draw the shared well's n-tap ring, 0.25 um outside the devices, with its contact to
# the top track in the gap between MFT and MTG
set well_half 0
foreach name $shared {
    set well_half [expr {max($well_half, $device_half($name))}]
}
set ring_in [expr {$well_left - 0.25}]
set ring_out [expr {$well_right + 0.25}]
set ring_low [expr {-$well_half - 0.25}]
set ring_high [expr {$well_half + 0.25}]
set ring 0.17
rect nsubdiff [expr {$ring_in - $ring}] [expr {$ring_low - $ring}] [expr {$ring_out + $ring}] $ring_low
rect nsubdiff [expr {$ring_in - $ring}] $ring_high [expr {$ring_out + $ring}] [expr {$ring_high + $ring}]
rect nsubdiff [expr {$ring_in - $ring}] $ring_low $ring_in $ring_high
rect nsubdiff $ring_out $ring_low [expr {$ring_out + $ring}] $ring_high

# Keep the contact rows 0.2 um short of the corners, so that the cuts of two sides
# never meet there
set inset 0.2
rect nsubdiffcont [expr {$ring_in + $inset}] [expr {$ring_low - $ring}] [expr {$ring_out - $inset}] $ring_low
rect nsubdiffcont [expr {$ring_in + $inset}] $ring_high [expr {$ring_out - $inset}] [expr {$ring_high + $ring}]
rect nsubdiffcont [expr {$ring_in - $ring}] [expr {$ring_low + $inset}] $ring_in [expr {$ring_high - $inset}]
rect nsubdiffcont $ring_out [expr {$ring_low + $inset}] [expr {$ring_out + $ring}] [expr {$ring_high - $inset}]
foreach {x0 y0 x1 y1} [list \
        [expr {$ring_in - $ring}] [expr {$ring_low - $ring}] [expr {$ring_out + $ring}] $ring_low \
        [expr {$ring_in - $ring}] $ring_high [expr {$ring_out + $ring}] [expr {$ring_high + $ring}] \
        [expr {$ring_in - $ring}] $ring_low $ring_in $ring_high \
        $ring_out $ring_low [expr {$ring_out + $ring}] $ring_high] {
    rect locali $x0 $y0 $x1 $y1
}
rect nwell [expr {$ring_in - $ring - 0.18}] [expr {$ring_low - $ring - 0.18}] \
    [expr {$ring_out + $ring + 0.18}] [expr {$ring_high + $ring + 0.18}]
set tap_x [expr {($device_right(MFT) + $device_left(MTG)) / 2.0}]
set tap_y [expr {$ring_low - $ring / 2.0}]
rect viali [expr {$tap_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$tap_x + 0.085}] [expr {$tap_y + 0.085}]
rect m1 [expr {$tap_x - 0.115}] [expr {$tap_y - 0.145}] [expr {$tap_x + 0.115}] [expr {$tap_y + 0.145}]
lappend pins top $tap_x $tap_y
set half_height [expr {max($half_height, $ring_high + $ring + 0.18)}]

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

# Link the lower and upper tracks through the row
foreach {lower name upper} $links {
    set lx $gap_after($name)
    set top_y $gate_track_y($upper)
    set bottom_y $track_y([dict get $track_of $lower])
    rect m1 [expr {$lx - 0.115}] [expr {$bottom_y - 0.1}] [expr {$lx + 0.115}] [expr {$top_y + 0.1}]
    via1 $lx $top_y
    via1 $lx $bottom_y
    lappend span($lower) $lx
    lappend gate_span($upper) $lx
}

# Drop sources, drains, bodies and the lower gate pad to their tracks
foreach {net px py} $pins {
    set ty $track_y([dict get $track_of $net])
    rect m1 [expr {$px - 0.115}] [expr {$ty - 0.1}] [expr {$px + 0.115}] [expr {$py + 0.02}]
    via1 $px $ty
    lappend span($net) $px
}

# Reach the capacitor straps, placed below: CH and CL under the rail generator, CF and
# CB under the switch
set cap_gap 1.2
set cap_extra 1.86
set ch_w 10
set cl_w 10
set cf_w 12
set cb_w 9.5
set ch_left $device_left(MRL)
set cl_left [expr {$ch_left + $ch_w + $cap_extra + $cap_gap}]
set cf_left $device_left(MFC)
set cb_left [expr {$cf_left + $cf_w + $cap_extra + $cap_gap}]
set strap(rail_high) [expr {$ch_left + 1.2}]
set strap(rail_low) [expr {$cl_left + 1.2}]
set strap(ft) [expr {$device_right(MFC) + 0.6}]
set strap(top) [expr {$cb_left + 1.2}]
set strap(bot) [expr {$cb_left + $cb_w - 0.6}]
set avss_straps [list [expr {$ch_left + $ch_w + 1.2}] [expr {$cl_left + $cl_w + 1.2}] \
    [expr {$cf_left + $cf_w + 1.2}]]
foreach net {rail_high rail_low ft top bot} {
    lappend span($net) $strap($net)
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
    if {$net eq "phi1"} {
        pin $net m2 $x0 [expr {$ty - 0.15}] [expr {$x0 + 0.6}] [expr {$ty + 0.15}]
    }
}

# phi1_b has no device here, since the island takes its phases from phi1 alone. Its
# pin stays for the core's port list.
set spare_y [expr {$gate_track_y(ground) + 0.55}]
rect m2 -0.2 [expr {$spare_y - 0.15}] 0.4 [expr {$spare_y + 0.15}]
pin phi1_b m2 -0.2 [expr {$spare_y - 0.15}] 0.4 [expr {$spare_y + 0.15}]

# Place the capacitors under the lower tracks, left to right
set cap_top [expr {$y - 0.6}]
proc place_cap {name side left top} {
    box values ${left}um ${top}um ${left}um ${top}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to $left [expr {$top - ($y1 - $y0)}]
    select clear
    return [expr {$top - ($y1 - $y0)}]
}
place_cap XCH $ch_w $ch_left $cap_top
place_cap XCL $cl_w $cl_left $cap_top
place_cap XCF $cf_w $cf_left $cap_top
place_cap XCB $cb_w $cb_left $cap_top

# Top plates on metal 4 from their tracks, which run on metal 2
proc top_strap {x track_y plate_top} {
    via2 $x $track_y
    via3 $x $track_y
    rect m3 [expr {$x - 0.25}] [expr {$track_y - 0.25}] [expr {$x + 0.25}] [expr {$track_y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$plate_top - 1.0}] [expr {$x + 0.25}] [expr {$track_y + 0.165}]
}
foreach net {rail_high rail_low ft top} {
    top_strap $strap($net) $track_y([dict get $track_of $net]) [expr {$cap_top - 0.4}]
}

# Bottom plates on metal 3
proc bottom_strap {x track_y plate_top} {
    via2 $x $track_y
    rect m3 [expr {$x - 0.2}] [expr {$plate_top - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.19}]
}
foreach x $avss_straps {
    bottom_strap $x $track_y([dict get $track_of avss]) $cap_top
}
bottom_strap $strap(bot) $track_y([dict get $track_of bot]) $cap_top

# Write the layout
select top cell
lassign [box values] x0 y0 x1 y1
puts "ft_bootstrap: [format {%.2f x %.2f} [expr {$x1 - $x0}] [expr {$y1 - $y0}]] um"
gds write ft_bootstrap.gds
puts "ft_bootstrap: wrote ft_bootstrap.gds"
quit -noprompt
