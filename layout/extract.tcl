# Magic exits 0 after an uncaught error in its script, so the steps run under catch
if {[catch {
    foreach name {EXTRACT_GDS EXTRACT_CELL EXTRACT_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set gds [file normalize $env(EXTRACT_GDS)]
    set cell $env(EXTRACT_CELL)
    set folder [file normalize $env(EXTRACT_DIR)]
    set netlist [file join $folder $cell.spice]
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    file mkdir $folder
    file delete -force $netlist
    cd $folder

    # read and flatten
    drc off
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        error "$gds has no cell $cell"
    }
    load $cell
    select top cell
    expand
    # Labels of the cells below come along as instance.label and lose to the top cell's own.
    # flatten -nolabels would drop the top cell's labels too.
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell

    # capacitance only
    extract do local
    extract no resistance
    extract do capacitance
    extract do coupling
    # a port labelled on two separate pieces becomes two nets (vss, vss_uq0), not one
    extract unique
    extract all

    # Magic's merge (conservative or aggressive) writes the first finger's junction areas times M,
    # so every finger is written and rtwo.extracted joins them
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice -o $netlist

    if {![file exists $netlist]} {
        error "Magic wrote no $netlist"
    }
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
