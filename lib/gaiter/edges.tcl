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
    Ready read_columns $path {time in out vdd}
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
