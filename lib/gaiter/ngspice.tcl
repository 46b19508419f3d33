namespace eval gaiter::ngspice {
    namespace export run count prepare judge reading

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable runs 0

    variable init {set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=12
}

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
}

proc gaiter::ngspice::Fail {message} {
    return -code error -errorcode {GAITER NGSPICE} $message
}

proc gaiter::ngspice::IsNumber {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# auto_execok keeps its answers, so a later change of PATH would go unseen
proc gaiter::ngspice::Find {program} {
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach folder [split $::env(PATH) :] {
        set candidate [file join $folder $program]
        if {$folder ne "" && [file isfile $candidate] && [file executable $candidate]} {
            return $candidate
        }
    }
    return ""
}

proc gaiter::ngspice::count {} {
    variable runs
    return $runs
}

proc gaiter::ngspice::run {text args} {
    variable runs

    set name run
    set expect {}
    set top ""
    if {[llength $args] % 2} {
        Fail "usage: gaiter::ngspice::run TEXT ?-name NAME? ?-expect {FIGURE ...}? ?-root DIR?"
    }
    foreach {option value} $args {
        switch -- $option {
            -name {set name $value}
            -expect {set expect $value}
            -root {set top $value}
            default {Fail "unknown option $option; expected -name, -expect or -root"}
        }
    }
    set folder [prepare $text $name $top]
    incr runs

    # run ngspice
    set program [Find ngspice]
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
        if {![catch {open [file join $folder deck.sp] {WRONLY CREAT EXCL}} channel options]} {
            break
        }
        if {[lindex [dict get $options -errorcode] 1] ne "EEXIST"} {
            Fail "$folder: cannot write deck.sp: $channel"
        }
    }

    # write the deck and its settings
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    close $channel
    return $folder
}

# Reads FOLDER/run.log after ngspice has run there, and returns the
# figures it printed. The causes already found, any failure line of the
# log and any expected figure not printed fail the run.
proc gaiter::ngspice::judge {folder causes expect} {
    if {[catch {
        set channel [open [file join $folder run.log] r]
        set log [read $channel]
        close $channel
    } message]} {
        Fail "$folder: cannot read run.log: $message"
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

    set figures [dict create]
    set counts [dict create]
    foreach line [split $log \n] {
        foreach pattern $failures {
            if {[regexp -- $pattern $line]} {
                lappend causes [string trim $line]
                break
            }
        }
        if {[regexp {^\s*([A-Za-z_@][^\s=]*)\s*=\s*(\S+)} $line -> figure value]} {
            set figure [string tolower $figure]
            dict incr counts $figure
            if {![IsNumber $value]} {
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
