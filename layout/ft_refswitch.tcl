# ft_refswitch layout

load ft_refswitch
units microns
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# Device row, left to right
# name, model, w, l, gate, left and right source/drain
# Each transmission gate stands mirrored, its NMOS and PMOS facing each other with the
# node they share, so that both gate lines leave the switch alike.
set devices {
    SGND  nfet_01v8      2.0  0.15 sgnd   avss csi
    SREFN nfet_01v8_lvt  2.0  0.15 sref   vref csi
    SREFP pfet_01v8_lvt  2.0  0.35 sref_b csi  vref
    SHRN  nfet_01v8_lvt  1.0  0.15 shr    vref chi
    SHRP  pfet_01v8_lvt  0.42 0.35 shr_b  chi  vref
    SHG   nfet_01v8      1.0  0.15 shg    chi  avss
    SRBN  nfet_01v8_lvt  2.0  0.15 srst   out  mid
    SRBP  pfet_01v8_lvt  2.0  0.35 srst_b mid  out
    SRMN  nfet_01v8_lvt  1.0  0.15 srst_b vcm  mid
    SRMP  pfet_01v8_lvt  0.42 0.35 srst   mid  vcm
    SRAN  nfet_01v8_lvt  2.0  0.15 srst   mid  sum
    SRAP  pfet_01v8_lvt  0.84 0.35 srst_b sum  mid
    SH2N  nfet_01v8_lvt  1.0  0.15 sh2e   cho  sum
    SH2P  pfet_01v8_lvt  0.42 0.35 sh2e_b sum  cho
    S2N   nfet_01v8_lvt  2.0  0.15 s2e    sum  cso
    S2P   pfet_01v8_lvt  0.84 0.35 s2e_b  cso  sum
    SH1N  nfet_01v8_lvt  1.0  0.15 s1e    vcm  cho
    S1N   nfet_01v8_lvt  2.0  0.15 s1e    vcm  cso
    S1P   pfet_01v8_lvt  0.84 0.35 s1e_b  cso  vcm
    SH1P  pfet_01v8_lvt  0.42 0.35 s1e_b  cho  vcm
}

# Half widths of the PMOS gate contacts on metal 1
# The NMOS gate of a pair is wider than the PMOS one, so the node it switches couples more to
# it through its contacts. The PMOS contact is widened over its own source and drain to give
# cso and sum the same coupling to both clocks of a pair.
set gate_pad {SRAP 0.38 SH2P 0.36 S2P 0.38 S1P 0.42}

# Lower tracks, counted down from the row, with their widths.
# mid runs beside the vcm strap, which it sits on while the reset is off,
# and the swinging input plates csi and chi stay at the far end from sum.
set track_of {csi 1 out 1 cso 1 vref 2 sum 2 chi 3 cho 3 mid 4 vcm 5 avdd 6 avss 7}
set track_width {1 0.3 2 0.3 3 0.3 4 0.3 5 0.6 6 0.5 7 0.5}

# Upper tracks for gates shared by several devices
# The two lines of the s1e pair share one track and run out from the S1 gate to either side.
set gate_track_of {srst 1 s1e 1 srst_b 2 s1e_b 1}

# Place devices
set gap 0.35
set x 0
set half_height 0
set pins {}
set gates {}
set last_well ""
foreach {name model w l gate left right} $devices {
    box values ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
        botc 1 viagate 0 viagl 100
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set cx [expr {$x + ($x1 - $x0) / 2.0}]
    set half_height [expr {max($half_height, ($y1 - $y0) / 2.0)}]
    move to $x [expr {-($y1 - $y0) / 2.0}]
    select clear

    # These offsets follow the generator's drawing for nf 1 with both poly
    # pads. Check them against its output after a PDK update.
    set pmos [string match pfet* $model]
    set sd [expr {$l / 2.0 + 0.145}]
    set ring_x [expr {$l / 2.0 + 0.715}]
    set ring_y [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)}]
    set gate_y [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set body [expr {$pmos ? "avdd" : "avss"}]

    # Contact only the top poly pad. With viagate 0 both pads stay on local
    # interconnect, so the drain drops can pass over the bottom one.
    rect mcon [expr {$cx - 0.085}] [expr {$gate_y - 0.085}] [expr {$cx + 0.085}] [expr {$gate_y + 0.085}]
    set pad 0.145
    if {[dict exists $gate_pad $name]} {
        set pad [dict get $gate_pad $name]
    }
    rect m1 [expr {$cx - $pad}] [expr {$gate_y - 0.115}] [expr {$cx + $pad}] [expr {$gate_y + 0.115}]
    lappend gates $gate $cx $gate_y

    lappend pins $left [expr {$cx - $sd}] [expr {-$w / 2.0}]
    lappend pins $right [expr {$cx + $sd}] [expr {-$w / 2.0}]
    lappend pins $body [expr {$cx - $ring_x}] [expr {0.025 - $ring_y}]

    # Join the wells of neighbouring PMOS
    set half [expr {($y1 - $y0) / 2.0}]
    if {$pmos && $last_well ne ""} {
        lassign $last_well well_end well_half
        set reach [expr {min($half, $well_half)}]
        rect nwell $well_end [expr {-$reach}] $x $reach
    }
    set last_well [expr {$pmos ? [list [expr {$x + $x1 - $x0}] $half] : ""}]
    set x [expr {$x + $x1 - $x0 + $gap}]
}
set width [expr {$x - $gap}]
puts "ft_refswitch: placed [expr {[llength $devices] / 7}] devices in a row [format %.2f $width] um long"

# Stack the lower tracks
set y [expr {-$half_height - 0.25}]
foreach {track size} $track_width {
    set y [expr {$y - 0.25 - $size / 2.0}]
    set track_y($track) $y
    set y [expr {$y - $size / 2.0}]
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
    if {$net in {avdd avss}} {
        set x0 [expr {$net eq "avss" ? -0.95 : -0.2}]
        set x1 [expr {$width + 0.2}]
    }
    claim $track $net $x0 $x1
    rect m2 $x0 [expr {$ty - $size / 2.0}] $x1 [expr {$ty + $size / 2.0}]
    pin $net m2 $x0 [expr {$ty - $size / 2.0}] [expr {$x0 + 0.6}] [expr {$ty + $size / 2.0}]
}

# Raise the gates and label the single ones
set rise_top [expr {$half_height + 0.5}]
foreach {net gx gy} $gates {
    if {[dict exists $gate_track_of $net]} {
        set ty [expr {$rise_top + 0.3 + 0.55 * [dict get $gate_track_of $net]}]
        rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$ty + 0.1}]
        via1 $gx $ty
        lappend gate_span($net) $gx
        set gate_track_y($net) $ty
    } else {
        rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] $rise_top
        pin $net m1 [expr {$gx - 0.115}] [expr {$rise_top - 0.3}] [expr {$gx + 0.115}] $rise_top
    }
}

# Shield the gate buses from the lower tracks
# The metal 2 buses above the row and the cso and sum tracks below it face each other across
# the row, so a bus over the cso track alone gave it 20 aF more coupling to s1e than to s1e_b.
# An avss strip between the row and the buses takes that coupling, tied down at the left end.
set shield_y [expr {$rise_top + 0.3}]
set avss_y $track_y([dict get $track_of avss])
rect m2 -0.95 [expr {$shield_y - 0.15}] [expr {$width + 0.2}] [expr {$shield_y + 0.15}]
rect m1 -0.815 $avss_y -0.585 $shield_y
via1 -0.7 $avss_y
via1 -0.7 $shield_y

# Draw the shared gate buses
foreach {net track} $gate_track_of {
    set ty $gate_track_y($net)
    set x0 [expr {[tcl::mathfunc::min {*}$gate_span($net)] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$gate_span($net)] + 0.3}]
    claim gate$track $net $x0 $x1
    rect m2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
    pin $net m2 $x0 [expr {$ty - 0.15}] [expr {$x0 + 0.6}] [expr {$ty + 0.15}]
}

# Write the layout
select top cell
lassign [box values] x0 y0 x1 y1
puts "ft_refswitch: [format {%.2f x %.2f} [expr {$x1 - $x0}] [expr {$y1 - $y0}]] um"
gds write ft_refswitch.gds
puts "ft_refswitch: wrote ft_refswitch.gds"
quit -noprompt
