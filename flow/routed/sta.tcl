set design envat_routed
set results $::env(ROUTED_RESULTS)
set envat_lib $::env(ROUTED_LIBERTY)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre

# the path reported: bus bit 0, a kit buffer driving rep_hvt_x8 then rep_lvt_x8
set from {a[0]}
set to {y[0]}
set through {first_0 second_0}

proc step {name body} {
    puts "sta: $name"
    if {[catch {uplevel 1 $body} message]} {
        puts "sta: $name failed: $message"
        exit 1
    }
}

step inputs {
    foreach path [list $results/$design.odb $envat_lib $kit_lib $rules] {
        if {![file readable $path]} {
            error "missing input $path"
        }
    }
}

step read {
    read_db $results/$design.odb
    read_liberty $kit_lib
    read_liberty $envat_lib
}

# OpenRCX on the detailed routes, read back as SPEF so that the timer uses it
step parasitics {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $results/$design.spef
    read_spef $results/$design.spef
}

# The block has no clock, so the path is reported unconstrained, from a driven input to the far output.
step path {
    set_input_transition 0.1 [get_ports $from]
    set_load 0.01 [get_ports $to]
    set paths [find_timing_paths -from [get_ports $from] -to [get_ports $to] -unconstrained -group_path_count 1]
    if {[llength $paths] != 1} {
        error "no path from $from to $to"
    }
    set rows {}
    set arrival 0.0
    foreach point [get_property [lindex $paths 0] points] {
        set pin [get_property $point pin]
        set name [get_full_name $pin]
        set time [get_property $point arrival]
        lappend rows [list $name [format %.1f [expr {1000.0 * $time}]]]
        set arrival $time
    }
    foreach inst $through {
        foreach pin [list $inst/A $inst/Y] {
            if {[lsearch -exact -index 0 $rows $pin] < 0} {
                error "the path from $from to $to does not pass $pin"
            }
        }
    }

    report_checks -from [get_ports $from] -to [get_ports $to] -unconstrained -fields {slew cap} -digits 3

    set figures [open $results/$design.sta.md w]
    puts $figures "| pin | arrival (ps) |"
    puts $figures "|---|---|"
    foreach row $rows {
        puts $figures "| [join $row { | }] |"
    }
    close $figures
    puts "sta: $from to $to [format %.1f [expr {1000.0 * $arrival}]] ps"
}

puts "sta: done"
