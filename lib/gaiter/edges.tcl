namespace eval gaiter::edges {
    namespace export read_waveform edges count read_clock clock

    # The divider after out switches near half the rail, and a slow ramp of out must count once.
    variable band {0.35 0.65}

    # clk is judged once vdd has reached this share of its greatest value
    variable settled 0.95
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

# the columns of a file that ngspice writes with wr_singlescale,
# wr_vecnames and wrdata v(in) v(clk) v(vdd) supply, where supply is the
# current drawn from vdd in A, positive when the rail supplies it
proc gaiter::edges::read_clock {path} {
    Ready read_columns $path {time in clk vdd supply}
}

# The mean of values from one time to another, by the trapezoidal rule:
# the values are taken on straight lines between samples, so a window
# edge between two samples cuts a sample span where it lies.
proc gaiter::edges::Mean {times values from to} {
    set area 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set time0 [lindex $times $index-1]
        set time1 [lindex $times $index]
        if {$time0 >= $to} {
            break
        }
        if {$time1 <= $from || $time1 <= $time0} {
            continue
        }
        set value0 [lindex $values $index-1]
        set value1 [lindex $values $index]
        set left [expr {max($time0, $from)}]
        set right [expr {min($time1, $to)}]

        # on a straight line the mean is the value at the middle
        set middle [expr {$value0 + ($value1 - $value0) * (($left + $right) / 2.0 - $time0) / ($time1 - $time0)}]
        set area [expr {$area + ($right - $left) * $middle}]
    }
    expr {$area / ($to - $from)}
}

# The clock count of a run of the clock bench, as a dict of started,
# first_edge, errors, current and periods.
#
# The flicker periods run from one rise of in through its midpoint to the
# next, half-open, so that an edge exactly on a period start belongs to
# the period that starts there. Only full periods count: edges before the
# first start or after the last are in none. The edges of clk are its
# rises and falls with the dead band of edges, judged only from the first
# sample at which vdd reaches the settled share of its greatest value, so
# that clk following the rail up at power-up gives no edge. The 50 Hz
# clock gives one edge, a rise or a fall, in every flicker period.
#
# first_edge, in s from t = 0, is the first edge such that every full
# period from the one that holds it to the last full period of the run
# holds exactly one edge, and the next edge follows it within a quarter
# of a period of one period later. A false edge at power-up, a glitch, a
# missed or an extra edge, or a divider that wakes in either state can
# only make it later. A stray edge that lies alone in the period before
# the clock's real start is refused by the spacing, unless it falls at
# the clock's own phase, where it cannot be told from a clock edge.
# Where no edge is such, there is no start, started is 0, and first_edge
# is the time of the run's last sample.
#
# The window is the given number of periods from the first period that
# starts at or after from, in s, whatever the start. errors is the sum
# over its periods of |edges - 1|, and a run with no start has the number
# of periods as errors. current, in A, is the mean of supply over the
# window. A run that does not hold the whole window fails.
#
# periods lists {start count} for the periods of the window.
proc gaiter::edges::clock {waveform periods from} {
    variable settled
    if {![string is integer -strict $periods] || $periods < 1} {
        Fail "the window must hold at least one flicker period, not \"$periods\""
    }
    if {![regexp "^$gaiter::ready::decimal\$" $from] || $from < 0} {
        Fail "the window must start at a time of 0 s or more, not \"$from\""
    }

    # full periods
    set times [dict get $waveform time]
    set starts [gaiter::ready::periods $times [dict get $waveform in]]
    set full [expr {[llength $starts] - 1}]
    if {$full < 1} {
        set rises [expr {[llength $starts] == 1 ? "once" : "[llength $starts] times"}]
        Fail "in rises through its midpoint $rises, which bounds no full flicker period"
    }

    # edges once the rail has settled
    set supply [dict get $waveform vdd]
    set greatest [tcl::mathfunc::max {*}$supply]
    if {$greatest <= 0} {
        Fail "vdd never rises above 0 V"
    }
    set level [expr {$settled * $greatest}]
    set first_sample 0
    while {[lindex $supply $first_sample] < $level} {
        incr first_sample
    }
    set found [edges [lrange $times $first_sample end] [lrange [dict get $waveform clk] $first_sample end] \
        [lrange $supply $first_sample end]]
    set all [lsort -real [concat [dict get $found rises] [dict get $found falls]]]
    set held [gaiter::ready::tally $starts $all]

    # the start
    set period [expr {([lindex $starts end] - [lindex $starts 0]) / $full}]
    set first $full
    while {$first > 0 && [llength [lindex $held $first-1 1]] == 1} {
        incr first -1
    }
    # the next edge may lie in the partial period after the last full one
    set first_edge ""
    for {} {$first < $full} {incr first} {
        set edge [lindex $held $first 1 0]
        set next [lindex $all [lsearch -real -sorted -bisect $all $edge]+1]
        if {$next ne "" && abs($next - $edge - $period) <= $period / 4.0} {
            set first_edge $edge
            break
        }
    }
    set started [expr {$first_edge ne ""}]
    if {!$started} {
        set first_edge [lindex $times end]
    }

    # the window
    # A from given as a printed period start can lie a hair above the
    # start itself, so a thousandth of a period counts as on it.
    set window 0
    while {$window < $full && [lindex $starts $window] < $from - $period / 1000.0} {
        incr window
    }
    if {$window + $periods > $full} {
        set have [expr {$full - $window}]
        set noun [expr {$have == 1 ? "period" : "periods"}]
        Fail "the run holds $have full flicker $noun from [gaiter::ready::Milliseconds $from] ms, fewer than the window's $periods"
    }
    set result [dict create started $started first_edge $first_edge errors 0 periods {}]
    foreach entry [lrange $held $window [expr {$window + $periods - 1}]] {
        lassign $entry start edges
        dict incr result errors [expr {abs([llength $edges] - 1)}]
        dict lappend result periods [list $start [llength $edges]]
    }
    if {!$started} {
        dict set result errors $periods
    }
    dict set result current [Mean $times [dict get $waveform supply] \
        [lindex $starts $window] [lindex $starts [expr {$window + $periods}]]]
    return $result
}

package provide gaiter::edges 0.1
