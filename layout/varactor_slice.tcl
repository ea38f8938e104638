# One half of the varactor slice, for line_a. The bottom row holds the two bit 2 pieces and the
# bit 0 unit. Above it the 22 native fine fingers stand at the left, with the bit 1 unit and the
# 12 thin fine fingers stacked at the right. Metal3 straps between the rows reach every gate from
# both ends, and the control nets drop on metal2 to metal1 tracks along the bottom.
proc draw_varactor_half {} {
    cellname create varactor_slice_half
    load varactor_slice_half

    set nfet sky130_fd_pr__nfet_01v8
    set native sky130_fd_pr__nfet_03v3_nvt
    set length 0.5
    set fine_width 3.3
    set native_width 10.0
    set unit_width 3.0
    set width 42.6
    set height 29.0
    set columns {2.6 16.38 30.76}
    set row1 19.8
    set row2 13.4
    set row3 7.0
    set strap_x1 0.3
    set strap_bottom 5.3

    # devices, the fine control's high band native and its low band thin
    lassign $columns column1 column2 column3
    set high [lay::mos high $native $column1 $row2 $native_width $length 22]
    set low [lay::mos low $nfet $column3 $row1 $fine_width $length 12]
    set bit1 [lay::mos bit1 $nfet $column3 $row2 $unit_width $length 12]
    set bit2a [lay::mos bit2a $nfet $column1 $row3 $unit_width $length 12]
    set bit2b [lay::mos bit2b $nfet $column2 $row3 $unit_width $length 12]
    set bit0 [lay::mos bit0 $nfet $column3 $row3 $unit_width $length 6]

    # gate stacks at both ends of every device. The metal1 stripes run the whole finger, so
    # each stack is pushed off the stripes into the room towards the ring.
    foreach device [list $high $low $bit1 $bit2a $bit2b $bit0] {
        lassign [dict get $device g] x1 y1 x2 y2
        lay::via m1 m3 $x1 [expr {$y1 - 0.075}] $x2 [expr {$y1 + 0.185}]
        set top [expr {[lindex [dict get $device d] 3] + 0.32}]
        lay::via m1 m3 $x1 $top $x2 [expr {$top + 0.28}]
    }

    # line straps, the two upper ones at the right only, and one trunk between the columns
    set trunk [expr {([lindex [dict get $high b] 2] + [lindex [dict get $low b] 0]) / 2.0}]
    set native_top [expr {[lindex [dict get $high d] 3] + 0.1}]
    foreach {x1 y1 y2} [list \
            $strap_x1 [expr {$native_top + 0.015}] $height \
            [expr {$trunk - 1.0}] [expr {$row1 + $fine_width + 0.8}] $height \
            [expr {$trunk - 1.0}] [expr {$row2 + $unit_width + 0.8}] [expr {$row1 + 0.75}] \
            $strap_x1 [expr {$row3 + $unit_width + 0.8}] [expr {$row2 + 0.75}] \
            $strap_x1 $strap_bottom [expr {$row3 + 0.75}]] {
        lay::rect m3 $x1 $y1 $width $y2
    }
    lay::rect m3 [expr {$trunk - 1.0}] $strap_bottom [expr {$trunk + 1.0}] $height

    # control tracks across the whole half
    set tracks [dict create vss 0.5 cbus0 1.5 cbus1 2.5 cbus2 3.5 fine 4.5]
    dict for {net y} $tracks {
        set x [expr {$net eq "vss" ? 0.3 : 1.3}]
        lay::rect m1 $x [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }

    # bit 2 bands joined across the gap
    lassign [dict get $bit2a s] - source_y1 x1 source_y2
    lassign [dict get $bit2a d] - drain_y1 - drain_y2
    set x2 [lindex [dict get $bit2b s] 0]
    lay::rect m2 $x1 $source_y1 $x2 $source_y2
    lay::rect m2 $x1 $drain_y1 $x2 $drain_y2
    set middle [expr {($x1 + $x2) / 2.0}]
    lay::rect m2 [expr {$middle - 0.25}] $source_y1 [expr {$middle + 0.25}] $drain_y2

    # thin fine bands to the native's drain band, on a column left of the trunk, above the cbus1 riser
    set join_x1 [expr {[lindex [dict get $high d] 2] + 1.5}]
    set join_x2 [expr {$join_x1 + 0.5}]
    lassign [dict get $high d] - y1 x1 y2
    lay::rect m2 $x1 $y1 $join_x2 $y2
    lay::rect m2 $join_x1 [lindex [dict get $low s] 1] $join_x2 $y2
    foreach band {s d} {
        lassign [dict get $low $band] x2 y1 - y2
        lay::rect m2 $join_x1 $y1 $x2 $y2
    }

    # control risers
    foreach {net device x1} [list fine $high 1.4 cbus2 $bit2b 28.5 cbus1 $bit1 29.7 cbus0 $bit0 37.4] {
        set x2 [expr {$x1 + 0.4}]
        foreach band {s d} {
            lassign [dict get $device $band] band_x1 y1 band_x2 y2
            lay::rect m2 [expr {min($band_x1, $x1)}] $y1 [expr {max($band_x2, $x2)}] $y2
        }
        set y [dict get $tracks $net]
        lay::rect m2 $x1 [expr {$y - 0.25}] $x2 $y2
        lay::via m1 m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }

    # vss rails and riser, and a metal1 jog from the middle rail up to the thin fine piece's ring
    foreach {first last} [list $high $bit1 $bit2a $bit0] {
        lassign [dict get $first b] - y1 - y2
        lay::rect m1 0.3 $y1 [lindex [dict get $last b] 2] $y2
    }
    lay::rect m1 0.3 $strap_bottom 1.0 [lindex [dict get $high b] 3]
    lay::via m1 m2 0.3 $strap_bottom 1.0 [expr {$strap_bottom + 0.5}]
    lay::rect m2 0.3 0.25 1.0 [expr {$strap_bottom + 0.5}]
    lay::via m1 m2 0.3 0.3 1.0 0.7
    set jog_x1 [expr {$trunk + 1.2}]
    lassign [dict get $low b] - y1 x2 y2
    lay::rect m1 $jog_x1 $y1 $x2 $y2
    lay::rect m1 $jog_x1 [lindex [dict get $high b] 1] [expr {$jog_x1 + 0.5}] $y2

    save varactor_slice_half
    set middle [expr {$width / 2.0}]
    return [dict create width $width height $height tracks $tracks \
        line [list [expr {$middle - 3.0}] [expr {$height - 4.5}] [expr {$middle + 3.0}] $height]]
}

# The varactor slice: the half above for line_a on the left, its mirror image for line_b on the
# right, and the fine-control resistor on the centre line between them.
proc draw_varactor_slice {} {
    set half [draw_varactor_half]
    set half_width [dict get $half width]
    set height [dict get $half height]
    set width [expr {2 * $half_width + 3.2}]
    set centre [expr {$width / 2.0}]

    cellname create varactor_slice
    load varactor_slice
    magic::getcell varactor_slice_half child 0 0 parent 0 0
    magic::getcell varactor_slice_half h child 0 0 parent ${width}um 0

    # tracks across the centre
    dict for {net y} [dict get $half tracks] {
        lay::rect m1 $half_width [expr {$y - 0.25}] [expr {$width - $half_width}] [expr {$y + 0.25}]
    }

    # fine resistor, vtune down the centre line
    set resistor [lay::res r1 sky130_fd_pr__res_high_po_0p69 [expr {$centre - 0.345}] 5.0 0.69 4.2]
    lassign [dict get $resistor a] x1 y1 x2 y2
    lay::rect m1 $x1 [expr {[dict get $half tracks fine] - 0.25}] $x2 $y2
    lassign [dict get $resistor b] x1 y1 x2 y2
    lay::via m1 m2 $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
    lay::rect m2 [expr {$centre - 0.3}] 0.4 [expr {$centre + 0.3}] [expr {$y2 - 0.3}]
    lay::via m2 m3 [expr {$centre - 0.3}] 0.6 [expr {$centre + 0.3}] 1.4

    # bottom pads on their tracks
    set pins {}
    foreach {net x} [list vss 4.0 vtune [expr {$centre - 1.2}] cbus0 [expr {$centre + 2.4}] \
            cbus1 [expr {$centre + 9.0}] cbus2 [expr {$centre + 18.0}]] {
        set rect [list $x 0.0 [expr {$x + 2.4}] 4.0]
        lay::pin $net m3 {*}$rect
        dict set pins $net [list m3 {*}$rect]
        if {$net ne "vtune"} {
            set y [dict get $half tracks $net]
            lay::via m1 m3 [expr {$x + 0.4}] [expr {$y - 0.2}] [expr {$x + 2.0}] [expr {$y + 0.2}]
        }
    }

    # line pads
    lassign [dict get $half line] x1 y1 x2 y2
    set mirror [list [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2]
    lay::pin line_a m3 $x1 $y1 $x2 $y2
    lay::pin line_b m3 {*}$mirror
    dict set pins line_a [list m3 $x1 $y1 $x2 $y2]
    dict set pins line_b [list m3 {*}$mirror]

    save varactor_slice
    return [dict create width $width height $height pins $pins]
}
