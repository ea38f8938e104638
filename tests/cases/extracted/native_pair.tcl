# a native and a thin nfet on the same four nets, drawn and wired with lay::mos
if {[catch {
    source $env(LAYOUT_LIB)
    cellname rename (UNNAMED) native_pair
    load native_pair
    set native [lay::mos high sky130_fd_pr__nfet_03v3_nvt 0 0 5.0 0.5 4]
    set thin [lay::mos low sky130_fd_pr__nfet_01v8 8.0 0 3.0 0.5 2]

    # drains through a metal2 column, sources where their bands overlap
    lassign [dict get $native d] - native_y1 native_x2 native_y2
    lassign [dict get $thin d] thin_x1 thin_y1 - thin_y2
    lay::rect m2 $native_x2 $native_y1 6.5 $native_y2
    lay::rect m2 6.0 $thin_y1 6.5 $native_y2
    lay::rect m2 6.0 $thin_y1 $thin_x1 $thin_y2
    lay::pin d m2 6.0 $thin_y1 6.5 $native_y2
    lassign [dict get $native s] - - native_x2 native_y2
    lassign [dict get $thin s] thin_x1 thin_y1 - -
    lay::pin s m2 $native_x2 $thin_y1 $thin_x1 $native_y2

    # gates along the thin device's pad row, bodies along the rings
    set gate_x1 [lindex [dict get $native g] 0]
    lassign [dict get $thin g] - gate_y1 gate_x2 gate_y2
    lay::pin g m1 $gate_x1 $gate_y1 $gate_x2 $gate_y2
    lay::pin b m1 [lindex [dict get $native b] 0] -0.085 [lindex [dict get $thin b] 2] 0.085

    gds write $env(PAIR_GDS)
} message]} {
    puts stderr "native_pair.tcl: $message"
    exit 1
}
quit -noprompt
