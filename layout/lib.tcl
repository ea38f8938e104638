namespace eval lay {
    # metal stack, lowest first, with the contact above each layer
    variable metals {li m1 m2 m3 m4 m5}
    variable contacts {mcon via1 via2 via3 via4}

    # contact areas (cut plus its smallest surround) and the metal grown around them
    variable least {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    variable grow {mcon 0.06 via1 0.06 via2 0.06 via3 0.06 via4 0.12}
}

proc lay::box {x1 y1 x2 y2} {
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc lay::rect {layer x1 y1 x2 y2} {
    lay::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc lay::pin {name layer x1 y1 x2 y2} {
    lay::rect $layer $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.5um 0 0 0 c $layer
    magic::port make
}

# label without a port, for nets that are probed or joined later
proc lay::tag {name layer x1 y1 x2 y2} {
    lay::box $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.5um 0 0 0 c $layer
}

# contacts from one metal to another over a rectangle, each level's metals grown around its cuts
proc lay::via {from to x1 y1 x2 y2} {
    variable metals
    variable contacts
    variable least
    variable grow
    set lo [lsearch $metals $from]
    set hi [lsearch $metals $to]
    if {$lo < 0 || $hi < 0 || $lo >= $hi} {
        error "lay::via: no contacts from $from to $to"
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set cut [lindex $contacts $level]
        set size [dict get $least $cut]
        set margin [dict get $grow $cut]
        set cx1 $x1
        set cy1 $y1
        set cx2 $x2
        set cy2 $y2
        if {$cx2 - $cx1 < $size} {
            set mid [expr {($x1 + $x2) / 2.0}]
            set cx1 [expr {$mid - $size / 2.0}]
            set cx2 [expr {$mid + $size / 2.0}]
        }
        if {$cy2 - $cy1 < $size} {
            set mid [expr {($y1 + $y2) / 2.0}]
            set cy1 [expr {$mid - $size / 2.0}]
            set cy2 [expr {$mid + $size / 2.0}]
        }
        foreach layer [list [lindex $metals $level] [lindex $metals [expr {$level + 1}]]] {
            lay::rect $layer [expr {$cx1 - $margin}] [expr {$cy1 - $margin}] [expr {$cx2 + $margin}] [expr {$cy2 + $margin}]
        }
        lay::rect $cut $cx1 $cy1 $cx2 $cy2
    }
}

# wire on one layer from point to point, horizontal or vertical, of the given width
proc lay::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        lay::rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        lay::rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "lay::wire: $x1 $y1 to $x2 $y2 is not straight"
    }
}

# A MOSFET from the kit's generator with its fingers wired: gates joined on metal1, sources
# (even diffusion stripes) and drains (odd stripes) joined by metal2 bands, body ring on metal1
# along its bottom. The stripe pitch and pad places follow the generator: they are checked by
# drc and lvs on every layout that uses them. Returns the terminals as rectangles:
# g (metal1), s and d (metal2), b (metal1) and bbox.
proc lay::mos {name type x y w l nf} {
    set pmos [string match *pfet* $type]
    lay::box $x $y $x $y
    magic::gencell sky130::$type $name w $w l $l nf $nf viagb 100

    # the thick-oxide generator puts its stripes 0.1 um further right and 0.18 um higher, with
    # the same pitch, as measured on nfet_03v3_nvt
    set thick [string match *_03v3_* $type]
    set shift [expr {$thick ? 0.1 : 0.0}]
    set lift [expr {$thick ? 0.18 : 0.0}]
    set x0 $x
    set x [expr {$x + $shift}]

    set pitch [expr {max($l + 0.29, 0.48)}]
    set base [expr {($pmos ? 0.83 : 0.785) + $lift}]
    set top_gap [expr {$pmos ? 0.205 : 0.16}]
    set stripe_bottom [expr {$y + $base}]
    set stripe_top [expr {$y + $base + $w}]
    set ring_right [expr {$x + 0.455 + $nf * $pitch + 0.23 + 0.54 + $shift}]

    # gate pads: at the bottom of every gate, or alternately bottom and top at the shortest length
    set alternate [expr {$l < 0.2 && $nf > 1}]
    set first_gate [expr {$x + 0.685 + ($pitch - 0.23) / 2.0}]
    set last_gate [expr {$first_gate + ($nf - 1) * $pitch}]
    set bottom_y1 [expr {$y + 0.395 + $lift}]
    set bottom_y2 [expr {$y + 0.625 + $lift}]
    set top_y1 [expr {$stripe_top + $top_gap}]
    set top_y2 [expr {$top_y1 + 0.23}]
    lay::rect m1 [expr {$first_gate - 0.2}] $bottom_y1 [expr {$last_gate + 0.2}] $bottom_y2
    if {$alternate} {
        set join_x1 [expr {$ring_right + 0.2}]
        set join_x2 [expr {$join_x1 + 0.3}]
        lay::rect m1 [expr {$first_gate + $pitch - 0.145}] $top_y1 $join_x2 $top_y2
        lay::rect m1 $last_gate $bottom_y1 $join_x2 $bottom_y2
        lay::rect m1 $join_x1 $bottom_y1 $join_x2 $top_y2
        set gate [list [expr {$first_gate - 0.145}] $bottom_y1 $join_x2 $bottom_y2]
    } else {
        # the top pads are on the gate net through the poly, and too small alone for metal1
        lay::rect m1 [expr {$first_gate - 0.2}] $top_y1 [expr {$last_gate + 0.2}] $top_y2
        set gate [list [expr {$first_gate - 0.2}] $bottom_y1 [expr {$last_gate + 0.2}] $bottom_y2]
    }

    # source and drain bands, each 0.5 um tall inside the stripes
    set band [expr {min(0.5, ($w - 0.3) / 2.0)}]
    set source_y1 [expr {$stripe_bottom + 0.1}]
    set source_y2 [expr {$source_y1 + $band}]
    set drain_y2 [expr {$stripe_top - 0.1}]
    set drain_y1 [expr {$drain_y2 - $band}]
    set left [expr {$x + 0.355}]
    set right [expr {$x + 0.455 + $nf * $pitch + 0.33}]
    lay::rect m2 $left $source_y1 $right $source_y2
    lay::rect m2 $left $drain_y1 $right $drain_y2
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + 0.57 + $k * $pitch}]
        if {$k % 2 == 0} {
            set vy1 $source_y1
            set vy2 $source_y2
        } else {
            set vy1 $drain_y1
            set vy2 $drain_y2
        }
        set vy [expr {($vy1 + $vy2) / 2.0}]
        lay::rect via1 [expr {$cx - 0.13}] [expr {$vy - 0.13}] [expr {$cx + 0.13}] [expr {$vy + 0.13}]
        lay::rect m1 [expr {$cx - 0.13}] [expr {$vy - 0.19}] [expr {$cx + 0.13}] [expr {$vy + 0.19}]
    }

    set body [list [expr {$x0 - 0.085}] [expr {$y - 0.085}] [expr {$ring_right}] [expr {$y + 0.085}]]
    return [dict create g $gate s [list $left $source_y1 $right $source_y2] \
        d [list $left $drain_y1 $right $drain_y2] b $body \
        bbox [list [expr {$x0 - 0.3}] [expr {$y - 0.3}] [expr {$ring_right + 0.6}] [expr {$top_y2 + 0.5}]]]
}

# A poly resistor from the kit's generator, without a guard ring. Returns its end pads (a at
# the bottom, b at the top, metal1) and bbox. Head lengths as the generator draws them.
proc lay::res {name type x y w l} {
    lay::box $x $y $x $y
    switch -- $type {
        sky130_fd_pr__res_generic_po {
            magic::gencell sky130::$type $name w $w l $l guard 0
            set head 2.205
            set pad 2.045
            set margin 0.02
            set poly [expr {4.3 + $l}]
        }
        sky130_fd_pr__res_high_po_0p69 {
            set w 0.69
            magic::gencell sky130::$type $name l $l guard 0
            set head 2.025
            set pad 2.105
            set margin 0.05
            set poly [expr {4.16 + $l}]
        }
        default {
            error "lay::res: no head lengths for $type"
        }
    }
    set a [list [expr {$x + $margin}] [expr {$y + $head - $pad}] [expr {$x + $w - $margin}] [expr {$y + $head}]]
    set b [list [expr {$x + $margin}] [expr {$y + $head + $l}] [expr {$x + $w - $margin}] [expr {$y + $head + $l + $pad}]]
    return [dict create a $a b $b bbox [list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + $w + 0.3}] [expr {$y + $poly + 0.3}]]]
}
