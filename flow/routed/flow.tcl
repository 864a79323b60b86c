set design envat_routed
set netlist $::env(ROUTED_NETLIST)
set results $::env(ROUTED_RESULTS)
set views $::env(ROUTED_VIEWS)
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

set envat_cells {rep_hvt_x8 rep_lvt_x8 rep_mix30_x8 rep_svtup_x8 rep_svtdn_x8 envat_tap envat_tie envat_fill_1 envat_fill_2 envat_fill_4}
set envat_fills {envat_fill_4 envat_fill_2 envat_fill_1}
set kit_fills {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}

# LU.2 and LU.3 of the kit's Magic rules (SkyWater SKY130: Open Source rules and DRC, drc section,
# latch-up rules) flag diffusion more than 15 um from the centre of the nearest contact on a tap of its
# well or substrate.
set tap_reach 15.0

source [file join [file dirname [info script]] procs.tcl]

proc step {name body} {
    puts "flow: $name"
    set start [clock milliseconds]
    if {[catch {uplevel 1 $body} message]} {
        puts "flow: $name failed: $message"
        exit 1
    }
    puts "flow: $name took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
}

# The GDS is read only by the merge after the flow, and is looked for here so that a missing one
# stops the run before it starts.
step inputs {
    set lefs [list $kit/techlef/sky130_fd_sc_hd__nom.tlef $kit/lef/sky130_fd_sc_hd.lef $views/lef/envat_site.lef]
    set layouts [list $kit/gds/sky130_fd_sc_hd.gds]
    foreach cell $envat_cells {
        lappend lefs $views/lef/$cell.lef
        lappend layouts $views/gds/$cell.gds
    }
    foreach path [concat [list $netlist] $lefs $layouts] {
        if {![file readable $path]} {
            error "missing input $path"
        }
    }
}

step read {
    foreach path $lefs {
        read_lef $path
    }
    read_verilog $netlist
    link_design $design
}

# floorplan

step floorplan {
    initialize_floorplan -site unithd -additional_sites envat_dbl \
        -die_area {0 0 60.26 59.84} -core_area {5.52 5.44 54.74 54.4}
    make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
    make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
    make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
    make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
    make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
    puts "flow: [check_double_rows] double rows, each on an upright unithd row"
}

# pdngen takes a double row for one pair of rails and would put VPWR on the outer rails of double
# cells, so the double rows are hidden while it runs.
step power {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND
    define_pdn_grid -name grid -voltage_domains CORE -pins met4
    add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
    add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57 -extend_to_boundary
    add_pdn_connect -grid grid -layers {met1 met4}
    set double [hide_rows envat_dbl]
    pdngen
    restore_rows $double
}

# Taps go in before placement and only into double rows. A kit tap in a unithd row would land on an
# envat_tap, because both kinds of row cover the same area. The kit's flow gives tapcell 14 um and
# leans on the taps of the neighbouring rows, with which each row shares its n-well and its substrate.
# A double row shares its n-well with no other row, so tapcell is given a distance that keeps the reach
# within each double row, and the reach is checked afterwards.
step taps {
    set single [hide_rows unithd]
    tapcell -tapcell_master envat_tap -distance [tap_distance envat_tap $tap_reach]
    restore_rows $single
    puts "flow: farthest point from a tap [check_taps envat_tap $tap_reach] um"
}

step global_placement {
    global_placement -skip_io -density 0.5
}

step pins {
    place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 6 -min_distance 2
}

step detailed_placement {
    detailed_placement
    check_placement -verbose
}

# detailed_placement runs again so that its copy of the block holds the new fills, which
# filler_placement would otherwise cover.
step fillers {
    puts "flow: [fill_double_rows $envat_fills] Envat fills"
    detailed_placement
    filler_placement $kit_fills
    global_connect
    check_placement -verbose
}

step global_route {
    set_routing_layers -signal met1-met4
    global_route
}

step detailed_route {
    detailed_route -output_drc $results/drt.rpt
}

step write {
    write_db $results/$design.odb
    write_def $results/$design.def
}

# figures

proc table {heading rows} {
    set text "\n| [join $heading { | }] |\n|[string repeat {---|} [llength $heading]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

step report {
    set block [ord::get_db_block]
    set die [$block getDieArea]
    set core [$block getCoreArea]
    set sizes {}
    foreach {name box} [list die $die core $core] {
        lappend sizes [list $name "[microns [$box dx]] x [microns [$box dy]]"]
    }

    foreach row [$block getRows] {
        set site [[$row getSite] getName]
        dict lappend heights $site [lindex [$row getOrigin] 1]
        dict incr segments $site
    }
    set rows {}
    dict for {site ys} $heights {
        lappend rows [list $site [llength [lsort -unique $ys]] [dict get $segments $site]]
    }

    set area 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        dict incr counts [$master getName]
        if {![regexp {fill} [$master getName]]} {
            set area [expr {$area + [$master getWidth] * double([$master getHeight])}]
        }
    }
    set cells {}
    foreach name [lsort [dict keys $counts]] {
        lappend cells [list $name [dict get $counts $name]]
    }
    set utilisation [format %.1f [expr {100.0 * $area / ([$core dx] * double([$core dy]))}]]

    set markers [open $results/drt.rpt]
    set text [string trim [read $markers]]
    close $markers
    set violations [llength [regexp -all -inline -line {^violation type} $text]]
    if {$violations == 0 && $text ne ""} {
        error "$results/drt.rpt holds no violation that can be counted"
    }

    set figures [open $results/$design.md w]
    puts -nonewline $figures [table {area {size (um)}} $sizes]
    puts -nonewline $figures [table {site rows segments} $rows]
    puts -nonewline $figures [table {cell instances} $cells]
    puts -nonewline $figures [table {figure value} [list \
        [list "utilisation without fills (%)" $utilisation] \
        [list "detailed-route violations" $violations]]]
    close $figures
}

puts "flow: done"
