namespace eval gaiter::limits {}

# The CACE figure of a locked row: BENCH.NAME is the spec NAME of an ngspice
# parameter, and CELL.area_um2 the area of a magic_area parameter.
proc gaiter::limits::figure {row} {
    set figure [dict get $row figure]
    if {![regexp {^([A-Za-z_]\w*)\.([A-Za-z_]\w*)$} $figure -> owner name]} {
        error "row [dict get $row name]: figure '$figure' is not BENCH.NAME"
    }
    if {$name eq "area_um2"} {
        return area
    }
    return $name
}

proc gaiter::limits::datasheet_limit {parameter figure which} {
    if {![dict exists $parameter spec $figure $which]} {
        return ""
    }
    set limit [dict get $parameter spec $figure $which]
    if {[dict exists $limit value]} {
        set limit [dict get $limit value]
    }
    if {$limit eq "any"} {
        return ""
    }
    return $limit
}

# Differences between a datasheet and the locked rows it holds: every row
# whose cell is not one of others. An empty list means they agree.
proc gaiter::limits::compare {datasheet limits others} {
    set differences {}
    set parameters [dict get $datasheet parameters]
    set held {}
    foreach row [dict get $limits spec] {
        set name [dict get $row name]
        if {[dict exists $row cell] && [dict get $row cell] in $others} {
            continue
        }
        lappend held $name
        if {![dict exists $parameters $name]} {
            lappend differences "row $name is not in the datasheet"
            continue
        }
        set figure [figure $row]
        set parameter [dict get $parameters $name]
        if {![dict exists $parameter spec $figure]} {
            lappend differences "row $name: the datasheet has no spec $figure"
            continue
        }
        foreach {key which} {min minimum max maximum} {
            set locked [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
            set given [datasheet_limit $parameter $figure $which]
            if {$locked eq "" && $given eq ""} {
                continue
            }
            if {$locked eq "" || $given eq ""
                    || ![string is double -strict $given] || $given != $locked} {
                lappend differences "row $name: $which is [expr {$locked eq {} ? {absent} : $locked}] in the limits and [expr {$given eq {} ? {absent} : $given}] in the datasheet"
            }
        }
    }

    # a limit in the datasheet that no row holds
    dict for {name parameter} $parameters {
        if {$name in $held || ![dict exists $parameter spec]} {
            continue
        }
        dict for {figure limits} [dict get $parameter spec] {
            foreach which {minimum maximum} {
                if {[datasheet_limit $parameter $figure $which] ne ""} {
                    lappend differences "parameter $name: $figure has a $which that no locked row holds"
                }
            }
        }
    }
    return $differences
}
