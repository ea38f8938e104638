# One ring position: bus tracks at the bottom (the ring's inside), the line load or tap stage
# above them, the varactor slice, the phased cell and the line and tap pins on metal5 along the
# top edge (the ring's outside). Metal4 runs up and down and metal5 across, over the blocks, which
# keep to metal3 and below. The slice is mirror symmetric about x = 50 apart from the control
# buses, which are one of each.

namespace eval slice {
    variable width 100.0
    variable height 163.0
    variable centre 50.0

    # bus tracks on metal3, bottom to top; the supply frames are wide because the extraction
    # holds no resistance, and 20 um of metal3 keeps a frame near 13 ohm around the ring
    variable buses {vss {m3 0 20} vdd {m3 22 42} vtune {m3 44 46} cbus0 {m3 48 50} cbus1 {m3 52 54} cbus2 {m3 56 58}}

    # block places (lower left corners)
    variable load_y 62.0
    variable varactor_y 78.0
    variable amp_y 111.0
    variable pin_y 159.5
}

proc slice::mirror {rect} {
    variable width
    lassign $rect x1 y1 x2 y2
    return [list [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2]
}

proc slice::pad {block pin x y} {
    lassign [dict get $block pins $pin] - x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc slice::track {net} {
    variable buses
    return [lrange [dict get $buses $net] 1 2]
}

# a metal4 drop from a bus track up to a block pad, at x1 to x2 inside the pad
proc slice::drop {net x1 x2 pad} {
    lassign [slice::track $net] y1 y2
    lassign $pad - pad_y1 - pad_y2
    lay::via m3 m4 $x1 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]
    lay::rect m4 $x1 [expr {$y1 + 0.4}] $x2 [expr {$pad_y2 - 0.4}]
    lay::via m3 m4 $x1 [expr {$pad_y1 + 0.4}] $x2 [expr {$pad_y2 - 0.4}]
}

# a metal4 column of its own from a bus track up to y, for a pad that no drop can reach straight
proc slice::column {net x1 x2 y} {
    lassign [slice::track $net] y1 y2
    lay::via m3 m4 $x1 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]
    lay::rect m4 $x1 [expr {$y1 + 0.4}] $x2 $y
}

# a metal5 strap across at y1 to y2 from a metal4 column (x1 to x2) to a metal3 pad
proc slice::strap {column y1 y2 pad} {
    lassign $column x1 x2
    lassign $pad px1 py1 px2 py2
    set middle [expr {($py1 + $py2) / 2.0}]
    lay::via m4 m5 $x1 $y1 $x2 $y2
    lay::via m3 m5 [expr {$px1 + 0.4}] [expr {$middle - 0.8}] [expr {$px2 - 0.4}] [expr {$middle + 0.8}]
    lay::rect m5 [expr {min($x1, $px1 + 0.4)}] $y1 [expr {max($x2, $px2 - 0.4)}] $y2
}

# the line node of one side: a metal4 spine from the load up to the top pin, metal5 straps from
# the load's and the phased cell's pads to it, and the varactor's pad straight under it
proc slice::line_side {side amp amp_x varactor varactor_x load load_x} {
    variable load_y
    variable varactor_y
    variable amp_y
    variable pin_y
    variable height
    set flip [expr {$side eq "b"}]

    # the low strap runs between the load and the varactors, the high one over the phased cell's
    # output pads
    set spine {25.0 27.0}
    set jog_x {39.8 41.2}
    set low_strap [list [expr {$load_y + 11.5}] [expr {$load_y + 13.5}]]
    set high_strap [list [expr {$amp_y + 35.0}] [expr {$amp_y + 37.0}]]
    if {$flip} {
        lassign [slice::mirror [list [lindex $spine 0] 0 [lindex $spine 1] 0]] x1 - x2 -
        set spine [list $x1 $x2]
        lassign [slice::mirror [list [lindex $jog_x 0] 0 [lindex $jog_x 1] 0]] x1 - x2 -
        set jog_x [list $x1 $x2]
    }
    lassign $spine sx1 sx2
    lassign $jog_x jx1 jx2

    # spine, with the varactor's pad under it
    set varactor_pad [slice::pad $varactor line_$side $varactor_x $varactor_y]
    lassign $varactor_pad - vy1 - vy2
    lay::rect m4 $sx1 [lindex $low_strap 0] $sx2 [expr {$pin_y + 1.0}]
    lay::via m3 m4 $sx1 [expr {$vy1 + 0.4}] $sx2 [expr {$vy2 - 0.4}]

    # load pad up to the low strap
    set load_pad [slice::pad $load line_$side $load_x $load_y]
    lassign $load_pad - ly1 - ly2
    lay::via m3 m4 $jx1 [expr {$ly1 + 0.4}] $jx2 [expr {$ly2 - 0.4}]
    lay::rect m4 $jx1 [expr {$ly1 + 0.4}] $jx2 [lindex $low_strap 1]
    lay::via m4 m5 $jx1 [lindex $low_strap 0] $jx2 [lindex $low_strap 1]
    lay::via m4 m5 $sx1 [lindex $low_strap 0] $sx2 [lindex $low_strap 1]
    lay::rect m5 [expr {min($sx1, $jx1)}] [lindex $low_strap 0] [expr {max($sx2, $jx2)}] [lindex $low_strap 1]

    # phased cell's output pad
    slice::strap $spine {*}$high_strap [slice::pad $amp out_$side $amp_x $amp_y]

    # top pin
    set pin [list [expr {$sx1 - 0.8}] $pin_y [expr {$sx2 + 0.8}] $height]
    lay::via m4 m5 $sx1 [expr {$pin_y + 0.2}] $sx2 [expr {$pin_y + 1.6}]
    lay::rect m5 {*}$pin
    return [list drv_$side [list m5 {*}$pin]]
}

# trigger and precharge pads straight up to their top pins
proc slice::gate_pin {net amp amp_x} {
    variable amp_y
    variable pin_y
    variable height
    lassign [slice::pad $amp $net $amp_x $amp_y] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    set column [list [expr {$middle - 0.8}] [expr {$middle + 0.8}]]
    lay::via m3 m4 [lindex $column 0] [expr {$y1 + 0.2}] [lindex $column 1] [expr {$y2 - 0.2}]
    lay::rect m4 [lindex $column 0] [expr {$y1 + 0.2}] [lindex $column 1] [expr {$pin_y + 1.6}]

    # the smallest via4, so that its metal5 stays inside the 1.6 um pin and the pins keep 1.6 um apart
    lay::via m4 m5 [expr {$middle - 0.59}] [expr {$pin_y + 0.2}] [expr {$middle + 0.59}] [expr {$pin_y + 1.38}]
    set pin [list [lindex $column 0] $pin_y [lindex $column 1] $height]
    lay::rect m5 {*}$pin
    return [list m5 {*}$pin]
}

proc draw_ring_slice {amp varactor load tap} {
    set width $slice::width
    set centre $slice::centre
    set amp_x [expr {$centre - [dict get $amp width] / 2.0}]
    set varactor_x [expr {$centre - [dict get $varactor width] / 2.0}]
    set load_x [expr {$centre - [dict get $load width] / 2.0}]
    set amp_y $slice::amp_y
    set varactor_y $slice::varactor_y
    set load_y $slice::load_y

    cellname create ring_slice
    load ring_slice
    lay::box $amp_x $amp_y $amp_x $amp_y
    magic::getcell phased_cell
    lay::box $varactor_x $varactor_y $varactor_x $varactor_y
    magic::getcell varactor_slice

    # bus tracks
    dict for {net band} $slice::buses {
        lassign $band layer y1 y2
        lay::rect $layer 0 $y1 $width $y2
    }

    # line nodes, trigger and precharge pins
    set pins {}
    foreach side {a b} {
        lappend pins {*}[slice::line_side $side $amp $amp_x $varactor $varactor_x $load $load_x]
        foreach net {trg pre} {
            lappend pins ${net}_$side [slice::gate_pin ${net}_$side $amp $amp_x]
        }
    }

    # load supplies
    set pad [slice::pad $load vdd $load_x $load_y]
    slice::drop vdd [expr {[lindex $pad 0] + 0.3}] [expr {[lindex $pad 2] - 0.3}] $pad
    set pad [slice::pad $load vss $load_x $load_y]
    slice::drop vss [expr {[lindex $pad 0] + 0.3}] [expr {[lindex $pad 2] - 0.3}] $pad

    # varactor controls and ground
    set pad [slice::pad $varactor vss $varactor_x $varactor_y]
    slice::drop vss [expr {[lindex $pad 0] + 0.2}] [expr {[lindex $pad 2] - 0.2}] $pad
    foreach net {vtune cbus0} {
        set pad [slice::pad $varactor $net $varactor_x $varactor_y]
        slice::drop $net [expr {[lindex $pad 0] + 0.6}] [expr {[lindex $pad 2] - 0.6}] $pad
    }

    # cbus2's drop keeps to the right of its pad, clear of the b side's vdd drop
    set pad [slice::pad $varactor cbus2 $varactor_x $varactor_y]
    slice::drop cbus2 [expr {[lindex $pad 0] + 1.0}] [expr {[lindex $pad 2] - 0.4}] $pad

    # cbus1's pad lies over the right load's ground drop, so it comes in from one side on metal5
    set pad [slice::pad $varactor cbus1 $varactor_x $varactor_y]
    set column {55.6 57.2}
    slice::column cbus1 {*}$column [expr {$varactor_y + 3.0}]
    slice::strap $column [expr {$varactor_y + 1.0}] [expr {$varactor_y + 3.0}] $pad

    # phased cell supplies: vdd straight down from both pads, vss across on metal5 to its own column
    set pad [slice::pad $amp vdd $amp_x $amp_y]
    slice::drop vdd [expr {[lindex $pad 0] + 0.1}] [expr {[lindex $pad 0] + 2.1}] $pad
    set mirrored [slice::mirror $pad]
    slice::drop vdd [expr {[lindex $mirrored 2] - 2.1}] [expr {[lindex $mirrored 2] - 0.1}] $mirrored
    # one column each side, outside the varactors so that it crosses no line strap
    set pad [slice::pad $amp vss $amp_x $amp_y]
    foreach column {{1.0 3.0} {97.0 99.0}} {
        slice::column vss {*}$column [expr {$amp_y + 3.0}]
        slice::strap $column [expr {$amp_y + 1.0}] [expr {$amp_y + 3.0}] $pad
    }

    save ring_slice

    # the two kinds of slice: the same ring slice with the line load or the tap stage under it
    foreach {name block} {ring_slice_load line_load ring_slice_tap tap_stage} {
        cellname create $name
        load $name
        lay::box 0 0 0 0
        magic::getcell ring_slice child 0 0 parent 0 0
        lay::box $load_x $load_y $load_x $load_y
        magic::getcell $block
        if {$block eq "tap_stage"} {
            set tap_pins {}
            # the tap outputs end at their pads: the wire on to the buffer is rtwo's, and a route
            # across the bus tracks here added 19 fF, enough to stop the buffer at ss
            foreach side {a b} {
                lassign [slice::pad $tap out_$side $load_x $load_y] x1 y1 x2 y2
                set middle [expr {($x1 + $x2) / 2.0}]
                set stub [list [expr {$middle - 0.8}] [expr {$y1 + 0.3}] [expr {$middle + 0.8}] [expr {$y2 - 0.3}]]
                lay::via m3 m4 {*}$stub
                lappend tap_pins tap_$side [list m4 {*}$stub]
            }
        }
        save $name
    }

    return [dict create width $width height $slice::height pins $pins tap_pins $tap_pins buses $slice::buses]
}
