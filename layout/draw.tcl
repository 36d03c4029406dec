# Drawing helpers for the layout scripts

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Via1 with its wider metal 1 along the drop and metal 2 along the bus
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Port label, numbered when an index is given
proc pin {net layer x0 y0 x1 y1 {index ""}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    port make {*}$index
}

# Refuse nets that come within 0.3 um on a shared track
proc claim {track net x0 x1} {
    global claimed
    lappend claimed($track)
    foreach {other left right} $claimed($track) {
        if {$x0 < $right + 0.3 && $x1 > $left - 0.3} {
            error "$net and $other overlap on track $track"
        }
    }
    lappend claimed($track) $net $x0 $x1
}

# Substrate or well tap strip (psd or nsd) with its contacts up to metal 1
proc tap {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    rect [dict get {psd psc nsd nsc} $type] [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li [expr {$x0 + 0.04}] [expr {$y0 + 0.12}] [expr {$x1 - 0.04}] [expr {$y1 - 0.12}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 [expr {$x0 + 0.025}] [expr {$y0 + 0.025}] [expr {$x1 - 0.025}] [expr {$y1 - 0.025}]
}
