# ft_bias layout

load ft_bias
units microns
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# Device rows, top row first
# name, model, w, l, gate, left and right source/drain. DP and DN are dummies with every
# terminal on their rail, which LVS drops.
# The PMOS mirror M3 and M9 stands between dummies. The NMOS mirror is split into unit
# fingers, M2 the input diode, M5 and M8 the 2 uA sinks, interleaved about the row centre.
set rows {
    {
        DP1  pfet_01v8     10   3.5 avdd  avdd  avdd
        M3   pfet_01v8     10   3.5 vbp   pm    avdd
        M9   pfet_01v8     10   3.5 vbp   avdd  vbnc
        DP2  pfet_01v8     10   3.5 avdd  avdd  avdd
        M4   pfet_01v8     4    0.5 vbpc  pm    vbp
        M7   pfet_01v8     4    0.5 vbpc  vbpc  pc
        M6   pfet_01v8     1    1.5 vbpc  pc    avdd
        M14  pfet_01v8     2    0.5 pd_n  avdd  vbp
        M15  pfet_01v8     1    0.5 pd_n  avdd  vbpc
        M12  pfet_01v8     1    0.5 pd_n  avdd  pwrdn
        M13  nfet_01v8     0.5  0.5 pd_n  pwrdn avss
        M16  nfet_01v8     1    0.5 pwrdn avss  vbn
        M17  nfet_01v8     1    0.5 pwrdn avss  vbnc
        M1   nfet_01v8_lvt 2    0.5 pd_n  vbn   ibias
        M10  nfet_01v8     4    1   vbnc  vbnc  nc
        M11  nfet_01v8     0.5  3.5 vbnc  nc    avss
    }
    {
        DN1  nfet_01v8     2.5  4   avss  avss  avss
        M2A  nfet_01v8     2.5  4   vbn   avss  vbn
        M5A  nfet_01v8     2.5  4   vbn   avss  vbp
        M2B  nfet_01v8     2.5  4   vbn   avss  vbn
        M8A  nfet_01v8     2.5  4   vbn   avss  vbpc
        M2C  nfet_01v8     2.5  4   vbn   avss  vbn
        M8B  nfet_01v8     2.5  4   vbn   vbpc  avss
        M2D  nfet_01v8     2.5  4   vbn   vbn   avss
        M5B  nfet_01v8     2.5  4   vbn   vbp   avss
        M2E  nfet_01v8     2.5  4   vbn   vbn   avss
        DN2  nfet_01v8     2.5  4   avss  avss  avss
    }
}

# Lower tracks of each row, counted down from it, and their widths
set track_of {
    {pm 1 pc 1 pwrdn 1 ibias 1 nc 1 vbp 2 vbn 2 vbnc 3 vbpc 4 avdd 5 avss 6}
    {vbp 1 vbpc 2 vbn 3 avss 4}
}
set track_width {
    {1 0.3 2 0.3 3 0.3 4 0.3 5 0.5 6 0.5}
    {1 0.3 2 0.3 3 0.3 4 0.5}
}

# Upper tracks of each row for the gates, counted up from it
set gate_track_of {
    {vbp 1 vbpc 1 pwrdn 1 vbnc 1 avdd 2 pd_n 2}
    {vbn 1 avss 2}
}

# Metal 3 links joining the tracks of one net, at a device's centre plus an offset
set links {
    avss  DP1 -2.1
    avdd  DP1 -1.1
    vbp   DP2  0
    vbpc  M7   0
    pwrdn M13  0
    vbn   M1   0
    vbnc  M10  0
}

set ports {avdd avss ibias pd_n vbn vbnc vbp vbpc}

# Place the rows
set gap 0.35
set top 0
set width 0
set pins {}
set gates {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set devices [lindex $rows $row]
    set gate_count [tcl::mathfunc::max {*}[lmap {net track} [lindex $gate_track_of $row] {set track}]]

    # Generate each device at the origin
    set x 0
    set half 0
    set placed {}
    foreach {name model w l gate left right} $devices {
        box values ${x}um 0um ${x}um 0um
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
            botc 1 viagate 0 viagl 100
        select cell $name
        lassign [box values] x0 y0 x1 y1
        select clear
        set half [expr {max($half, ($y1 - $y0) / 2.0)}]
        lappend placed $name $x [expr {$x1 - $x0}] [expr {$y1 - $y0}]
        set x [expr {$x + $x1 - $x0 + $gap}]
    }
    set row_width($row) [expr {$x - $gap}]
    set width [expr {max($width, $row_width($row))}]

    # Centre the row below the previous one and its own gate tracks
    set yc [expr {$top - 0.6 - (0.3 + 0.55 * $gate_count + 0.15) - 0.5 - $half}]
    set rise_top($row) [expr {$yc + $half + 0.5}]
    foreach {name model w l gate left right} $devices {name_again dx dw dh} $placed {
        select cell $name
        move to $dx [expr {$yc - $dh / 2.0}]
        select clear
        set cx [expr {$dx + $dw / 2.0}]
        set centre($name) $cx
        set device_left($name) $dx
        set device_right($name) [expr {$dx + $dw}]
        set device_half($name) [expr {$dh / 2.0}]

        # These offsets follow the generator's drawing for nf 1 with both poly
        # pads, as in the other drawn blocks.
        set pmos [string match pfet* $model]
        set sd [expr {$l / 2.0 + 0.145}]
        set ring_x [expr {$l / 2.0 + 0.715}]
        set ring_y [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)}]
        set gate_y [expr {$yc + $w / 2.0 + ($pmos ? 0.32 : 0.275)}]
        set body [expr {$pmos ? "avdd" : "avss"}]

        # Contact the top poly pad only
        rect mcon [expr {$cx - 0.085}] [expr {$gate_y - 0.085}] [expr {$cx + 0.085}] [expr {$gate_y + 0.085}]
        rect m1 [expr {$cx - 0.145}] [expr {$gate_y - 0.115}] [expr {$cx + 0.145}] [expr {$gate_y + 0.115}]
        lappend gates $row $gate $cx $gate_y

        set bottom [expr {$yc - $w / 2.0}]
        lappend pins $row $left [expr {$cx - $sd}] $bottom
        lappend pins $row $right [expr {$cx + $sd}] $bottom
        lappend pins $row $body [expr {$cx - $ring_x}] [expr {$yc + 0.025 - $ring_y}]
    }

    # Join the wells of neighbouring PMOS
    set previous ""
    foreach {name model w l gate left right} $devices {
        if {[string match pfet* $model] && $previous ne ""} {
            set half_well [expr {min($device_half($previous), $device_half($name))}]
            rect nwell $device_right($previous) [expr {$yc - $half_well}] $device_left($name) [expr {$yc + $half_well}]
        }
        set previous [expr {[string match pfet* $model] ? $name : ""}]
    }

    # Stack the gate tracks above the row and the lower tracks below it
    foreach {net track} [lindex $gate_track_of $row] {
        set gate_track_y($row,$net) [expr {$rise_top($row) + 0.3 + 0.55 * $track}]
    }
    set y [expr {$yc - $half - 0.25}]
    foreach {track size} [lindex $track_width $row] {
        set y [expr {$y - 0.25 - $size / 2.0}]
        set track_y($row,$track) $y
        set y [expr {$y - $size / 2.0}]
    }
    set top $y
    puts "ft_bias: row [expr {$row + 1}] of [expr {[llength $devices] / 7}] devices, [format %.2f $row_width($row)] um long"
}

# Drop sources, drains and bodies to their tracks
foreach {row net px py} $pins {
    set ty $track_y($row,[dict get [lindex $track_of $row] $net])
    rect m1 [expr {$px - 0.115}] [expr {$ty - 0.1}] [expr {$px + 0.115}] [expr {$py + 0.02}]
    via1 $px $ty
    lappend span($row,$net) $px
}

# Raise the gates to their tracks
foreach {row net gx gy} $gates {
    set ty $gate_track_y($row,$net)
    rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$ty + 0.1}]
    via1 $gx $ty
    lappend gate_span($row,$net) $gx
}

# Link the tracks of each net on metal 3
set link_x {}
foreach {net device offset} $links {
    set lx [expr {$centre($device) + $offset}]
    foreach other $link_x {
        if {abs($other - $lx) < 0.7} { error "link $net at $lx too close to the link at $other" }
    }
    lappend link_x $lx
    set ys {}
    for {set row 0} {$row < [llength $rows]} {incr row} {
        if {[dict exists [lindex $track_of $row] $net]} {
            lappend ys $track_y($row,[dict get [lindex $track_of $row] $net])
            lappend span($row,$net) $lx
        }
        if {[dict exists [lindex $gate_track_of $row] $net]} {
            lappend ys $gate_track_y($row,$net)
            lappend gate_span($row,$net) $lx
        }
    }
    foreach ly $ys { via2 $lx $ly }
    rect m3 [expr {$lx - 0.19}] [tcl::mathfunc::min {*}$ys] [expr {$lx + 0.19}] [tcl::mathfunc::max {*}$ys]
}

# Draw the buses and label the ports on their first bus
set labelled {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    foreach {net track} [lindex $gate_track_of $row] {
        set ty $gate_track_y($row,$net)
        set x0 [expr {[tcl::mathfunc::min {*}$gate_span($row,$net)] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$gate_span($row,$net)] + 0.3}]
        claim $row.gate$track $net $x0 $x1
        rect m2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
        if {$net in $ports && $net ni $labelled} {
            pin $net m2 $x0 [expr {$ty - 0.15}] [expr {$x0 + 0.6}] [expr {$ty + 0.15}]
            lappend labelled $net
        }
    }
    foreach {net track} [lindex $track_of $row] {
        set size [dict get [lindex $track_width $row] $track]
        set ty $track_y($row,$track)
        set x0 [expr {[tcl::mathfunc::min {*}$span($row,$net)] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$span($row,$net)] + 0.3}]
        if {$net in {avdd avss}} {
            set x0 -0.2
            set x1 [expr {$width + 0.2}]
        }
        claim $row.$track $net $x0 $x1
        rect m2 $x0 [expr {$ty - $size / 2.0}] $x1 [expr {$ty + $size / 2.0}]
        if {$net in $ports && $net ni $labelled} {
            pin $net m2 $x0 [expr {$ty - $size / 2.0}] [expr {$x0 + 0.6}] [expr {$ty + $size / 2.0}]
            lappend labelled $net
        }
    }
}

# Write the layout
select top cell
lassign [box values] x0 y0 x1 y1
puts "ft_bias: [format {%.2f x %.2f} [expr {$x1 - $x0}] [expr {$y1 - $y0}]] um"
gds write ft_bias.gds
puts "ft_bias: wrote ft_bias.gds"
quit -noprompt
