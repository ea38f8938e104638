# One narrow finger from lay::mos, its source led out to the left and its drain to the right on
# metal2. Below about 1.35 um of width the two bands of lay::mos come closer than the metal2
# spacing, so they are erased (the vias go with them) and each stripe gets a pad of its own.
# The dict keeps the keys of lay::mos, with s and d for those pads, and adds top, where a stack
# onto the top gate pad can start clear of the drain stripe.
proc draw_coarse_single {name type x y w source_end drain_end} {
    set device [lay::mos $name $type $x $y $w 0.15 1]
    lassign [dict get $device s] x1 source_y1 x2 source_y2
    lassign [dict get $device d] - drain_y1 - drain_y2
    dict set device top [expr {$drain_y2 + 0.365}]
    lay::box $x1 $source_y1 $x2 $drain_y2
    magic::erase m2

    # stripe centres as lay::mos places them, 0.48 um apart at this length
    set source_x [expr {$x1 + 0.215}]
    set drain_x [expr {$source_x + 0.48}]
    set source_y [expr {($source_y1 + $source_y2) / 2.0}]
    set drain_y [expr {($drain_y1 + $drain_y2) / 2.0}]
    lay::rect via1 [expr {$source_x - 0.13}] [expr {$source_y - 0.13}] [expr {$source_x + 0.13}] [expr {$source_y + 0.13}]
    lay::rect via1 [expr {$drain_x - 0.13}] [expr {$drain_y - 0.13}] [expr {$drain_x + 0.13}] [expr {$drain_y + 0.13}]
    set source [list $source_end [expr {$source_y - 0.16}] [expr {$source_x + 0.13}] [expr {$source_y + 0.16}]]
    set drain [list [expr {$drain_x - 0.13}] [expr {$drain_y - 0.16}] $drain_end [expr {$drain_y + 0.16}]]
    lay::rect m2 {*}$source
    lay::rect m2 {*}$drain
    dict set device s $source
    dict set device d $drain
    return $device
}

# The coarse driver: the small first inverter on the left column, the 4-finger output inverter
# on the right one, nfets below and pfets above. in runs on metal3 over the first column, out on
# metal3 over the second.
proc draw_coarse_driver {} {
    cellname create coarse_driver
    load coarse_driver

    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set width 12.0
    set height 17.8
    set first 2.5
    set second 6.6
    set nfet_row 4.0
    set pfet_row 10.0
    set supply_x1 0.5
    set supply_x2 1.0
    set mid_x1 5.0
    set mid_x2 5.5

    set first_p [draw_coarse_single first_p $pfet $first $pfet_row 1.3 $supply_x1 $mid_x2]
    set first_n [draw_coarse_single first_n $nfet $first $nfet_row 0.65 $supply_x1 $mid_x2]
    set second_p [lay::mos second_p $pfet $second $pfet_row 2.5 0.15 4]
    set second_n [lay::mos second_n $nfet $second $nfet_row 2.5 0.15 4]

    # supply rails and risers
    foreach {small large} [list $first_n $second_n $first_p $second_p] {
        lassign [dict get $small b] - rail_y1 - rail_y2
        set riser_x1 [expr {[lindex [dict get $large b] 2] + 0.9}]
        set riser_x2 [expr {$riser_x1 + 0.5}]
        lay::rect m1 $supply_x1 $rail_y1 $riser_x2 $rail_y2

        lassign [dict get $small s] - y1 - y2
        lay::rect m2 $supply_x1 $rail_y1 $supply_x2 $y2
        lay::via m1 m2 $supply_x1 $rail_y1 $supply_x2 $rail_y2

        lassign [dict get $large s] - y1 x2 y2
        lay::rect m2 $x2 $y1 $riser_x2 $y2
        lay::rect m2 $riser_x1 $rail_y1 $riser_x2 $y2
        lay::via m1 m2 $riser_x1 $rail_y1 $riser_x2 $rail_y2
    }

    # supply pads
    set vss_pad {0.4 0.0 3.4 2.4}
    set vdd_pad [list 0.4 [expr {$height - 2.4}] 3.4 $height]
    lassign [dict get $first_n b] - y1 - -
    lay::rect m1 $supply_x1 0.7 $supply_x2 $y1
    lay::via m1 m3 $supply_x1 0.7 $supply_x2 1.7
    lassign [dict get $first_p b] - - - y2
    lay::rect m1 $supply_x1 $y2 $supply_x2 [expr {$height - 0.7}]
    lay::via m1 m3 $supply_x1 [expr {$height - 1.7}] $supply_x2 [expr {$height - 0.7}]

    # mid riser to the second gates
    lay::rect m2 $mid_x1 [expr {$nfet_row + 0.26}] $mid_x2 [lindex [dict get $first_p d] 3]
    foreach device [list $second_p $second_n] {
        lassign [dict get $device g] x1 y1 - -
        lay::via m1 m2 $x1 [expr {$y1 - 0.075}] [expr {$x1 + 0.5}] [expr {$y1 + 0.185}]
        lay::rect m2 $mid_x1 [expr {$y1 - 0.135}] [expr {$x1 + 0.5}] [expr {$y1 + 0.245}]
    }

    # in over the first column
    lassign [dict get $first_n g] x1 - x2 -
    set top [dict get $first_n top]
    lay::via m1 m3 $x1 $top $x2 [expr {$top + 0.28}]
    lassign [dict get $first_p g] x1 y1 x2 y2
    lay::via m1 m3 $x1 [expr {$y1 - 0.075}] $x2 [expr {$y1 + 0.185}]
    set centre [expr {($x1 + $x2) / 2.0}]
    lay::rect m3 [expr {$centre - 0.3}] $top [expr {$centre + 0.3}] [expr {$y1 + 0.245}]
    set in_pad [list [expr {$centre - 1.2}] 7.0 [expr {$centre + 1.2}] 9.4]

    # out strip and pad
    foreach device [list $second_p $second_n] {
        lassign [dict get $device d] - y1 x2 y2
        lay::via m2 m3 [expr {$x2 - 2.0}] $y1 $x2 $y2
    }
    set out_x2 [lindex [dict get $second_p d] 2]
    lay::rect m3 [expr {$out_x2 - 2.0}] [lindex [dict get $second_n d] 1] $out_x2 [lindex [dict get $second_p d] 3]
    set out_pad [list [expr {$out_x2 - 0.4}] 8.0 [expr {$out_x2 + 2.0}] 10.4]

    set pins {}
    foreach {net rect} [list vss $vss_pad vdd $vdd_pad in $in_pad out $out_pad] {
        lay::pin $net m3 {*}$rect
        dict set pins $net [list m3 {*}$rect]
    }

    save coarse_driver
    return [dict create width $width height $height pins $pins]
}
