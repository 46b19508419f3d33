source -encoding utf-8 [file join [file dirname [file normalize [info script]]] lpf.tcl]
foreach part {ready edges} {
    source -encoding utf-8 [file join [file dirname [file dirname [file normalize [info script]]]] lib gaiter $part.tcl]
}

namespace eval divider {
    variable schematic xschem/flicker_divider.sch
    variable bench benches/divider.sp
    variable schmitt_netlist build/netlist/flicker_schmitt.spice
    variable record build/gaiter/divider.prediction
    variable scratch build/gaiter/divider

    # Every device has one length. The pfets are twice as wide as the
    # nfets, whose mobility is higher.
    variable names {
        invert buffer master_pass master_forward master_keep master_hold
        slave_pass slave_forward slave_keep slave_hold
    }
    variable widths {n 0.42 p 0.84}
    variable lengths {0.15 0.5 1 2}

    # The leakage at the shortest length comes close to the divider's
    # whole budget at ff_hot, and it grows steeply with temperature, so
    # the rule holds a tenth of the budget.
    variable budget_na 20
    variable share 0.1
    variable current_corner ff_hot
    variable toggle_corner ss_cold

    # the counted window, eight clock cycles from the bench's first periods
    variable periods 16
    variable from 0.005

    variable factor 1.5
}

proc divider::sizes {length} {
    variable names
    variable widths
    set sizes [dict create]
    foreach name $names {
        foreach side {n p} {
            dict set sizes ${name}_$side [dict create W [dict get $widths $side] L $length nf 1]
        }
    }
    return $sizes
}

# the cell with the sizes of a length, netlisted in the scratch folder
proc divider::netlist {length} {
    variable schematic
    variable scratch
    file mkdir $scratch
    set copy [file join $scratch [file tail $schematic]]
    file copy -force $schematic $copy
    gaiter::xschem::write_sizes $copy [sizes $length]
    gaiter::xschem::netlist $copy $scratch
}

# The bench at a corner on a netlist of the divider, with the waveform
# written into the scratch folder and counted there. Returns the edge
# errors, the first edge in s, the mean current over the window in nA
# and the quiet current that the deck prints.
proc divider::bench_run {datasheet netlist corner name} {
    variable bench
    variable schmitt_netlist
    variable scratch
    variable periods
    variable from

    if {![file readable $schmitt_netlist]} {
        error "$schmitt_netlist: no netlist of the Schmitt trigger; run make netlist"
    }
    file mkdir $scratch
    set waveform [file normalize [file join $scratch $name.txt]]
    file delete -force $waveform

    set lines [split [gaiter::files::read_text $bench] \n]
    set body [join [lrange $lines 1 end] \n]
    set body [regsub -line {^\.end\s*$} $body ""]
    if {![regsub -line {^wrdata clock\.txt } $body "wrdata $waveform " body]} {
        error "$bench: no line wrdata clock.txt"
    }
    set vdd [dict get [lpf::corner $corner] vdd]
    set text [join [list [lindex $lines 0] [lpf::header $datasheet $corner] ".param vdd=$vdd" \
        ".include [file normalize $schmitt_netlist]" ".include [file normalize $netlist]" $body .end] \n]
    set figures [gaiter::ngspice::run $text -name $name -expect quiet_na]

    set count [gaiter::edges::clock [gaiter::edges::read_clock $waveform] $periods $from]
    dict create errors [dict get $count errors] first_edge [dict get $count first_edge] \
        current_na [expr {[dict get $count current] * 1e9}] quiet_na [dict get $figures quiet_na]
}

# Mean current with an ideal clock of 1 ns edges in place of the Schmitt
# trigger, over two clock periods after the first. It leaves out the
# crowbar current of the first inverter on the real edge, which the bench
# adds.
proc divider::ideal_current {datasheet netlist corner} {
    set vdd [dict get [lpf::corner $corner] vdd]
    set body [join [list \
        "vdd vdd 0 dc {vdd}" \
        "vclk clk 0 pulse(0 {vdd} 5m 1n 1n 5m 10m)" \
        "xdut clk q qb vdd 0 flicker_divider" \
        ".control" "tran 10u 30m 0 1u" \
        "meas tran supply_a avg i(vdd) from=10m to=30m" \
        "let ideal_na = -supply_a * 1e9" "print ideal_na" ".endc"] \n]
    set text [join [list "flicker_divider current on an ideal clock at $corner" [lpf::header $datasheet $corner] \
        ".option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-16 chgtol=1e-17" \
        ".param vdd=$vdd" ".include [file normalize $netlist]" $body .end] \n]
    dict get [gaiter::ngspice::run $text -name divider-ideal-$corner -expect ideal_na] ideal_na
}

proc divider::design {datasheet} {
    variable scratch
    variable lengths
    variable budget_na
    variable share
    variable current_corner
    variable toggle_corner

    set runs_before [gaiter::ngspice::count]
    file delete -force $scratch

    # the shortest length within the share that toggles at the slow corner
    set tried {}
    set chosen ""
    set limit [expr {$budget_na * $share}]
    foreach length $lengths {
        set netlist [netlist $length]
        set hot [bench_run $datasheet $netlist $current_corner divider-$current_corner-$length]
        set entry [dict create length $length current_na [dict get $hot current_na] errors [dict get $hot errors]]
        if {[dict get $hot current_na] <= $limit && [dict get $hot errors] == 0} {
            set cold [bench_run $datasheet $netlist $toggle_corner divider-$toggle_corner-$length]
            dict set entry cold_errors [dict get $cold errors]
            if {[dict get $cold errors] == 0} {
                lappend tried $entry
                set chosen $length
                break
            }
        }
        lappend tried $entry
    }
    if {$chosen eq ""} {
        error [format "no length of %s um toggles at %s and %s with a mean current within %g nA at %s" \
            [join $lengths ", "] $current_corner $toggle_corner $limit $current_corner]
    }

    set predicted [ideal_current $datasheet [netlist $chosen] tt]
    dict create length $chosen tried $tried current_na $predicted \
        runs [expr {[gaiter::ngspice::count] - $runs_before}]
}

proc divider::report {result} {
    set lines {}
    foreach entry [dict get $result tried] {
        set line [format "L = %g um: %.4g nA and %d edge errors at %s" [dict get $entry length] \
            [dict get $entry current_na] [dict get $entry errors] $::divider::current_corner]
        if {[dict exists $entry cold_errors]} {
            append line [format ", %d edge errors at %s" [dict get $entry cold_errors] $::divider::toggle_corner]
        }
        lappend lines $line
    }
    lappend lines [format "length %g um" [dict get $result length]]
    lappend lines [format "predicted current_na = %.4g at tt" [dict get $result current_na]]
    lappend lines "ngspice runs: [dict get $result runs]"
    join $lines \n
}

proc divider::predict {datasheet} {
    report [design $datasheet]
}

proc divider::size {datasheet} {
    variable schematic
    variable record
    set result [design $datasheet]
    set sizes [sizes [dict get $result length]]
    lpf::check_area flicker_divider [lpf::device_area [lpf::drawn_sizes $schematic $sizes]]
    gaiter::xschem::write_sizes $schematic $sizes
    lpf::save_record $record $result
    report $result
}

proc divider::read_record {} {
    variable record
    variable lengths
    set result [lpf::load_record $record {length current_na}]
    if {[dict get $result length] ni $lengths} {
        error "$record: the length [dict get $result length] is none of the rule's [join $lengths {, }] um"
    }
    set current [dict get $result current_na]
    if {![string is double -strict $current] || !($current > 0 && $current < Inf)} {
        error "$record: the predicted current \"$current\" is not a positive number"
    }
    return $result
}

# where the netlist's sizes differ from the rule's, as after a size
# without make netlist
proc divider::netlist_misses {netlist sizes} {
    set text [gaiter::files::read_text $netlist]
    set misses {}
    dict for {instance size} $sizes {
        if {![regexp -line -nocase "^x$instance .*\\mL=(\\S+) W=(\\S+) " $text -> length width]} {
            lappend misses "$netlist: no x$instance with L and W"
            continue
        }
        foreach key {L W} value [list $length $width] {
            if {$value != [dict get $size $key]} {
                lappend misses "$netlist: x$instance $key is $value, the sizing chose [dict get $size $key]"
            }
        }
    }
    return $misses
}

proc divider::check {datasheet} {
    variable schematic
    variable factor
    set result [read_record]
    set misses [lpf::drawn_misses $schematic [sizes [dict get $result length]]]
    if {[llength $misses]} {
        error [join $misses \n]
    }

    set netlist build/netlist/flicker_divider.spice
    if {![file readable $netlist]} {
        error "$netlist: no netlist; run make netlist"
    }
    set misses [netlist_misses $netlist [sizes [dict get $result length]]]
    if {[llength $misses]} {
        error [join $misses \n]
    }
    set figures [bench_run $datasheet $netlist tt check-divider]
    set predicted [dict get $result current_na]
    set simulated [dict get $figures current_na]
    set line [format "current_na predicted %.4g, bench %.4g" $predicted $simulated]
    if {![lpf::within_factor $predicted $simulated $factor]} {
        error "$line\ncurrent_na: predicted $predicted nA and bench $simulated nA differ by more than $factor times"
    }
    if {[dict get $figures errors] != 0} {
        error "$line\nthe bench at tt counted [dict get $figures errors] edge errors"
    }
    return $line
}
