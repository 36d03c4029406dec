# ft_ota layout

drc off
load ft_ota
units microns
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# Rows, bottom first: name, tap strip below, tracks below the devices, tracks
# over the devices, gate tracks above, and the units. A unit is one device of
# the kit's generator: name, model, finger width, length, fingers, gate and the
# nets of its diffusion strips left to right. A unit with gate and strips on
# one rail is a dummy. Units narrower than 2 um reach the tracks below the
# row, the others the tracks over it. ring_open and ring_close draw the input
# pair's own guard ring around the rows between them, mirror_tap a substrate
# tap over the mirror row, which keeps the 16 um cascodes within 15 um of a
# tap, and well_top the last well tap.
#
# Magic extracts every finger as a device of its own, so the matched devices
# take few wide fingers. The tail keeps 12 narrow fingers because the kit's
# model bins by finger width. Against the 2.5 um fingers of ft_bias's diode,
# tail fingers of 8 um or more carry 8 to 26 % too much current, 3.33 um
# fingers under 3 %.
set rows {
    tail_low psd {} {avss tail} {vbn} {
        M0A nfet_01v8 3.33 4 6 vbn {avss tail avss tail avss tail avss}
    }
    tail_high psd {} {avss tail} {vbn} {
        M0B nfet_01v8 3.33 4 6 vbn {avss tail avss tail avss tail avss}
    }
    ring_open {} {} {} {} {}
    pair_low {} {} {f1 f2 avss tail} {inp inn} {
        DP1 nfet_01v8_lvt 15 1 1 avss {avss avss}
        M1A nfet_01v8_lvt 15 1 1 inp {tail f1}
        M2A nfet_01v8_lvt 15 1 1 inn {tail f2}
        M2B nfet_01v8_lvt 15 1 1 inn {f2 tail}
        M1B nfet_01v8_lvt 15 1 1 inp {f1 tail}
        DP2 nfet_01v8_lvt 15 1 1 avss {avss avss}
    }
    pair_high {} {} {f1 f2 avss tail} {inp inn} {
        DP3 nfet_01v8_lvt 15 1 1 avss {avss avss}
        M2C nfet_01v8_lvt 15 1 1 inn {tail f2}
        M1C nfet_01v8_lvt 15 1 1 inp {tail f1}
        M1D nfet_01v8_lvt 15 1 1 inp {f1 tail}
        M2D nfet_01v8_lvt 15 1 1 inn {f2 tail}
        DP4 nfet_01v8_lvt 15 1 1 avss {avss avss}
    }
    ring_close {} {} {} {} {}
    mirror psd {avss pwrdn out tail f1 f2 x} {avss y1 y2 x out} {x vbnc pd_n pwrdn} {
        DM1 nfet_01v8 7 3 1 avss {avss avss}
        M9A nfet_01v8 7 3 1 x {avss y1}
        M10A nfet_01v8 7 3 1 x {avss y2}
        M10B nfet_01v8 7 3 1 x {y2 avss}
        M9B nfet_01v8 7 3 1 x {y1 avss}
        DM2 nfet_01v8 7 3 1 avss {avss avss}
        M7 nfet_01v8 16 1 1 vbnc {y1 x}
        M8 nfet_01v8 16 1 1 vbnc {y2 out}
        M12 nfet_01v8 0.5 0.5 1 pd_n {avss pwrdn}
        M13 nfet_01v8 1 0.5 1 pwrdn {avss out}
        M14 nfet_01v8 0.42 0.5 1 pwrdn {avss tail}
        M15 nfet_01v8 0.42 0.5 1 pwrdn {avss f1}
        M16 nfet_01v8 0.42 0.5 1 pwrdn {avss f2}
        M17 nfet_01v8 0.42 0.5 1 pwrdn {avss x}
    }
    mirror_tap {} {} {} {} {}
    fold nsd {avdd pwrdn} {avdd f1 f2 x out} {vbp vbpc pd_n} {
        DF1 pfet_01v8 20 3.5 1 avdd {avdd avdd}
        M3A pfet_01v8 20 3.5 1 vbp {avdd f1}
        M4A pfet_01v8 20 3.5 1 vbp {avdd f2}
        M4B pfet_01v8 20 3.5 1 vbp {f2 avdd}
        M3B pfet_01v8 20 3.5 1 vbp {f1 avdd}
        M3C pfet_01v8 20 3.5 1 vbp {avdd f1}
        M4C pfet_01v8 20 3.5 1 vbp {avdd f2}
        M4D pfet_01v8 20 3.5 1 vbp {f2 avdd}
        M3D pfet_01v8 20 3.5 1 vbp {f1 avdd}
        DF2 pfet_01v8 20 3.5 1 avdd {avdd avdd}
        M5 pfet_01v8 20 0.5 1 vbpc {f1 x}
        M6 pfet_01v8 20 0.5 1 vbpc {f2 out}
        M11 pfet_01v8 1 0.5 1 pd_n {avdd pwrdn}
    }
    well_top {} {} {} {} {}
}

# Order the metal 3 trunks left of the input pair and right of the rows.
# inn keeps to the far left, away from the output and the bias lines, and
# avss sits next to C1 for its bottom plate.
set left_trunks {inn inp}
set right_trunks {vbp vbpc pd_n pwrdn vbnc vbn avdd tail f1 f2 x out avss}
set ports {avdd avss inp inn out vbn vbnc vbp vbpc pd_n}

# Describe the generator's drawing for guard 0, topc 1 and botc 0. The
# diffusion sits 0.13 um (NMOS) or 0.31 um (PMOS, inside its well) above the
# cell's bottom, strips are 0.29 um wide between fingers and the gate pad is
# 0.275 or 0.32 um above the diffusion. The script stops where a placed cell
# differs, as it may after a PDK update.
proc geometry {model w l nf} {
    set pmos [string match pfet* $model]
    set inset [expr {$pmos ? 0.18 : 0}]
    dict create pmos $pmos inset $inset pitch [expr {$l + 0.29}] \
        bottom [expr {$pmos ? 0.31 : 0.13}] pad [expr {$w + ($pmos ? 0.63 : 0.405)}] \
        width [expr {$nf * ($l + 0.29) + 0.29 + 2 * $inset}] height [expr {$w + ($pmos ? 0.81 : 0.57)}]
}

# Add up a row's units and gaps
proc row_width {units} {
    set width 0
    foreach {name model w l nf gate nets} $units {
        set width [expr {$width + [dict get [geometry $model $w $l $nf] width] + [gap $model]}]
    }
    return [expr {$width - [gap $model]}]
}

# Keep the n implants of NMOS units 0.38 um apart
proc gap {model} { expr {[string match pfet* $model] ? 0.3 : 0.7} }

# Remember a metal 2 line of a net for its trunk
proc line {net y x0 x1} {
    global lines
    lappend lines($net) $y $x0 $x1
}

# Draw a tap strip with a metal 2 line of its rail over it
proc rail {type net x0 y x1} {
    tap $type $x0 $y $x1 [expr {$y + 0.41}]
    for {set x [expr {$x0 + 0.5}]} {$x < $x1 - 0.3} {set x [expr {$x + 2.0}]} {
        via1 $x [expr {$y + 0.205}]
    }
    line $net [expr {$y + 0.205}] $x0 $x1
}

# Find the right edge of the rows
set right 0
foreach {name tap below over gates units} $rows {
    if {[llength $units]} { set right [expr {max($right, [row_width $units])}] }
}
set channel [expr {$right + 2.0}]
foreach net $right_trunks {
    set trunk_x($net) [expr {$channel + 0.8 * [lsearch $right_trunks $net]}]
}

# Place the rows
set y 0
set placed 0
foreach {name tap below over gates units} $rows {
    if {$name eq "ring_open"} {
        set ring_bottom $y
        set y [expr {$y + 1.0}]
        continue
    }
    if {$name eq "ring_close"} {
        set ring_top [expr {$y + 0.2}]
        set ring_x0 [expr {$ring_left - 1.0}]
        set ring_x1 [expr {$right + 0.5}]
        foreach ty [list $ring_bottom $ring_top] {
            rail psd avss $ring_x0 $ty [expr {$ring_x1 + 0.41}]
        }
        foreach tx [list $ring_x0 $ring_x1] {
            tap psd $tx $ring_bottom [expr {$tx + 0.41}] [expr {$ring_top + 0.41}]
        }
        foreach net $left_trunks index {0 1} {
            set trunk_x($net) [expr {$ring_x0 - 1.6 + 0.8 * $index}]
        }
        set y [expr {$ring_top + 0.41 + 0.6}]
        continue
    }
    if {$name eq "mirror_tap"} {
        rail psd avss [expr {$left - 0.3}] $y [expr {$right + 0.3}]
        set y [expr {$y + 0.41 + 0.75}]
        continue
    }
    if {$name eq "well_top"} {
        rail nsd avdd [expr {$well_left + 0.6}] $y [expr {$right + 0.3}]
        set well_top [expr {$y + 0.41 + 0.3}]
        continue
    }
    array unset below_y
    array unset over_y
    array unset gate_y
    set left [expr {$right - [row_width $units]}]

    # Tap the row's rail
    if {$tap ne ""} {
        rail $tap [expr {$tap eq "psd" ? "avss" : "avdd"}] [expr {$left - 0.3}] $y [expr {$right + 0.3}]
        if {$tap eq "nsd"} {
            if {![info exists well_bottom]} { set well_bottom [expr {$y - 0.3}] }
            set well_left [expr {min($left - 0.6, [info exists well_left] ? $well_left : 1e9)}]
        }
        set y [expr {$y + 0.41 + 0.45}]
    }
    if {[string match pair* $name]} { set ring_left $left }

    # Stack the tracks below the row
    foreach net $below index [lsearch -all $below *] {
        set below_y($net) [expr {$y + 0.15 + 0.6 * $index}]
    }
    if {[llength $below]} { set y [expr {$y + 0.6 * [llength $below] + 0.15}] }
    set base $y

    # Spread the tracks over the narrowest wide unit, the gate tracks above
    set lift [dict get [geometry [lindex $units 1] 1 1 1] bottom]
    set span 1e9
    set top 0
    foreach {unit model w l nf gate nets} $units {
        if {$w >= 2} { set span [expr {min($span, $w)}] }
        set top [expr {max($top, [dict get [geometry $model $w $l $nf] height])}]
    }
    foreach net $over index [lsearch -all $over *] {
        set over_y($net) [expr {$base + $lift + $span * ($index + 0.5) / [llength $over]}]
    }
    set top [expr {$base + $top}]
    if {$name eq "mirror"} { set out_y $over_y(out) }
    foreach net $gates index [lsearch -all $gates *] {
        set gate_y($net) [expr {$top + 0.35 + 0.6 * $index}]
    }

    # Place the units and wire them to the tracks
    set x $left
    foreach {unit model w l nf gate nets} $units {
        set shape [geometry $model $w $l $nf]
        dict with shape {}
        box values ${x}um ${base}um ${x}um ${base}um
        magic::gencell sky130::sky130_fd_pr__$model $unit w $w l $l nf $nf \
            guard 0 topc 1 botc 0
        select cell $unit
        lassign [box values] x0 y0 x1 y1
        if {abs($x1 - $x0 - $width) > 0.005 || abs($y1 - $y0 - $height) > 0.005} {
            error "$unit: generator drew [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um, expected $width x $height"
        }
        move to $x $base
        select clear
        incr placed

        set strip0 [expr {$x + $inset + 0.145}]
        set diff0 [expr {$base + $bottom}]
        set pad_y [expr {$base + $pad}]
        set last [expr {$strip0 + $nf * $pitch}]
        if {[lsort -unique [list $gate {*}$nets]] eq $gate} {
            # Short the dummy's gate, source and drain on metal 1
            rect m1 [expr {$strip0 - 0.115}] [expr {$diff0 + $w - 0.3}] [expr {$last + 0.115}] [expr {$pad_y + 0.115}]
        } else {
            # Join every finger's pad and raise the gate to its track
            set center [expr {($strip0 + $last) / 2.0}]
            rect m1 [expr {$strip0 + 0.165}] [expr {$pad_y - 0.115}] [expr {$last - 0.165}] [expr {$pad_y + 0.115}]
            rect m1 [expr {$center - 0.13}] $pad_y [expr {$center + 0.13}] $gate_y($gate)
            via1 $center $gate_y($gate)
            line $gate $gate_y($gate) $center $center
        }

        # Drop the strips to their tracks
        foreach net $nets index [lsearch -all $nets *] {
            set sx [expr {$strip0 + $index * $pitch}]
            if {$w < 2} {
                set ty $below_y($net)
                rect m1 [expr {$sx - 0.115}] [expr {$ty - 0.18}] [expr {$sx + 0.115}] [expr {$diff0 + 0.1}]
            } else {
                set ty $over_y($net)
            }
            via1 $sx $ty
            line $net $ty $sx $sx
        }
        set x [expr {$x + $width + [gap $model]}]
    }
    set y [expr {$top + 0.35 + 0.6 * [llength $gates] + 0.35}]
}
puts "ft_ota: placed $placed units"

# Cover the PMOS rows with one n well
rect nwell $well_left $well_bottom [expr {$right + 0.6}] $well_top

# Run the metal 2 lines out to their trunks and draw the trunks
foreach net [array names lines] {
    unset -nocomplain by_y
    foreach {ly x0 x1} $lines($net) {
        lappend by_y($ly) $x0 $x1
    }
    set ends {}
    foreach ly [array names by_y] {
        set x0 [tcl::mathfunc::min {*}$by_y($ly)]
        set x1 [tcl::mathfunc::max {*}$by_y($ly)]
        if {[info exists trunk_x($net)]} {
            set x0 [expr {min($x0, $trunk_x($net))}]
            set x1 [expr {max($x1, $trunk_x($net))}]
            via2 $trunk_x($net) $ly
            lappend ends $ly
        }
        rect m2 [expr {$x0 - 0.3}] [expr {$ly - 0.15}] [expr {$x1 + 0.3}] [expr {$ly + 0.15}]
    }
    if {[llength $ends]} {
        set tx $trunk_x($net)
        set y0 [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]
        set y1 [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
        rect m3 [expr {$tx - 0.2}] $y0 [expr {$tx + 0.2}] $y1
        set trunk_y0($net) $y0
        set trunk_y1($net) $y1
    }
}

# Place R1 and C1 beside the output trunk, R1 on the mirror row's out track
set r1_x [expr {$trunk_x(avss) + 1.5}]
set c1_x [expr {$r1_x + 1.9}]
set r1_y [expr {$out_y - 1.0}]
set c1_y [expr {$r1_y - 3.0}]
box values ${r1_x}um ${r1_y}um ${r1_x}um ${r1_y}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R1 l 4.5 guard 0
box values ${c1_x}um ${c1_y}um ${c1_x}um ${c1_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 21.1 l 21.1

# Connect out to the bottom end of R1 on its metal 2 track
set rx [expr {$r1_x + 0.175}]
via1 $rx $out_y
rect m2 $trunk_x(out) [expr {$out_y - 0.15}] [expr {$rx + 0.2}] [expr {$out_y + 0.15}]

# Connect oc from the top end of R1 to the C1 top plate on metal 4
set ry [expr {$r1_y + 7.6}]
via1 $rx $ry
via2 $rx $ry
via3 $rx $ry
rect m3 [expr {$rx - 0.3}] [expr {$ry - 0.3}] [expr {$rx + 0.3}] [expr {$ry + 0.3}]
rect m4 [expr {$rx - 0.25}] [expr {$ry - 0.25}] [expr {$c1_x + 2.0}] [expr {$ry + 0.25}]

# Connect avss to the C1 bottom plate on metal 3
set ay [expr {$c1_y + 1.0}]
via2 $trunk_x(avss) $ay
rect m3 [expr {$trunk_x(avss) - 0.2}] [expr {$ay - 0.25}] [expr {$c1_x + 1.0}] [expr {$ay + 0.25}]
rect m3 [expr {$trunk_x(avss) - 0.2}] [expr {min($trunk_y0(avss), $ay - 0.25)}] \
    [expr {$trunk_x(avss) + 0.2}] [expr {max($trunk_y1(avss), $ay + 0.25)}]

# Label the ports on their trunks
foreach net $ports {
    set tx $trunk_x($net)
    set ty [expr {($trunk_y0($net) + $trunk_y1($net)) / 2.0}]
    pin $net m3 [expr {$tx - 0.2}] [expr {$ty - 0.3}] [expr {$tx + 0.2}] [expr {$ty + 0.3}]
}

# Write the layout
select top cell
lassign [box values] x0 y0 x1 y1
puts "ft_ota: [format {%.2f x %.2f} [expr {$x1 - $x0}] [expr {$y1 - $y0}]] um"
gds write ft_ota.gds
puts "ft_ota: wrote ft_ota.gds"
quit -noprompt
