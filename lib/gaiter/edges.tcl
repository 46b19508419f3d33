namespace eval gaiter::edges {
    namespace export read_waveform edges count

    # The divider after out switches near half the rail, and a slow ramp of out must count once.
    variable band {0.35 0.65}
}

proc gaiter::edges::Fail {message} {
    return -code error -errorcode {GAITER EDGES} $message
}

# a procedure of gaiter::ready, whose failure is given as one of these
proc gaiter::edges::Ready {name args} {
    if {[catch {gaiter::ready::$name {*}$args} result options]} {
        if {[dict get $options -errorcode] eq {GAITER READY}} {
            Fail $result
        }
        return -options $options $result
    }
    return $result
}

# the columns of a file that ngspice writes with wr_singlescale,
# wr_vecnames and wrdata v(in) v(out) v(vdd)
proc gaiter::edges::read_waveform {path} {
    set decimal $gaiter::ready::decimal

    set text [Ready Read $path]
    if {[string trim $text] eq ""} {
        Fail "$path: the file is empty"
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {time in out vdd}
    set named [expr {[llength $names] == [llength $columns]}]
    foreach name $names column $columns {
        if {$name ne $column && $name ne "v($column)"} {
            set named 0
        }
    }
    if {!$named} {
        Fail "$path: line 1: the header \"[join $names]\" does not name the four columns time, in, out and vdd"
    }

    # rows
    set row "^\\s*($decimal)\\s+$decimal\\s+$decimal\\s+$decimal\\s*\$"
    set times {}
    set inputs {}
    set outputs {}
    set supplies {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {![regexp $row $line -> field]} {
            Ready Row $path $line_number $line $columns
        }

        # scan reads 010 as ten, where expr would read it as octal
        lassign [scan $line %e%e%e%e] time input output supply
        if {max(abs($time), abs($input), abs($output), abs($supply)) == Inf} {
            Ready Row $path $line_number $line $columns
        }

        if {$line_number > 2 && $time < [lindex $times end]} {
            Fail "$path: line $line_number: the time goes backwards, from $previous to $field s"
        }
        set previous $field
        lappend times $time
        lappend inputs $input
        lappend outputs $output
        lappend supplies $supply
    }
    if {$line_number < 2} {
        Fail "$path: no rows after the header"
    }
    dict create time $times in $inputs out $outputs vdd $supplies
}

# Times of the rises and falls of out, with the dead band. out is high
# above the band's upper edge and low below its lower edge, both taken
# at the vdd of the same sample. An edge is dated where out crosses the
# edge of its new state. The state is unknown until out first leaves the
# band, and that first state is no edge.
proc gaiter::edges::edges {times out vdd} {
    variable band
    lassign $band low high

    set state unknown
    set found [dict create rises {} falls {}]
    for {set index 0} {$index < [llength $out]} {incr index} {
        set value [lindex $out $index]
        set supply [lindex $vdd $index]
        if {$value > $high * $supply} {
            set new high
        } elseif {$value < $low * $supply} {
            set new low
        } else {
            continue
        }

        # edge of the new state between this sample and the one before
        if {$state ne "unknown" && $new ne $state} {
            set edge [expr {$new eq "high" ? $high : $low}]
            set before [expr {[lindex $out $index-1] - $edge * [lindex $vdd $index-1]}]
            set after [expr {$value - $edge * $supply}]
            dict lappend found [expr {$new eq "high" ? "rises" : "falls"}] \
                [gaiter::ready::Cross [lindex $times $index-1] $before [lindex $times $index] $after 0.0]
        }
        set state $new
    }
    return $found
}

# The rises and falls of out in each of the given number of full flicker
# periods, from the first period start at or after from seconds. Every
# period should hold one rise and one fall, and each rise or fall more or
# less is an error.
proc gaiter::edges::count {waveform from periods} {
    if {![string is integer -strict $periods] || $periods < 1} {
        Fail "the window must hold at least one flicker period, not \"$periods\""
    }

    # the window
    set times [dict get $waveform time]
    set starts [gaiter::ready::periods $times [dict get $waveform in]]
    set first 0
    while {$first < [llength $starts] && [lindex $starts $first] < $from} {
        incr first
    }
    set window [lrange $starts $first $first+$periods]
    if {[llength $window] <= $periods} {
        set full [expr {max(0, [llength $window] - 1)}]
        Fail "in rises through its midpoint [llength $window] times from [gaiter::ready::Milliseconds $from] ms, which bound $full full flicker periods, fewer than $periods"
    }

    # rises and falls in each period
    set found [edges $times [dict get $waveform out] [dict get $waveform vdd]]
    set result [dict create errors 0 rises 0 falls 0 periods {}]
    foreach rises [gaiter::ready::tally $window [dict get $found rises]] \
            falls [gaiter::ready::tally $window [dict get $found falls]] {
        lassign $rises start held
        set up [llength $held]
        set down [llength [lindex $falls 1]]
        dict incr result errors [expr {abs($up - 1) + abs($down - 1)}]
        dict incr result rises $up
        dict incr result falls $down
        dict lappend result periods [list $start $up $down]
    }
    return $result
}

package provide gaiter::edges 0.1
