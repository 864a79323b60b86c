crashbackups stop
if {[catch {
    drc off
    gds read $env(IMPLANT_EDGE_GDS)
    if {[cellname list exists $env(IMPLANT_EDGE_CELL)] eq 0} {
        error "$env(IMPLANT_EDGE_CELL) is not in $env(IMPLANT_EDGE_GDS)"
    }
    load $env(IMPLANT_EDGE_CELL)
    select top cell
    expand

    # full rules with euclidean corners, as signoff runs them
    units internal
    drc euclidean on
    drc style drc(full)
    puts "STYLE [drc list style]"

    # a marker lies beside its shape, so those of the outermost shapes fall outside the cell
    box grow center 10um
    drc check
    drc catchup

    units microns print
    foreach {why boxes} [drc listall why] {
        foreach box $boxes {
            puts "MARK $box $why"
        }
    }
} problem]} {
    puts "Error: $problem"
} else {
    puts "DRC DONE"
}
quit -noprompt
