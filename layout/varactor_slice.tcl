# One half of the varactor slice, for line_a. From the top, the rows hold three fine pieces, two
# fine pieces and the bit 1 unit, then the two bit 2 pieces and the bit 0 unit. Metal3 straps
# between the rows reach every gate from both ends, and the control nets drop on metal2 to
# metal1 tracks along the bottom.
proc draw_varactor_half {} {
    cellname create varactor_slice_half
    load varactor_slice_half

    set nfet sky130_fd_pr__nfet_01v8
    set length 0.5
    set fine_width 3.0
    set unit_width 2.4
    set width 42.6
    set height 27.0
    set columns {2.6 16.38 30.76}
    set row1 19.0
    set row2 13.0
    set row3 7.0
    set strap_x1 0.3
    set strap_bottom 5.3

    # devices, the 65 fine fingers as five pieces of 13 and bit 2 as two pieces of 12; row 2 mixes
    # fine and bit 1 fingers, so its strap starts over the shorter of the two
    lassign $columns column1 column2 column3
    set fine1 [lay::mos fine1 $nfet $column1 $row1 $fine_width $length 13]
    set fine2 [lay::mos fine2 $nfet $column2 $row1 $fine_width $length 13]
    set fine3 [lay::mos fine3 $nfet $column3 $row1 $fine_width $length 13]
    set fine4 [lay::mos fine4 $nfet $column1 $row2 $fine_width $length 13]
    set fine5 [lay::mos fine5 $nfet $column2 $row2 $fine_width $length 13]
    set bit1 [lay::mos bit1 $nfet $column3 $row2 $unit_width $length 12]
    set bit2a [lay::mos bit2a $nfet $column1 $row3 $unit_width $length 12]
    set bit2b [lay::mos bit2b $nfet $column2 $row3 $unit_width $length 12]
    set bit0 [lay::mos bit0 $nfet $column3 $row3 $unit_width $length 6]

    # gate stacks at both ends of every device. The metal1 stripes run the whole finger, so
    # each stack is pushed off the stripes into the room towards the ring.
    foreach device [list $fine1 $fine2 $fine3 $fine4 $fine5 $bit1 $bit2a $bit2b $bit0] {
        lassign [dict get $device g] x1 y1 x2 y2
        lay::via m1 m3 $x1 [expr {$y1 - 0.075}] $x2 [expr {$y1 + 0.185}]
        set top [expr {[lindex [dict get $device d] 3] + 0.32}]
        lay::via m1 m3 $x1 $top $x2 [expr {$top + 0.28}]
    }

    # line straps
    foreach {y1 y2} [list \
            [expr {$row1 + $fine_width + 0.8}] $height \
            [expr {$row2 + min($fine_width, $unit_width) + 0.8}] [expr {$row1 + 0.75}] \
            [expr {$row3 + $unit_width + 0.8}] [expr {$row2 + 0.75}] \
            $strap_bottom [expr {$row3 + 0.75}]] {
        lay::rect m3 $strap_x1 $y1 $width $y2
    }

    # line trunks in the two column gaps
    foreach {left right} [list $fine1 $fine2 $fine2 $fine3] {
        set x [expr {([lindex [dict get $left b] 2] + [lindex [dict get $right b] 0]) / 2.0}]
        lay::rect m3 [expr {$x - 1.0}] $strap_bottom [expr {$x + 1.0}] $height
    }

    # control tracks across the whole half
    set tracks [dict create vss 0.5 cbus0 1.5 cbus1 2.5 cbus2 3.5 fine 4.5]
    dict for {net y} $tracks {
        set x [expr {$net eq "vss" ? 0.3 : 1.3}]
        lay::rect m1 $x [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }

    # bands joined across the gaps
    foreach {left right} [list $fine1 $fine2 $fine2 $fine3 $fine4 $fine5 $bit2a $bit2b] {
        lassign [dict get $left s] - source_y1 x1 source_y2
        lassign [dict get $left d] - drain_y1 - drain_y2
        set x2 [lindex [dict get $right s] 0]
        lay::rect m2 $x1 $source_y1 $x2 $source_y2
        lay::rect m2 $x1 $drain_y1 $x2 $drain_y2
        set middle [expr {($x1 + $x2) / 2.0}]
        lay::rect m2 [expr {$middle - 0.25}] $source_y1 [expr {$middle + 0.25}] $drain_y2
    }

    # control risers
    foreach {net device x1} [list fine $fine1 1.4 fine $fine4 1.4 \
            cbus2 $bit2b 28.5 cbus1 $bit1 29.7 cbus0 $bit0 37.4] {
        set x2 [expr {$x1 + 0.4}]
        foreach band {s d} {
            lassign [dict get $device $band] band_x1 y1 band_x2 y2
            lay::rect m2 [expr {min($band_x1, $x1)}] $y1 [expr {max($band_x2, $x2)}] $y2
        }
        set y [dict get $tracks $net]
        lay::rect m2 $x1 [expr {$y - 0.25}] $x2 $y2
        lay::via m1 m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }

    # vss rails and riser
    foreach {first last} [list $fine1 $fine3 $fine4 $bit1 $bit2a $bit0] {
        lassign [dict get $first b] - y1 - y2
        lay::rect m1 0.3 $y1 [lindex [dict get $last b] 2] $y2
    }
    lay::rect m1 0.3 $strap_bottom 1.0 [lindex [dict get $fine1 b] 3]
    lay::via m1 m2 0.3 $strap_bottom 1.0 [expr {$strap_bottom + 0.5}]
    lay::rect m2 0.3 0.25 1.0 [expr {$strap_bottom + 0.5}]
    lay::via m1 m2 0.3 0.3 1.0 0.7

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
