set layout [file dirname [file normalize [info script]]]
foreach part {lib phased_cell varactor_slice line_load coarse_driver ring_slice} {
    source [file join $layout $part.tcl]
}

# ring geometry, as rtwo/line.py states it: 32 segments of 198 um, cells every 4 segments,
# corners at segments 2, 10, 18 and 26, counterclockwise from the lower right
namespace eval ring {
    variable segment 198.0
    variable segments 32
    variable side_segments 8
    variable first_corner 2
    variable spacing 4
    variable cells 8
    variable half [expr {$side_segments * $segment / 2.0}]
}

proc ring::corner {side} {
    variable half
    return [lindex [list [list $half -$half] [list $half $half] [list -$half $half] [list -$half -$half]] [expr {$side % 4}]]
}

# side and point of a place along the ring, in segments
proc ring::place {segment_number} {
    variable segments
    variable side_segments
    variable first_corner
    for {set side 0} {$side < 4} {incr side} {
        set along [expr {($segment_number - $first_corner - $side * $side_segments) % $segments}]
        if {$along < $side_segments} {
            lassign [ring::corner $side] x0 y0
            lassign [ring::corner [expr {$side + 1}]] x1 y1
            set share [expr {double($along) / $side_segments}]
            return [list $side [expr {$x0 + $share * ($x1 - $x0)}] [expr {$y0 + $share * ($y1 - $y0)}]]
        }
    }
    error "ring::place: segment $segment_number lies on no side"
}

# A slice's own y points out of the ring and its x clockwise, so each side turns it without a
# mirror: Magic's orientations are clockwise.
proc ring::orientation {side} {
    return [lindex {90 0 270 180} $side]
}

# where a slice's own point lands once the slice is turned and its top centre put on the ring
proc ring::transform {side gx gy width height x y} {
    set dx [expr {$x - $width / 2.0}]
    set dy [expr {$y - $height}]
    switch -- [ring::orientation $side] {
        0 { return [list [expr {$gx + $dx}] [expr {$gy + $dy}]] }
        90 { return [list [expr {$gx + $dy}] [expr {$gy - $dx}]] }
        180 { return [list [expr {$gx - $dx}] [expr {$gy - $dy}]] }
        270 { return [list [expr {$gx - $dy}] [expr {$gy + $dx}]] }
    }
}

proc ring::transform_rect {side gx gy width height rect} {
    lassign $rect x1 y1 x2 y2
    lassign [ring::transform $side $gx $gy $width $height $x1 $y1] ax ay
    lassign [ring::transform $side $gx $gy $width $height $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# a square frame around the ring's centre between two insets from the line
proc ring::frame {layer outer_inset inner_inset} {
    variable half
    set outer [expr {$half - $outer_inset}]
    set inner [expr {$half - $inner_inset}]
    lay::rect $layer -$outer -$outer $outer -$inner
    lay::rect $layer -$outer $inner $outer $outer
    lay::rect $layer -$outer -$outer -$inner $outer
    lay::rect $layer $inner -$outer $outer $outer
}

proc draw_rtwo_core {} {
    set amp [draw_phased_cell]
    set varactor [draw_varactor_slice]
    set load [draw_line_load]
    set tap [draw_tap_stage]
    set driver [draw_coarse_driver]
    set slice [draw_ring_slice $amp $varactor $load $tap]
    set width [dict get $slice width]
    set height [dict get $slice height]

    load rtwo_core
    for {set cell 0} {$cell < $ring::cells} {incr cell} {
        lassign [ring::place [expr {$cell * $ring::spacing}]] side gx gy
        set name [expr {$cell == 0 ? "ring_slice_tap" : "ring_slice_load"}]

        # the turned slice's lower left corner
        set corners {}
        foreach {x y} [list 0 0 $width $height] {
            lappend corners {*}[ring::transform $side $gx $gy $width $height $x $y]
        }
        lassign $corners ax ay bx by
        lay::box [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {min($ax, $bx)}] [expr {min($ay, $by)}]
        getcell $name [ring::orientation $side]

        # line and tap pins on the slice's own top metal pads
        set pins [dict get $slice pins]
        foreach {pin rect} $pins {
            set placed [ring::transform_rect $side $gx $gy $width $height [lrange $rect 1 end]]
            lay::pin $pin$cell [lindex $rect 0] {*}$placed
        }

        if {$cell == 0} {
            foreach {pin rect} [dict get $slice tap_pins] {
                set placed [ring::transform_rect $side $gx $gy $width $height [lrange $rect 1 end]]
                lay::pin $pin [lindex $rect 0] {*}$placed
            }
            set slice_zero [list $side $gx $gy]
        }
    }

    # buses: one closed frame each, over the slices' own pieces of it
    foreach {net band} [dict get $slice buses] {
        lassign $band layer y1 y2
        ring::frame $layer [expr {$height - $y2}] [expr {$height - $y1}]
    }
    foreach net {vdd vss vtune} {
        lassign [dict get $slice buses $net] layer y1 y2
        lassign [ring::transform_rect {*}$slice_zero $width $height [list 0 $y1 4 $y2]] x1 y1 x2 y2
        lay::tag $net $layer $x1 $y1 $x2 $y2
    }

    draw_coarse_drivers $driver $slice $slice_zero
    save rtwo_core
}

# The three coarse drivers sit beside slice 0, inside the bus frames. Each takes its pin on
# metal5 from above and reaches its frames on metal4: vss and out straight down, vdd down a
# column of its own at the driver's left, because its pad lies over the vss pad.
proc draw_coarse_drivers {driver slice slice_zero} {
    lassign $slice_zero side gx gy
    set width [dict get $slice width]
    set height [dict get $slice height]
    set driver_height [dict get $driver height]
    set base_y [expr {-$ring::half + $height + 10}]
    for {set bit 0} {$bit < 3} {incr bit} {
        set x [expr {$gx + $width / 2.0 + 20 + $bit * 30}]
        lay::box $x $base_y $x $base_y
        getcell coarse_driver

        foreach net {vss out} frame [list vss cbus$bit] {
            lassign [dict get $driver pins $net] - x1 y1 x2 y2
            lassign [dict get $slice buses $frame] - band1 band2
            set track [expr {-$ring::half + $height - $band2}]
            set column [list [expr {$x + $x1 + 0.3}] [expr {$x + $x2 - 0.3}]]
            lay::via m3 m4 [lindex $column 0] [expr {$base_y + $y1 + 0.3}] [lindex $column 1] [expr {$base_y + $y2 - 0.3}]
            lay::rect m4 [lindex $column 0] [expr {$track + 0.4}] [lindex $column 1] [expr {$base_y + $y2 - 0.3}]
            lay::via m3 m4 [lindex $column 0] [expr {$track + 0.4}] [lindex $column 1] [expr {$track + $band2 - $band1 - 0.4}]
        }

        lassign [dict get $driver pins vdd] - x1 y1 x2 y2
        lassign [dict get $slice buses vdd] - band1 band2
        set track [expr {-$ring::half + $height - $band2}]
        set column [list [expr {$x - 3.0}] [expr {$x - 1.5}]]
        lay::via m3 m4 [expr {$x + $x1 + 0.3}] [expr {$base_y + $y1 + 0.3}] [expr {$x + $x2 - 0.3}] [expr {$base_y + $y2 - 0.3}]
        lay::rect m4 [lindex $column 0] [expr {$base_y + $y1 + 0.3}] [expr {$x + $x2 - 0.3}] [expr {$base_y + $y2 - 0.3}]
        lay::rect m4 [lindex $column 0] [expr {$track + 0.4}] [lindex $column 1] [expr {$base_y + $y2 - 0.3}]
        lay::via m3 m4 [lindex $column 0] [expr {$track + 0.4}] [lindex $column 1] [expr {$track + $band2 - $band1 - 0.4}]

        lassign [dict get $driver pins in] - x1 y1 x2 y2
        set column [list [expr {$x + $x1}] [expr {$x + $x2}]]
        lay::via m3 m5 [lindex $column 0] [expr {$base_y + $y1 + 0.2}] [lindex $column 1] [expr {$base_y + $y2 - 0.2}]
        set top [expr {$base_y + $driver_height + 8}]
        lay::rect m5 [lindex $column 0] [expr {$base_y + $y1}] [lindex $column 1] $top
        lay::pin coarse$bit m5 [lindex $column 0] [expr {$top - 2.4}] [lindex $column 1] $top
    }
}

if {[catch {
    draw_rtwo_core
    gds write rtwo_core.gds
} message]} {
    puts stderr "rtwo_core: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
