foreach name {ROUTED_PROCS ROUTED_VIEWS ROUTED_CASE PDK_ROOT} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set lefs [list $kit/techlef/sky130_fd_sc_hd__nom.tlef $kit/lef/sky130_fd_sc_hd.lef \
    $::env(ROUTED_VIEWS)/lef/envat_site.lef]
foreach cell {envat_tap envat_fill_1 envat_fill_2 envat_fill_4} {
    lappend lefs $::env(ROUTED_VIEWS)/lef/$cell.lef
}
foreach path [concat [list $::env(ROUTED_PROCS) $::env(ROUTED_CASE)] $lefs] {
    if {![file readable $path]} {
        error "missing input $path"
    }
}

source $::env(ROUTED_PROCS)
foreach path $lefs {
    read_lef $path
}
read_verilog $::env(ROUTED_CASE)
link_design routed_empty

set block [ord::get_db_block]
set site [expr {round(0.46 * [$block getDbUnitsPerMicron])}]
set height [expr {round(2.72 * [$block getDbUnitsPerMicron])}]
set failed 0
set count 0

# case harness

proc passes {name script expected} {
    global failed count
    incr count
    if {[catch {uplevel #0 $script} result]} {
        puts "routed_procs: failed: $name: refused: $result"
        incr failed
    } elseif {$result ne $expected} {
        puts "routed_procs: failed: $name: gave $result, not $expected"
        incr failed
    } else {
        puts "routed_procs: $name: $result"
    }
}

proc refused {name script named} {
    global failed count
    incr count
    if {![catch {uplevel #0 $script} result]} {
        puts "routed_procs: failed: $name: passed with $result"
        incr failed
    } elseif {[string first $named $result] < 0} {
        puts "routed_procs: failed: $name: refused without naming $named: $result"
        incr failed
    } else {
        puts "routed_procs: $name: refused: $result"
    }
}

# block building, in sites and unithd row heights

proc clear {} {
    global block
    foreach inst [$block getInsts] {
        odb::dbInst_destroy $inst
    }
    foreach row [$block getRows] {
        odb::dbRow_destroy $row
    }
}

proc row {name kind level sites {orient R0}} {
    global block site height
    foreach library [[ord::get_db] getLibs] {
        set found [$library findSite $kind]
        if {$found ne "NULL"} {
            odb::dbRow_create $block $name $found 0 [expr {$level * $height}] $orient HORIZONTAL $sites $site
            return
        }
    }
    error "no site $kind"
}

proc place {master level at} {
    global block site height
    set inst [odb::dbInst_create $block [[ord::get_db] findMaster $master] "${master}_${level}_$at"]
    $inst setLocation [expr {$at * $site}] [expr {$level * $height}]
    $inst setPlacementStatus PLACED
}

proc taps {level sites} {
    foreach at $sites {
        place envat_tap $level $at
    }
}

proc fills {} {
    global block site
    set found {}
    foreach inst [$block getInsts] {
        set name [[$inst getMaster] getName]
        if {[string match envat_fill_* $name]} {
            lappend found [list $name [expr {[lindex [$inst getLocation] 0] / $site}]]
        }
    }
    return [lsort -integer -index 1 $found]
}

# check_taps: distances from tap centres, sites of 0.46 um

clear
row ROW_A envat_dbl 0 40
taps 0 {2 30 37}
passes "taps, longer gap first" {check_taps envat_tap 15.0} 6.44

clear
row ROW_A envat_dbl 0 40
taps 0 {37 9 2}
passes "taps, longer gap last" {check_taps envat_tap 15.0} 6.44

clear
row ROW_A envat_dbl 0 40
taps 0 {20 25}
passes "taps, left end farther" {check_taps envat_tap 15.0} 9.43

clear
row ROW_A envat_dbl 0 40
taps 0 {14 19}
passes "taps, right end farther" {check_taps envat_tap 15.0} 9.43

clear
row ROW_A envat_dbl 0 40
row ROW_B envat_dbl 2 40
taps 0 {20 25}
taps 2 {2 30 37}
passes "taps, lower row farther" {check_taps envat_tap 15.0} 9.43

clear
row ROW_A envat_dbl 0 40
row ROW_B envat_dbl 2 40
taps 0 {2 30 37}
taps 2 {20 25}
passes "taps, upper row farther" {check_taps envat_tap 15.0} 9.43

clear
row ROW_AT envat_dbl 0 66
taps 0 {0 65}
passes "taps, a gap at the reach" {check_taps envat_tap 14.95} 14.95
passes "taps, a gap within the flow's reach" {check_taps envat_tap 15.0} 14.95

clear
row ROW_A envat_dbl 0 40
row ROW_PAST envat_dbl 2 67
taps 0 {20}
taps 2 {0 66}
refused "taps, a gap just past the reach" {check_taps envat_tap 15.0} "ROW_PAST has a point 15.18 um"

clear
row ROW_LEFT envat_dbl 0 34
taps 0 {33}
refused "taps, the left end past the reach" {check_taps envat_tap 15.0} "ROW_LEFT has a point 15.41 um"

clear
row ROW_RIGHT envat_dbl 0 34
taps 0 {0}
refused "taps, the right end past the reach" {check_taps envat_tap 15.0} "ROW_RIGHT has a point 15.41 um"

clear
row ROW_A envat_dbl 0 40
row ROW_BARE envat_dbl 2 40
taps 0 {20}
refused "taps, a row without a tap" {check_taps envat_tap 15.0} "ROW_BARE has no envat_tap"

clear
row ROW_SINGLE unithd 0 40
refused "taps, no double row" {check_taps envat_tap 15.0} "no envat_dbl row"

# tap_distance and tapcell, on the flow's floorplan

passes "tap distance of envat_tap" {tap_distance envat_tap 15.0} 7.385
refused "tap distance of an unknown tap" {tap_distance envat_tap_2 15.0} "no master envat_tap_2"

proc tapped {distance} {
    clear
    initialize_floorplan -site unithd -additional_sites envat_dbl -die_area {0 0 60.26 59.84} \
        -core_area {5.52 5.44 54.74 54.4}
    set single [hide_rows unithd]
    tapcell -tapcell_master envat_tap -distance $distance
    restore_rows $single
    return [check_taps envat_tap 15.0]
}

passes "tapcell, the derived distance" {tapped [tap_distance envat_tap 15.0]} 14.95

# two distances of exactly 33 sites put the first tap of every other row 15.18 um in
refused "tapcell, a distance of 16.5 sites" {tapped 7.59} "has a point 15.41 um"

# fill_double_rows

clear
row ROW_F envat_dbl 0 12
taps 0 {0 8}
passes "fills, listed widest first" {
    list [fill_double_rows {envat_fill_4 envat_fill_2 envat_fill_1}] [fills]
} {5 {{envat_fill_4 1} {envat_fill_2 5} {envat_fill_1 7} {envat_fill_2 9} {envat_fill_1 11}}}

clear
row ROW_F envat_dbl 0 12
taps 0 {8 0}
passes "fills, listed narrowest first" {
    list [fill_double_rows {envat_fill_1 envat_fill_2 envat_fill_4}] [fills]
} {5 {{envat_fill_4 1} {envat_fill_2 5} {envat_fill_1 7} {envat_fill_2 9} {envat_fill_1 11}}}

clear
row ROW_F envat_dbl 0 16
taps 0 {0}
place sky130_fd_sc_hd__buf_4 1 4
passes "fills, a kit cell in the upper half" {
    list [fill_double_rows {envat_fill_4 envat_fill_2 envat_fill_1}] [fills]
} {4 {{envat_fill_2 1} {envat_fill_1 3} {envat_fill_4 10} {envat_fill_2 14}}}

clear
row ROW_F envat_dbl 0 4
taps 0 {0}
refused "fills, a gap no fill takes" {fill_double_rows {envat_fill_4 envat_fill_2}} \
    "no fill of 1 site or fewer for ROW_F"

clear
row ROW_F envat_dbl 0 12
taps 0 {0}
set inst [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__buf_4] off_grid]
$inst setLocation [expr {4 * $site + $site / 2}] 0
$inst setPlacementStatus PLACED
refused "fills, a gap of part of a site" {fill_double_rows {envat_fill_4 envat_fill_2 envat_fill_1}} \
    "gap of 1.61 um in ROW_F is not a whole number of sites"

clear
row ROW_F envat_dbl 0 12
refused "fills, an unknown fill" {fill_double_rows {envat_fill_4 envat_fill_3}} "no master envat_fill_3"

clear
row ROW_SINGLE unithd 0 12
refused "fills, no double row" {fill_double_rows {envat_fill_4 envat_fill_2 envat_fill_1}} "no envat_dbl row"

# check_double_rows

clear
initialize_floorplan -site unithd -additional_sites envat_dbl -die_area {0 0 30 40} -core_area {5.52 5.44 24.84 30}
passes "double rows, as the flow makes them" {check_double_rows} 4

# initialize_floorplan moves both kinds of row with the core origin
clear
initialize_floorplan -site unithd -additional_sites envat_dbl -die_area {0 0 30 40} -core_area {5.52 8.16 24.84 30}
passes "double rows, core one unithd row higher" {check_double_rows} 4

clear
initialize_floorplan -site unithd -additional_sites envat_dbl -flip_sites unithd \
    -die_area {0 0 30 40} -core_area {5.52 5.44 24.84 30}
refused "double rows, unithd rows flipped" {check_double_rows} "unithd row: ROW_0, ROW_1, ROW_2, ROW_3"

clear
foreach level {2 3 4 5 6 7 8 9} {
    row UNITHD_$level unithd $level 42 [expr {$level % 2 ? "MX" : "R0"}]
}
foreach level {3 5 7} {
    row DOUBLE_$level envat_dbl $level 42 [expr {$level % 4 == 3 ? "R0" : "MX"}]
}
refused "double rows, one unithd row above the core origin" {check_double_rows} \
    "double rows not on an upright unithd row: DOUBLE_3, DOUBLE_5, DOUBLE_7"

clear
row UNITHD_0 unithd 0 42
row UNITHD_1 unithd 1 42 MX
row DOUBLE_0 envat_dbl 0 43
refused "double rows, wider than their unithd row" {check_double_rows} "unithd row: DOUBLE_0"

clear
initialize_floorplan -site unithd -die_area {0 0 30 40} -core_area {5.52 5.44 24.84 30}
refused "double rows, none" {check_double_rows} "no envat_dbl row"

if {$failed} {
    puts "routed_procs: $failed of $count cases failed"
    exit 1
}
puts "routed_procs: $count cases"
