# One half of the line load or of the tap stage, for line_a: a pfet bank of three parallel pieces
# and an nfet, gated from their top ends through one metal3 strap under the line pad. Both cells
# share every shape down to the bottom tracks, so the line sees the same metal in both. The
# drains drop to the supply tracks in the line load and to an out track in the tap stage.
proc draw_line_half {name tap} {
    cellname create $name
    load $name

    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set length 0.15
    set width 18.0
    set pfet_piece 4.5
    set nfet_width 3.6
    set height [expr {7.4 + $pfet_piece}]
    set pfet_row 4.0
    # the nfet is raised by the difference in gate pad height, so one strap meets all four
    set nfet_row [expr {$pfet_row + 0.045 + $pfet_piece - $nfet_width}]

    # devices, the 13.5 um pfet as three pieces to keep the cell low
    set p1 [lay::mos p1 $pfet 2.0 $pfet_row $pfet_piece $length 1]
    set p2 [lay::mos p2 $pfet 5.7 $pfet_row $pfet_piece $length 1]
    set p3 [lay::mos p3 $pfet 9.4 $pfet_row $pfet_piece $length 1]
    set n1 [lay::mos n1 $nfet 14.5 $nfet_row $nfet_width $length 1]

    # line strap on the top gate pads
    foreach device [list $p1 $p2 $p3 $n1] {
        lassign [dict get $device g] x1 - x2 -
        set top [expr {[lindex [dict get $device d] 3] + 0.365}]
        lay::via m1 m3 $x1 $top $x2 [expr {$top + 0.28}]
    }
    set strap_y1 [expr {[lindex [dict get $p1 d] 3] + 0.305}]
    lay::rect m3 1.6 $strap_y1 [expr {[lindex [dict get $n1 b] 2] + 0.4}] $height

    # bottom tracks
    set tracks [dict create vss 0.5 vdd 1.5]
    if {$tap} {
        dict set tracks out 2.5
        lay::rect m1 3.0 2.25 17.6 2.75
    }
    lay::rect m1 0.6 0.25 $width 0.75
    lay::rect m1 0.6 1.25 $width 1.75

    # pfet bank
    foreach {left right} [list $p1 $p2 $p2 $p3] {
        foreach band {s d} {
            lassign [dict get $left $band] - y1 x1 y2
            lay::rect m2 $x1 $y1 [lindex [dict get $right $band] 0] $y2
        }
    }
    lassign [dict get $p1 b] - y1 - y2
    lay::rect m1 0.6 $y1 [lindex [dict get $p3 b] 2] $y2

    # source, ring and drain risers
    foreach {first last supply source_x drain_x} [list $p1 $p3 vdd 0.6 11.8 $n1 $n1 vss 13.2 16.8] {
        set y [dict get $tracks $supply]
        lassign [dict get $first s] x1 y1 - source_top
        lay::rect m2 $source_x $y1 $x1 $source_top
        lay::rect m2 $source_x [expr {$y - 0.25}] [expr {$source_x + 0.5}] $source_top
        lay::via m1 m2 $source_x [expr {$y - 0.2}] [expr {$source_x + 0.5}] [expr {$y + 0.2}]
        lassign [dict get $first b] - y1 x2 y2
        lay::rect m1 $source_x $y1 $x2 $y2
        lay::via m1 m2 $source_x $y1 [expr {$source_x + 0.5}] $y2

        set y [dict get $tracks [expr {$tap ? "out" : $supply}]]
        lassign [dict get $last d] - y1 x2 drain_top
        lay::rect m2 $x2 $y1 [expr {$drain_x + 0.5}] $drain_top
        lay::rect m2 $drain_x [expr {$y - 0.25}] [expr {$drain_x + 0.5}] $drain_top
        lay::via m1 m2 $drain_x [expr {$y - 0.2}] [expr {$drain_x + 0.5}] [expr {$y + 0.2}]
    }

    save $name
    return [dict create width $width height $height tracks $tracks \
        line [list 7.8 [expr {$height - 2.4}] 10.2 $height]]
}

# The line load or the tap stage: the half above for line_a on the left and its mirror image for
# line_b on the right. Both cells have the same footprint and the same line and supply pads.
proc draw_line_pair {name tap} {
    set half [draw_line_half ${name}_half $tap]
    set half_width [dict get $half width]
    set height [dict get $half height]
    set width [expr {2 * $half_width + 1.0}]

    cellname create $name
    load $name
    magic::getcell ${name}_half child 0 0 parent 0 0
    magic::getcell ${name}_half h child 0 0 parent ${width}um 0

    # supply tracks across the centre
    foreach net {vss vdd} {
        set y [dict get $half tracks $net]
        lay::rect m1 $half_width [expr {$y - 0.25}] [expr {$width - $half_width}] [expr {$y + 0.25}]
    }

    set pins {}
    lassign [dict get $half line] x1 y1 x2 y2
    dict set pins line_a [list m3 $x1 $y1 $x2 $y2]
    dict set pins line_b [list m3 [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2]
    dict set pins vdd [list m3 6.6 0.0 9.0 3.0]
    dict set pins vss [list m3 [expr {$width - 9.0}] 0.0 [expr {$width - 6.6}] 3.0]
    if {$tap} {
        dict set pins out_a [list m3 3.0 0.0 5.4 3.0]
        dict set pins out_b [list m3 [expr {$width - 5.4}] 0.0 [expr {$width - 3.0}] 3.0]
    }

    # pads
    dict for {pin rect} $pins {
        lay::pin $pin {*}$rect
        switch -glob -- $pin {
            line_* { continue }
            out_* { set y [dict get $half tracks out] }
            default { set y [dict get $half tracks $pin] }
        }
        lassign $rect - x1 - x2 -
        lay::via m1 m3 [expr {$x1 + 0.4}] [expr {$y - 0.2}] [expr {$x2 - 0.4}] [expr {$y + 0.2}]
    }

    save $name
    return [dict create width $width height $height pins $pins]
}

proc draw_line_load {} {
    return [draw_line_pair line_load 0]
}

proc draw_tap_stage {} {
    return [draw_line_pair tap_stage 1]
}
