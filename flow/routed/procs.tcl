proc microns {value} {
    return [format %.2f [expr {$value / double([[ord::get_db_block] getDbUnitsPerMicron])}]]
}

# row handling

proc rows_of {site} {
    set found {}
    foreach row [[ord::get_db_block] getRows] {
        if {[[$row getSite] getName] eq $site} {
            lappend found $row
        }
    }
    return $found
}

proc hide_rows {site} {
    set kept {}
    foreach row [rows_of $site] {
        lassign [$row getOrigin] x y
        lappend kept [list [$row getName] [$row getSite] $x $y [$row getOrient] \
            [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }
    return $kept
}

proc restore_rows {kept} {
    foreach spec $kept {
        odb::dbRow_create [ord::get_db_block] {*}$spec
    }
}

# The power grid is drawn from the unithd rows alone, so the outer rails of a double row are VGND only
# where it starts on an upright unithd row.
proc check_double_rows {} {
    set upright {}
    foreach row [rows_of unithd] {
        if {[$row getOrient] eq "R0"} {
            set box [$row getBBox]
            lappend upright [list [$box yMin] [$box xMin] [$box xMax]]
        }
    }
    set double [rows_of envat_dbl]
    if {![llength $double]} {
        error "no envat_dbl row"
    }
    set misplaced {}
    foreach row $double {
        set box [$row getBBox]
        set found 0
        foreach span $upright {
            lassign $span y left right
            if {$y == [$box yMin] && $left <= [$box xMin] && $right >= [$box xMax]} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend misplaced [list [$box yMin] [$box xMin] [$row getName]]
        }
    }
    if {[llength $misplaced]} {
        set names {}
        foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $misplaced]] {
            lappend names [lindex $entry 2]
        }
        error "double rows not on an upright unithd row: [join $names {, }]"
    }
    return [llength $double]
}

# taps

# LU.2 and LU.3 are measured from the contacts of a tap, which envat_tap holds in one column on its
# centre line, so every distance is taken from a tap's centre. A double row is tapped by its own
# taps only, so the reach must hold along each double row.
proc check_taps {tap reach} {
    set block [ord::get_db_block]
    set limit [expr {round($reach * [$block getDbUnitsPerMicron])}]
    set rows [rows_of envat_dbl]
    if {![llength $rows]} {
        error "no envat_dbl row to check the taps of"
    }
    foreach row $rows {
        set box [$row getBBox]
        set y [$box yMin]
        if {![info exists ends($y)]} {
            set ends($y) [list [$box xMin] [$box xMax]]
            set names($y) {}
            set centres($y) {}
        }
        lassign $ends($y) left right
        set ends($y) [list [expr {min($left, [$box xMin])}] [expr {max($right, [$box xMax])}]]
        lappend names($y) [$row getName]
    }
    foreach inst [$block getInsts] {
        set cell [$inst getBBox]
        if {[[$inst getMaster] getName] eq $tap && [info exists centres([$cell yMin])]} {
            lappend centres([$cell yMin]) [expr {([$cell xMin] + [$cell xMax]) / 2.0}]
        }
    }

    set farthest 0
    foreach y [lsort -integer [array names ends]] {
        set name [join $names($y) ", "]
        if {![llength $centres($y)]} {
            error "the double row $name has no $tap"
        }
        lassign $ends($y) left right
        set placed [lsort -real $centres($y)]
        set worst [expr {max([lindex $placed 0] - $left, $right - [lindex $placed end])}]
        foreach before [lrange $placed 0 end-1] after [lrange $placed 1 end] {
            set worst [expr {max($worst, ($after - $before) / 2.0)}]
        }
        if {$worst > $limit} {
            error "the double row $name has a point [microns $worst] um from the centre of its nearest $tap, beyond the reach of $reach um"
        }
        set farthest [expr {max($farthest, $worst)}]
    }
    return [microns $farthest]
}

# tapcell's checkerboard puts a tap every two distances along a row and starts every other row two
# distances in, so a row end can lie two distances and half a tap from a tap's centre.
proc tap_distance {tap reach} {
    set master [[ord::get_db] findMaster $tap]
    if {$master eq "NULL" || $master eq ""} {
        error "no master $tap"
    }
    set width [expr {[$master getWidth] / double([[ord::get_db_block] getDbUnitsPerMicron])}]
    return [expr {($reach - $width / 2) / 2}]
}

# fills

# filler_placement cannot put a double-height fill beside single-height cells, so the double rows are
# filled here, where no cell of either height covers them.
proc fill_double_rows {fills} {
    set block [ord::get_db_block]
    set masters {}
    foreach name $fills {
        set master [[ord::get_db] findMaster $name]
        if {$master eq "NULL" || $master eq ""} {
            error "no master $name"
        }
        lappend masters [list $master [expr {[$master getWidth] / [[$master getSite] getWidth]}]]
    }
    if {![llength $masters]} {
        error "no fill given"
    }
    set masters [lsort -integer -decreasing -index 1 $masters]
    set rows [rows_of envat_dbl]
    if {![llength $rows]} {
        error "no envat_dbl row to fill"
    }

    set count 0
    foreach row $rows {
        set box [$row getBBox]
        set spacing [$row getSpacing]
        set taken {}
        foreach inst [$block getInsts] {
            set cell [$inst getBBox]
            if {[$cell yMin] < [$box yMax] && [$cell yMax] > [$box yMin]
                && [$cell xMin] < [$box xMax] && [$cell xMax] > [$box xMin]} {
                lappend taken [list [$cell xMin] [$cell xMax]]
            }
        }
        set x [$box xMin]
        foreach span [concat [lsort -integer -index 0 $taken] [list [list [$box xMax] [$box xMax]]]] {
            lassign $span left right
            if {$x < $left && ($left - $x) % $spacing} {
                error "a gap of [microns [expr {$left - $x}]] um in [$row getName] is not a whole number of sites"
            }
            while {$x < $left} {
                set sites [expr {($left - $x) / $spacing}]
                set chosen {}
                foreach pair $masters {
                    if {[lindex $pair 1] <= $sites} {
                        set chosen $pair
                        break
                    }
                }
                if {![llength $chosen]} {
                    error "no fill of $sites [expr {$sites == 1 ? "site" : "sites"}] or fewer for [$row getName]"
                }
                lassign $chosen master width
                set inst [odb::dbInst_create $block $master "DOUBLE_FILL_[incr count]"]
                $inst setOrient [$row getOrient]
                $inst setLocation $x [$box yMin]
                $inst setPlacementStatus PLACED
                set x [expr {$x + $width * $spacing}]
            }
            set x [expr {max($x, $right)}]
        }
    }
    return $count
}
