if {[catch {
    cellname rename (UNNAMED) fet4
    load fet4
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 m1 w 2.4 l 0.15 nf 4
    select clear

    # drains: the second and fourth strips, on metal2
    box values 0.9um 2.7um 2.2um 3.0um
    paint m2
    foreach x {0.92 1.88} {
        box values ${x}um 2.72um [expr {$x + 0.26}]um 2.98um
        paint via1
    }

    # sources: the first, third and fifth strips, on metal2
    box values 0.44um 1.0um 2.62um 1.3um
    paint m2
    foreach x {0.44 1.40 2.36} {
        box values ${x}um 1.02um [expr {$x + 0.26}]um 1.28um
        paint via1
    }

    # gates: a metal1 loop from the top contacts round the right side to the bottom ones
    box values 1.145um 3.345um 3.5um 3.575um
    paint m1
    box values 3.27um 0.395um 3.5um 3.575um
    paint m1
    box values 0.665um 0.395um 3.5um 0.625um
    paint m1

    # body: metal1 over the left side of the guard ring
    box values -0.085um 1.9um 0.085um 2.2um
    paint mcon

    box values 1.5um 2.8um 1.6um 2.9um
    label d center m2
    box values 1.0um 1.1um 1.1um 1.2um
    label s center m2
    box values 3.35um 2.0um 3.4um 2.1um
    label g center m1
    box values -0.05um 2.0um 0.05um 2.1um
    label b center m1

    gds write $env(FET4_GDS)
} message]} {
    puts stderr "fet4.tcl: $message"
    exit 1
}
quit -noprompt
