source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval gaiter::ready {
    namespace export read_columns read_waveform periods changes tally count ready_time

    # Half the least hysteresis (5 mV) of the comparator that follows the
    # filters, so that a difference that only wiggles inside the band, as
    # when the two outputs are joined by a switch, is not counted as a
    # change of sign.
    variable band_edge 2.5e-3

    # a number as ngspice writes it, or as written by hand
    variable decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # least period starts in a run, and least settled periods at its end
    variable least_starts 3
    variable least_stretch 3
}

proc gaiter::ready::Fail {message} {
    return -code error -errorcode {GAITER READY} $message
}

# a run whose difference has not settled by its end
proc gaiter::ready::Unsettled {message} {
    return -code error -errorcode {GAITER READY UNSETTLED} $message
}

# the fault of a row that is not one finite number a column
proc gaiter::ready::Row {path line_number line columns} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $columns]} {
        Fail "$path: line $line_number: [llength $fields] fields, not [llength $columns]"
    }
    foreach field $fields column $columns {
        if {![gaiter::files::is_number $field] || abs([scan $field %e]) == Inf} {
            Fail "$path: line $line_number: $column \"$field\" is not a number"
        }
    }
    Fail "$path: line $line_number: \"$line\" cannot be read"
}

# the time at which a straight line between two samples meets the level
proc gaiter::ready::Cross {time0 value0 time1 value1 level} {
    expr {$time0 + ($time1 - $time0) * ($level - $value0) / double($value1 - $value0)}
}

proc gaiter::ready::Milliseconds {seconds} {
    format %.4f [expr {$seconds * 1e3}]
}

# The columns of a file that ngspice writes with wr_singlescale and
# wr_vecnames, as a dict from each column's name to its values. The
# first column is the time, and the header may name a column NAME or
# v(NAME).
proc gaiter::ready::read_columns {path columns} {
    variable decimal

    set text [gaiter::files::read_text $path]
    if {[string trim $text] eq ""} {
        Fail "$path: the file is empty"
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set named [expr {[llength $names] == [llength $columns]}]
    foreach name $names column $columns {
        if {$name ne $column && $name ne "v($column)"} {
            set named 0
        }
    }
    if {!$named} {
        set count [lindex {zero one two three four five six seven eight nine} [llength $columns]]
        Fail "$path: line 1: the header \"[join $names]\" does not name the $count columns [join [lrange $columns 0 end-1] {, }] and [lindex $columns end]"
    }

    # rows
    set row "^\\s*($decimal)[string repeat "\\s+$decimal" [expr {[llength $columns] - 1}]]\\s*\$"
    set format [string repeat %e [llength $columns]]
    set time_column [lindex $columns 0]
    foreach column $columns {
        set values($column) {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {![regexp $row $line -> field]} {
            Row $path $line_number $line $columns
        }

        # scan reads 010 as ten, where expr would read it as octal
        set numbers [scan $line $format]
        if {[tcl::mathfunc::max {*}[lmap number $numbers {expr {abs($number)}}]] == Inf} {
            Row $path $line_number $line $columns
        }

        if {$line_number > 2 && [lindex $numbers 0] < [lindex $values($time_column) end]} {
            Fail "$path: line $line_number: the time goes backwards, from $previous to $field s"
        }
        set previous $field
        foreach column $columns number $numbers {
            lappend values($column) $number
        }
    }
    if {$line_number < 2} {
        Fail "$path: no rows after the header"
    }
    set result [dict create]
    foreach column $columns {
        dict set result $column $values($column)
    }
    return $result
}

# the columns of a file that ngspice writes with wrdata v(in) v(fast) v(slow)
proc gaiter::ready::read_waveform {path} {
    read_columns $path {time in fast slow}
}

# starts of the flicker periods, where the input rises through its midpoint
proc gaiter::ready::periods {times input} {
    set middle [expr {([tcl::mathfunc::max {*}$input] + [tcl::mathfunc::min {*}$input]) / 2.0}]
    set starts {}
    for {set index 1} {$index < [llength $input]} {incr index} {
        set before [lindex $input $index-1]
        set after [lindex $input $index]
        if {$before < $middle && $after >= $middle} {
            lappend starts [Cross [lindex $times $index-1] $before [lindex $times $index] $after $middle]
        }
    }
    return $starts
}

# Times of the changes of sign of the difference, with the dead band. A
# change is dated where the difference leaves the band on its new side,
# as a comparator with this hysteresis would see it. Dated at the zero
# crossing, a difference that lingers near zero while the outputs are
# joined gave a change before the release.
proc gaiter::ready::changes {times difference} {
    variable band_edge

    set side 0
    set changes {}
    for {set index 0} {$index < [llength $difference]} {incr index} {
        set value [lindex $difference $index]
        if {$value >= $band_edge} {
            set new 1
        } elseif {$value <= -$band_edge} {
            set new -1
        } else {
            continue
        }

        # band edge between this sample and the one before
        if {$side == -$new} {
            set edge [expr {$new * $band_edge}]
            lappend changes [Cross [lindex $times $index-1] [lindex $difference $index-1] \
                [lindex $times $index] $value $edge]
        }
        set side $new
    }
    return $changes
}

# the changes in each full period, as a list of {start {change ...}}
proc gaiter::ready::tally {starts changes} {
    set periods {}
    set index 0
    foreach start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        while {$index < [llength $changes] && [lindex $changes $index] < $start} {
            incr index
        }
        set held {}
        while {$index < [llength $changes] && [lindex $changes $index] < $end} {
            lappend held [lindex $changes $index]
            incr index
        }
        lappend periods [list $start $held]
    }
    return $periods
}

# the changes of sign in each full flicker period of a waveform
proc gaiter::ready::count {waveform} {
    variable least_starts

    set times [dict get $waveform time]
    set starts [periods $times [dict get $waveform in]]
    if {[llength $starts] < $least_starts} {
        Fail "in rises through its midpoint [llength $starts] times, fewer than $least_starts, so there are too few flicker periods"
    }
    set difference [lmap fast [dict get $waveform fast] slow [dict get $waveform slow] {
        expr {$fast - $slow}
    }]
    tally $starts [changes $times $difference]
}

# t_ready in seconds
proc gaiter::ready::ready_time {waveform} {
    variable least_stretch

    set periods [count $waveform]

    # the final stretch
    lassign [lindex $periods end] start held
    if {[llength $held] != 2} {
        Unsettled "the difference does not settle: the last full period, from [Milliseconds $start] ms, holds [llength $held] sign changes, not 2"
    }
    set first [llength $periods]
    while {$first > 0 && [llength [lindex $periods $first-1 1]] == 2} {
        incr first -1
    }
    set stretch [expr {[llength $periods] - $first}]
    lassign [lindex $periods $first] start held
    if {$stretch < $least_stretch} {
        Unsettled "the run is too short to tell: the difference settles only for the last $stretch full periods, from [Milliseconds $start] ms, fewer than $least_stretch"
    }

    # The periods start where the input rises, so this can be up to a
    # period later than the first change after which every span of a
    # period holds two. It errs late on purpose.
    lindex $held 0
}

package provide gaiter::ready 0.1
