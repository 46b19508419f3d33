source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval gaiter::ngspice {
    namespace export run count prepare judge reading limit

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable runs 0

    variable init {set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=12
}

    # An analysis that reaches this many accepted points is stopped, and
    # its run fails, even when the point that reaches it is its last. The
    # deck carries the count as "stop after" in its control section. The
    # longest run that gaiter makes has about 132,000 time points.
    variable points 1000000

    # ngspice keeps the count of "stop after" in an int
    variable most 2147483647

    # ngspice's line when an analysis reaches the count of "stop after"
    variable stopped {condition met: stop\s+after\s+([0-9]+)}

    # Lines that mean a run cannot be trusted, although ngspice 45 exits 0
    # after most of them. A failed measure prints "Error: measure ..." and
    # then " meas ac fc when vdb(o)=-3.000000e+00 failed!" (" .meas ..." in
    # a netlist); a measure of a missing vector prints "Error: no such
    # vector" and may still print a value of zero. A malformed device line
    # is dropped with only a warning.
    variable failures {
        {Error}
        {ERROR}
        {error:}
        {^\s*\.?meas\M.*\mfailed!\s*$}
        {is not a valid .* line, ignored}
        {can't find model}
        {no such command available in ngspice}
        {Warning from checkvalid}
        {simulation\(s\) aborted}
        {Timestep too small}
    }
    lappend failures $stopped
}

proc gaiter::ngspice::Fail {message} {
    return -code error -errorcode {GAITER NGSPICE} $message
}

proc gaiter::ngspice::count {} {
    variable runs
    return $runs
}

proc gaiter::ngspice::run {text args} {
    variable runs
    variable points
    variable most

    set name run
    set expect {}
    set top ""
    set count $points
    if {[llength $args] % 2} {
        Fail "usage: gaiter::ngspice::run TEXT ?-name NAME? ?-expect {FIGURE ...}? ?-root DIR? ?-points N?"
    }
    foreach {option value} $args {
        switch -- $option {
            -name {set name $value}
            -expect {set expect $value}
            -root {set top $value}
            -points {
                if {![IsPoints $value]} {
                    Fail "-points $value: not a count of points from 1 to $most"
                }
                set count $value
            }
            default {Fail "unknown option $option; expected -name, -expect, -root or -points"}
        }
    }
    if {[catch {limit $text $count} text]} {
        Fail "run $name: $text"
    }
    set folder [prepare $text $name $top]
    incr runs

    # run ngspice
    set program [gaiter::files::find_program ngspice]
    if {$program eq ""} {
        Fail "$folder: ngspice is not on PATH"
    }
    set causes {}
    set here [pwd]
    cd $folder
    try {
        exec $program -b deck.sp >& run.log
    } trap CHILDSTATUS {message options} {
        lappend causes "ngspice exited with status [lindex [dict get $options -errorcode] 2]"
    } trap CHILDKILLED {message options} {
        lappend causes "ngspice was killed by [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        lappend causes "ngspice did not run: $message"
    } finally {
        cd $here
    }
    judge $folder $causes $expect
}

# whether TEXT is a count that ngspice takes for "stop after"
proc gaiter::ngspice::IsPoints {text} {
    variable most
    if {![regexp {^[0-9]+$} $text]} {
        return 0
    }

    # expr would read 010 as octal
    set digits [string trimleft $text 0]
    expr {$digits ne "" && [string length $digits] <= [string length $most] && $digits <= $most}
}

# The deck with "stop after COUNT" as the line after each .control line,
# so that no analysis runs on without end. reset, delete, source,
# setcirc and remcirc drop the breakpoint that the line sets, so it
# follows each of them too. A deck whose control section has its own
# "stop after" line gets its own count in place of COUNT. ngspice takes a
# malformed count as no limit at all, resume runs an analysis on past its
# limit, a loop without a count can run for ever whatever the limit, and
# a deck without a control section has no place for the line, so all of
# these are refused.
proc gaiter::ngspice::limit {text {count ""}} {
    variable points
    variable most
    if {$count eq ""} {
        set count $points
    }
    if {![IsPoints $count]} {
        Fail "the limit $count is not a count of points from 1 to $most"
    }

    # where the line goes, and each count the deck gives itself
    set lines [split $text \n]
    set places {}
    set inside 0
    set sections 0
    set own {}
    for {set number 0} {$number < [llength $lines]} {incr number} {
        set line [lindex $lines $number]
        set shown "line [expr {$number + 1}] of the deck, \"[string trim $line]\","
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            lappend places $number
            incr sections
            set inside 1
            set first 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            set inside 0
        } elseif {[regexp -nocase {^\s*stop\s+after\M} $line]} {
            if {![regexp -nocase {^\s*stop\s+after\s+([0-9]+)\s*$} $line -> given] || ![IsPoints $given]} {
                Fail "$shown is not stop after with a count of points from 1 to $most, and ngspice would run the deck without a limit"
            }
            lappend own [string trimleft $given 0]
            if {$first} {
                set places [lrange $places 0 end-1]
            }
        } elseif {[regexp -nocase {^\s*(reset|delete|source|setcirc|remcirc)\M} $line]} {
            lappend places $number
        } elseif {[regexp -nocase {^\s*resume\M} $line]} {
            Fail "$shown would run an analysis on past its limit of points"
        } elseif {[regexp -nocase {^\s*(while|dowhile|goto|label)\M} $line]
                || [regexp -nocase {^\s*repeat\s*$} $line]} {
            Fail "$shown is a loop without a count, which no limit of points holds, where repeat N and foreach are held"
        }
        if {[string trim $line] ne ""} {
            set first 0
        }
    }
    if {$sections == 0} {
        Fail "the deck has no .control section, so it cannot carry the limit of $count accepted points for each analysis (stop after $count)"
    }
    set own [lsort -unique -integer $own]
    if {[llength $own] > 1} {
        Fail "the deck sets [llength $own] limits, stop after [join $own { and stop after }], where one count must hold for all its analyses"
    }
    if {[llength $own]} {
        set count [lindex $own 0]
    }
    foreach number [lreverse $places] {
        set lines [linsert $lines [expr {$number + 1}] "stop after $count"]
    }
    join $lines \n
}

# Claims a new run folder under ROOT/build/gaiter/runs and writes the deck
# and its settings into it. The folder is returned.
proc gaiter::ngspice::prepare {text name {top ""}} {
    variable root
    variable init

    if {$top eq ""} {
        set top $root
    }
    set top [file normalize $top]
    if {![regexp {^[A-Za-z0-9_.+-]+$} $name]} {
        Fail "run name \"$name\" is not a plain file name"
    }

    # claim a new run folder
    set runsFolder [file join $top build gaiter runs]
    file mkdir $runsFolder
    set last 0
    foreach folder [glob -nocomplain -tails -directory $runsFolder -- $name-*] {
        set number [string range $folder [string length $name-] end]
        if {[string is digit -strict $number] && [scan $number %d] > $last} {
            set last [scan $number %d]
        }
    }
    # deck.sp is created with EXCL, so that two processes starting runs
    # of one name at once never share a folder.
    for {set number [expr {$last + 1}]} {1} {incr number} {
        set folder [file join $runsFolder $name-$number]
        file mkdir $folder
        if {![catch {gaiter::files::open_text [file join $folder deck.sp] {WRONLY CREAT EXCL}} channel options]} {
            break
        }
        if {[lindex [dict get $options -errorcode] 1] ne "EEXIST"} {
            Fail "$folder: cannot write deck.sp: $channel"
        }
    }

    # write the deck and its settings
    puts -nonewline $channel $text
    close $channel
    gaiter::files::write_text [file join $folder .spiceinit] $init
    return $folder
}

# Reads FOLDER/run.log after ngspice has run there, and returns the
# figures it printed. The causes already found, any failure line of the
# log and any expected figure not printed fail the run.
proc gaiter::ngspice::judge {folder causes expect} {
    if {[catch {gaiter::files::read_text [file join $folder run.log]} log]} {
        Fail "$folder: cannot read run.log: $log"
    }
    set outcome [reading $log $causes $expect]
    if {[llength [dict get $outcome causes]]} {
        Fail "$folder: [join [dict get $outcome causes] {; }]"
    }
    return [dict get $outcome figures]
}

# What a log says: the figures it prints under lower-case names, how many
# times it prints each name, and the causes that void the run, added to
# the causes already found.
proc gaiter::ngspice::reading {log causes expect} {
    variable failures
    variable stopped

    set figures [dict create]
    set counts [dict create]
    foreach line [split $log \n] {
        if {[regexp -- $stopped $line -> count]} {
            set cause "ngspice stopped an analysis at the limit of $count accepted points (stop after $count); a bench raises it with its own stop after line"
            if {$cause ni $causes} {
                lappend causes $cause
            }
            continue
        }
        foreach pattern $failures {
            if {[regexp -- $pattern $line]} {
                lappend causes [string trim $line]
                break
            }
        }
        if {[regexp {^\s*([A-Za-z_@][^\s=]*)\s*=\s*(\S+)} $line -> figure value]} {
            set figure [string tolower $figure]
            dict incr counts $figure
            if {![gaiter::files::is_number $value]} {
                lappend causes "[string trim $line]: $value is not a number"
                continue
            }
            dict set figures $figure $value
        }
    }

    # every expected figure
    foreach figure $expect {
        if {![dict exists $figures [string tolower $figure]]} {
            lappend causes "$figure was not printed"
        }
    }
    dict create figures $figures counts $counts causes $causes
}

package provide gaiter::ngspice 0.1
