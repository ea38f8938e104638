# one half: pfet stack on the outer column, nfet stack on the inner one, output devices on top
proc draw_phased_half {} {
    load phased_half

    set pfet sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set poly sky130_fd_pr__res_generic_po
    set width 19.0
    set height 38.4
    set p_column 2.5
    set n_column 13.2
    set resistor_row 5.0
    set low_row 13.7
    set high_row 24.58
    # nfet stripes start 0.045 um lower in their cell than pfet ones, and the nfets are raised by
    # that much to put both drain bands under one straight out strap
    set lift 0.045

    # devices
    set r1 [lay::res r1 $poly $p_column $resistor_row 5 2.8]
    set r2 [lay::res r2 $poly 11.8 $resistor_row 5 2.8]
    set mp1 [lay::mos mp1 $pfet $p_column $low_row 8.62 0.35 4]
    set mp2 [lay::mos mp2 $pfet $p_column $high_row 8.62 0.35 8]
    set mn1 [lay::mos mn1 $nfet $n_column [expr {$low_row + $lift}] 8.62 0.15 2]
    set mn2 [lay::mos mn2 $nfet $n_column [expr {$high_row + $lift}] 8.62 0.15 4]

    # the wider pfets leave their wells closer than the spacing rule, so one well spans both
    lassign [dict get $mp1 bbox] x1 y1 x2 y2
    set well_y1 [expr {$y2 - 1.0}]
    lassign [dict get $mp2 bbox] x1 y1 x2 y2
    lay::rect nwell $x1 $well_y1 $x2 [expr {$y1 + 1.0}]

    # vdd strap, riser and ties
    # the strap must span the whole half, because the mirrored instance flips about the
    # cell's bbox and has to land exactly on the block's centre line
    set vdd_x1 0.5
    set vdd_x2 1.5
    lay::rect m2 0 0.5 $width 2.0
    lay::rect m2 $vdd_x1 0.5 $vdd_x2 [expr {$high_row + 0.2}]
    foreach device [list $mp1 $mp2] {
        lassign [dict get $device b] x1 y1 x2 y2
        lay::rect m1 $vdd_x1 $y1 $x2 $y2
        lay::via m1 m2 $vdd_x1 $y1 $vdd_x2 $y2
    }
    lassign [dict get $r1 a] x1 y1 x2 y2
    lay::via m1 m2 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    lay::rect m2 $vdd_x1 [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    set vdd_pad [list 0.5 0 4.5 4.0]
    lay::rect m3 {*}$vdd_pad
    lay::via m2 m3 0.8 0.8 4.2 1.7

    # vss riser and ties
    # the riser stops short of the vdd strap and drops onto the pad, which the mirrored half
    # completes across the centre line
    set vss_x1 17.4
    set vss_x2 18.4
    lay::rect m2 $vss_x1 2.6 $vss_x2 [expr {$high_row + $lift + 0.2}]
    foreach device [list $mn1 $mn2] {
        lassign [dict get $device b] x1 y1 x2 y2
        lay::rect m1 $x1 $y1 $vss_x2 $y2
        lay::via m1 m2 $vss_x1 $y1 $vss_x2 $y2
    }
    lassign [dict get $r2 a] x1 y1 x2 y2
    lay::via m1 m2 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    lay::rect m2 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] $vss_x2 [expr {$y2 - 0.3}]
    set vss_pad [list [expr {$width - 2.5}] 0 $width 4.0]
    lay::rect m3 {*}$vss_pad
    lay::via m2 m3 $vss_x1 2.9 $vss_x2 3.7

    # stack risers
    foreach {resistor lower upper} [list $r1 $mp1 $mp2 $r2 $mn1 $mn2] {
        lassign [dict get $lower s] x1 y1 x2 y2
        set riser_x1 [expr {$x1 + 0.15}]
        set riser_x2 [expr {$x2 - 0.15}]
        set source_top $y2
        lassign [dict get $resistor b] x1 y1 x2 y2
        lay::via m1 m2 $riser_x1 [expr {$y1 + 0.3}] $riser_x2 [expr {$y2 - 0.3}]
        lay::rect m2 $riser_x1 [expr {$y1 + 0.3}] $riser_x2 $source_top
        lassign [dict get $lower d] x1 y1 x2 y2
        set drain_bottom $y1
        lassign [dict get $upper s] x1 y1 x2 y2
        lay::rect m2 $riser_x1 $drain_bottom $riser_x2 $y2
    }

    # gate risers, pre then trg
    set pre_x1 9.3
    set pre_x2 9.9
    set trg_x1 11.9
    set trg_x2 12.5
    foreach {p n x1 x2} [list $mp1 $mn1 $pre_x1 $pre_x2 $mp2 $mn2 $trg_x1 $trg_x2] {
        lassign [dict get $p g] px1 py1 px2 py2
        lassign [dict get $n g] nx1 ny1 nx2 ny2
        lay::rect m1 $px1 $py1 $x2 $py2
        lay::rect m1 $x1 $ny1 [expr {$nx1 + 0.2}] $ny2
        lay::via m1 m2 $x1 [expr {min($py1, $ny1)}] $x2 [expr {max($py2, $ny2)}]
        lay::rect m2 $x1 [expr {min($py1, $ny1) - 0.1}] $x2 [expr {$height - 0.4}]
    }
    set pre_pad [list 8.4 [expr {$height - 2.4}] 10.8 $height]
    set trg_pad [list 11.8 [expr {$height - 2.4}] 14.2 $height]
    foreach pad [list $pre_pad $trg_pad] {x1 x2} [list $pre_x1 $pre_x2 $trg_x1 $trg_x2] {
        lay::rect m3 {*}$pad
        lay::via m2 m3 $x1 [expr {$height - 2.0}] $x2 [expr {$height - 0.4}]
    }

    # out strap and pad, 1.2 um and 4 um wide for the line's current
    lassign [dict get $mp2 d] x1 y1 x2 y2
    lay::via m2 m3 $x1 $y1 $x2 $y2
    set strap_x1 $x1
    set strap_y1 [expr {($y1 + $y2) / 2.0 - 0.6}]
    set strap_y2 [expr {$strap_y1 + 1.2}]
    lassign [dict get $mn2 d] x1 y1 x2 y2
    lay::via m2 m3 $x1 $y1 $x2 $y2
    lay::rect m3 $strap_x1 $strap_y1 $x2 $strap_y2
    set out_pad [list 3.0 $strap_y2 7.0 $height]
    lay::rect m3 {*}$out_pad

    save phased_half
    return [dict create width $width height $height \
        pads [dict create out $out_pad pre $pre_pad trg $trg_pad vdd $vdd_pad vss $vss_pad]]
}

# a side on the left, b side its mirror image on the right
proc draw_phased_cell {} {
    set half [draw_phased_half]
    set half_width [dict get $half width]
    set width [expr {2 * $half_width}]
    set height [dict get $half height]
    set pads [dict get $half pads]

    load phased_cell
    lay::box 0 0 0 0
    magic::getcell phased_half
    lay::box $half_width 0 $half_width 0
    magic::getcell phased_half
    magic::sideways

    # ports
    set pins {}
    foreach net {out pre trg} {
        lassign [dict get $pads $net] x1 y1 x2 y2
        set mirror [list m3 [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2]
        lay::pin ${net}_a m3 $x1 $y1 $x2 $y2
        lay::pin ${net}_b {*}$mirror
        dict set pins ${net}_a [list m3 $x1 $y1 $x2 $y2]
        dict set pins ${net}_b $mirror
    }

    # both vdd pads are ports, joined by the strap under the vss pad
    # the returned pins give the a one only
    lassign [dict get $pads vdd] x1 y1 x2 y2
    lay::pin vdd m3 $x1 $y1 $x2 $y2
    lay::pin vdd m3 [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
    dict set pins vdd [list m3 $x1 $y1 $x2 $y2]
    lassign [dict get $pads vss] x1 y1 x2 y2
    lay::pin vss m3 $x1 $y1 [expr {$width - $x1}] $y2
    dict set pins vss [list m3 $x1 $y1 [expr {$width - $x1}] $y2]

    save phased_cell
    return [dict create width $width height $height pins $pins]
}
