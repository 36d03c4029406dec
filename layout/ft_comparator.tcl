# ft_comparator layout

load ft_comparator
units microns
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# Device rows, top row first, each mirrored about one axis
# name, model, w, l, gate, left and right source/drain
# The input row holds the pair M1/M2 and the kickback devices MK1/MK2 in common centroid
# (fingers A and B) about the tail. In the latch row each side's cross-coupled and
# precharge devices are the mirror image of the other's. The last row holds the clock gate,
# the set and reset gates mirrored about the axis, the SR latch and the output buffer.
set rows {
    {
        MK1A nfet_01v8_lvt 1.05 0.2  inp  ckg    ckg
        MK2A nfet_01v8_lvt 1.05 0.2  inn  ckg    ckg
        M1A  nfet_01v8_lvt 3    0.2  inp  x1     tail
        M2A  nfet_01v8_lvt 3    0.2  inn  x2     tail
        MT1  nfet_01v8     4    0.15 ckg  tail   tail_x
        MT2  nfet_01v8     4    0.15 ckg  tail_x avss
        M2B  nfet_01v8_lvt 3    0.2  inn  tail   x2
        M1B  nfet_01v8_lvt 3    0.2  inp  tail   x1
        MK2B nfet_01v8_lvt 1.05 0.2  inn  ckg    ckg
        MK1B nfet_01v8_lvt 1.05 0.2  inp  ckg    ckg
    }
    {
        MR3  pfet_01v8     0.6  0.25 ckg  avdd   x1
        MR1  pfet_01v8     0.6  0.25 ckg  avdd   outn
        M5   pfet_01v8     1.5  0.25 outp avdd   outn
        M3   nfet_01v8     2    0.15 outp x1     outn
        M4   nfet_01v8     2    0.15 outn outp   x2
        M6   pfet_01v8     1.5  0.25 outn outp   avdd
        MR2  pfet_01v8     0.6  0.25 ckg  outp   avdd
        MR4  pfet_01v8     0.6  0.25 ckg  x2     avdd
    }
    {
        MG1  pfet_01v8     1    0.25 clk  avdd   ck_n
        MG2  pfet_01v8     1    0.25 pd_n ck_n   avdd
        MG3  nfet_01v8     1    0.15 clk  ck_n   ck_x
        MG4  nfet_01v8     1    0.15 pd_n ck_x   avss
        MG5N nfet_01v8     1.5  0.15 ck_n avss   ckg
        MG5P pfet_01v8     3    0.25 ck_n ckg    avdd
        MB4  nfet_01v8     1    0.15 avdd avss   set_x
        MB3  nfet_01v8     0.6  0.15 outn set_x  set
        MB2  pfet_01v8     1    0.25 avdd set    avdd
        MB1  pfet_01v8     1.5  0.25 outn avdd   set
        MB5  pfet_01v8     1.5  0.25 outp reset  avdd
        MB6  pfet_01v8     1    0.25 pd_n avdd   reset
        MB7  nfet_01v8     0.6  0.15 outp reset  reset_x
        MB8  nfet_01v8     1    0.15 pd_n reset_x avss
        MS1  pfet_01v8     2    0.25 reset avdd  q_x
        MS2  pfet_01v8     2    0.25 qb   q_x    q
        MS3  nfet_01v8     0.5  0.15 reset q     avss
        MS4  nfet_01v8     0.5  0.15 qb   avss   q
        MS5  pfet_01v8     2    0.25 set  avdd   qb_x
        MS6  pfet_01v8     2    0.25 q    qb_x   qb
        MS7  nfet_01v8     0.5  0.15 set  qb     avss
        MS8  nfet_01v8     0.5  0.15 q    avss   qb
        MO1N nfet_01v8     1    0.15 qb   avss   dec
        MO1P pfet_01v8     2    0.25 qb   dec    avdd
    }
}

# Device to the left of each row's axis
set axis_after {MT1 M3 MB1}

# Lower tracks of each row, counted down from it, and their widths. x1 and x2 cross in the
# input row, so they run between two avss tracks of the same width there. A net listed twice
# takes its drops on the later track.
set track_of {
    {tail_x 1 tail 2 avss 3 x1 4 x2 5 avss 6 ckg 7}
    {outn 1 outp 1 x1 2 x2 2 avdd 3 avss 4}
    {ck_n 1 ckg 1 set_x 1 reset_x 1 q_x 1 qb_x 1 dec 1 ck_x 2 set 2 reset 2 q 2 qb 2 avdd 3 avss 4}
}
set track_width {
    {1 0.3 2 0.3 3 0.5 4 0.3 5 0.3 6 0.5 7 0.3}
    {1 0.3 2 0.3 3 0.5 4 0.5}
    {1 0.3 2 0.3 3 0.5 4 0.5}
}

# Upper tracks of each row for the gates, counted up from it. avss tracks shield the inputs
# from the tail clock and the crossing latch outputs from the precharge clock.
set gate_track_of {
    {ckg 1 avss 2 inp 3 inn 4 avss 5}
    {ckg 1 avss 2 outp 3 outn 4 avss 5}
    {clk 1 outn 1 outp 1 pd_n 2 q 2 ck_n 3 avdd 3 set 3 qb 4 reset 5}
}

# Metal 3 links joining the tracks of one net in the given rows, at a device's centre or the
# axis plus an offset. Each link that meets one net of a pair has its mirror image on the
# other, and ckg crosses the input and latch rows on the axis.
set links {
    avss MR3  -1.0 {0 1 2}
    ckg  axis  0   {0 1}
    ckg  MG5P  0   {1 2}
    x1   MR1   0   {0 1}
    x2   MR2   0   {0 1}
    outn M5    0   {1 2}
    outp M6    0   {1 2}
    avdd MB4   0   {1 2}
    ck_n MG4   0   2
    set  MB1   0   2
    reset MB5  0   2
    q    MS5   0   2
    qb   MS7   0   2
}

# Nets whose buses are drawn as mirror images about the axis
set pairs {x1 x2 outn outp inp inn}

# Buses that span their whole row. tail does too, so that the outer x1 drops cross it as the
# inner x2 drops do.
set full_width {avdd avss tail}

set ports {avdd avss inp inn clk pd_n dec}

# Place the rows
set gap 0.35
set top 0
set pins {}
set gates {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set devices [lindex $rows $row]
    set gate_count [tcl::mathfunc::max {*}[lmap {net track} [lindex $gate_track_of $row] {set track}]]

    # Generate each device at the origin. Right of the axis the body contact moves to the
    # right side of the guard ring, so that every body drop mirrors its partner's.
    set x 0
    set half 0
    set placed {}
    set side -1
    foreach {name model w l gate left right} $devices {
        box values ${x}um 0um ${x}um 0um
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
            botc 1 viagate 0 [expr {$side < 0 ? "viagl" : "viagr"}] 100
        select cell $name
        lassign [box values] x0 y0 x1 y1
        select clear
        set half [expr {max($half, ($y1 - $y0) / 2.0)}]
        lappend placed $x [expr {$x1 - $x0}] [expr {$y1 - $y0}] $side
        if {$name eq [lindex $axis_after $row]} {
            set row_axis [expr {$x + $x1 - $x0 + $gap / 2.0}]
            set side 1
        }
        set x [expr {$x + $x1 - $x0 + $gap}]
    }

    # Shift the row onto the first row's axis
    if {$row == 0} { set axis $row_axis }
    set shift [expr {$axis - $row_axis}]
    set row_left($row) $shift
    set row_right($row) [expr {$shift + $x - $gap}]

    # Centre the row below the previous one and its own gate tracks
    set yc [expr {$top - 0.6 - (0.3 + 0.55 * $gate_count + 0.15) - 0.5 - $half}]
    set rise_top [expr {$yc + $half + 0.5}]
    foreach {name model w l gate left right} $devices {dx dw dh side} $placed {
        set dx [expr {$dx + $shift}]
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
        lappend pins $row $body [expr {$cx + $side * $ring_x}] [expr {$yc + 0.025 - $ring_y}]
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
        lappend track_y($row,gate,$net) [expr {$rise_top + 0.3 + 0.55 * $track}]
    }
    set y [expr {$yc - $half - 0.25}]
    foreach {track size} [lindex $track_width $row] {
        set y [expr {$y - 0.25 - $size / 2.0}]
        set level_y($track) $y
        set y [expr {$y - $size / 2.0}]
    }
    foreach {net track} [lindex $track_of $row] {
        lappend track_y($row,lower,$net) $level_y($track)
    }
    set top $y
    puts "ft_comparator: row [expr {$row + 1}] of [expr {[llength $devices] / 7}] devices, [format %.2f [expr {$x - $gap}]] um long"
}

# Drop sources, drains and bodies to their tracks. A net of a pair whose partner has the
# farther track in that row runs on to it, so that both drops are equally long.
set partner {}
foreach {first second} $pairs {
    dict set partner $first $second
    dict set partner $second $first
}
foreach {row net px py} $pins {
    set ty [lindex $track_y($row,lower,$net) end]
    set end_y $ty
    if {[dict exists $partner $net] && [info exists track_y($row,lower,[dict get $partner $net])]} {
        set end_y [expr {min($ty, [lindex $track_y($row,lower,[dict get $partner $net]) end])}]
    }
    rect m1 [expr {$px - 0.115}] [expr {$end_y - 0.1}] [expr {$px + 0.115}] [expr {$py + 0.02}]
    via1 $px $ty
    lappend span($row,lower,$net) $px
}

# Raise the gates to their tracks, and a net of a pair on to its partner's if that is farther
foreach {row net gx gy} $gates {
    set ty [lindex $track_y($row,gate,$net) end]
    set end_y $ty
    if {[dict exists $partner $net] && [info exists track_y($row,gate,[dict get $partner $net])]} {
        set end_y [expr {max($ty, [lindex $track_y($row,gate,[dict get $partner $net]) end])}]
    }
    rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$end_y + 0.1}]
    via1 $gx $ty
    lappend span($row,gate,$net) $gx
    set gated($row,$net) 1
}

# Link the tracks of each net on metal 3
set centre(axis) $axis
set drawn_links {}
foreach {net device offset link_rows} $links {
    set lx [expr {$centre($device) + $offset}]
    set ys {}
    foreach key [array names track_y *,$net] {
        if {[lindex [split $key ,] 0] ni $link_rows} continue
        lappend ys {*}$track_y($key)
        lappend span($key) $lx
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach {other other_x other_low other_high} $drawn_links {
        if {abs($other_x - $lx) < 0.7 && $low < $other_high + 0.7 && $high > $other_low - 0.7} {
            error "link $net at $lx too close to the link of $other at $other_x"
        }
    }
    lappend drawn_links $net $lx $low $high
    foreach ly $ys { via2 $lx $ly }
    rect m3 [expr {$lx - 0.19}] $low [expr {$lx + 0.19}] $high
}

# Give each net of a pair the mirror image of its partner's extent too
foreach {first second} $pairs {
    foreach key [array names span *,$first] {
        set other [string range $key 0 end-[string length $first]]$second
        set mirrored_first {}
        foreach sx $span($key) { lappend mirrored_first [expr {2 * $axis - $sx}] }
        set mirrored_second {}
        foreach sx $span($other) { lappend mirrored_second [expr {2 * $axis - $sx}] }
        lappend span($key) {*}$mirrored_second
        lappend span($other) {*}$mirrored_first
    }
}

# Draw the buses and label the ports on their first bus
set labelled {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    foreach kind {gate lower} {
        if {$kind eq "gate"} {
            set assignment [lindex $gate_track_of $row]
        } else {
            set assignment [lindex $track_of $row]
        }
        foreach {net track} $assignment {
            set level($row,$kind,$net) 0
        }
        foreach {net track} $assignment {
            set size [expr {$kind eq "gate" ? 0.3 : [dict get [lindex $track_width $row] $track]}]
            set ty [lindex $track_y($row,$kind,$net) $level($row,$kind,$net)]
            incr level($row,$kind,$net)
            set x0 [expr {[tcl::mathfunc::min {*}$span($row,$kind,$net)] - 0.3}]
            set x1 [expr {[tcl::mathfunc::max {*}$span($row,$kind,$net)] + 0.3}]
            if {$net in $full_width && ($kind eq "lower" || ![info exists gated($row,$net)])} {
                set x0 [expr {min($x0, $row_left($row) - 0.2)}]
                set x1 [expr {max($x1, $row_right($row) + 0.2)}]
            }
            claim $row.$kind$track $net $x0 $x1
            rect m2 $x0 [expr {$ty - $size / 2.0}] $x1 [expr {$ty + $size / 2.0}]
            if {$net in $ports && $net ni $labelled} {
                pin $net m2 $x0 [expr {$ty - $size / 2.0}] [expr {$x0 + 0.6}] [expr {$ty + $size / 2.0}]
                lappend labelled $net
            }
        }
    }
}

# Write the layout
select top cell
lassign [box values] x0 y0 x1 y1
puts "ft_comparator: [format {%.2f x %.2f} [expr {$x1 - $x0}] [expr {$y1 - $y0}]] um"
gds write ft_comparator.gds
puts "ft_comparator: wrote ft_comparator.gds"
quit -noprompt
