package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
source -encoding utf-8 [file join $project lib gaiter ready.tcl]
source -encoding utf-8 [file join $project lib gaiter ngspice.tcl]
set cases [file join $tests cases ready]
set command [file join $project bin ready]
set written [makeDirectory ready]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Numbers match within 1 us when both are in ms, and other words match
# exactly.
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($want - $got) > 1e-3} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near

# A waveform as ngspice's wrdata writes it, sampled every 20 us up to end
# ms. in rises through its midpoint at 1, 11, 21 ms and so on. fast minus
# slow is negative at first and changes sign at each of the zeros, given
# in ms, in half-sine lobes of the amplitude in V.
proc waveform {zeros args} {
    set options [dict merge {-amplitude 10e-3 -end 96 -header {time v(in) v(fast) v(slow)}} $args]
    set amplitude [dict get $options -amplitude]
    set pi [expr {acos(-1)}]
    set ramp 2.5

    set header ""
    foreach name [dict get $options -header] {
        append header " " [format %-15s $name]
    }
    set lines [list $header]
    set next 0
    for {set index 0} {[set time [expr {$index * 0.02}]] <= [dict get $options -end] + 1e-9} {incr index} {
        while {$next < [llength $zeros] && [lindex $zeros $next] <= $time} {
            incr next
        }
        set sign [expr {$next % 2 ? 1 : -1}]
        if {$next == 0} {
            set difference [expr {-$amplitude * sin($pi / 2 * min(1.0, ([lindex $zeros 0] - $time) / $ramp))}]
        } elseif {$next == [llength $zeros]} {
            set difference [expr {$sign * $amplitude * sin($pi / 2 * min(1.0, ($time - [lindex $zeros end]) / $ramp))}]
        } else {
            set from [lindex $zeros $next-1]
            set to [lindex $zeros $next]
            set difference [expr {$sign * $amplitude * sin($pi * ($time - $from) / ($to - $from))}]
        }
        set input [expr {0.5 + 0.05 * sin(2 * $pi * ($time - 1) / 10)}]
        lappend lines [format " %.8e  %.8e  %.8e  %.8e " [expr {$time * 1e-3}] $input \
            [expr {0.5 + $difference / 2}] [expr {0.5 - $difference / 2}]]
    }

    set path [file join $::written waveform-[incr ::waveforms].txt]
    write $path [join $lines \n]\n
    return $path
}
set waveforms 0

# zeros from first to last ms, every step ms
proc every {first step last} {
    set zeros {}
    for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
        lappend zeros [expr {$first + $index * $step}]
    }
    return $zeros
}

# the count of changes in each full period, and t_ready in ms
proc judge {path} {
    set waveform [gaiter::ready::read_waveform $path]
    set counts [lmap period [gaiter::ready::count $waveform] {
        llength [lindex $period 1]
    }]
    list $counts [expr {[gaiter::ready::ready_time $waveform] * 1e3}]
}

# a copy of the recording with one line edited
proc edited {number from to} {
    set lines [split [slurp [file join $::cases ready.txt]] \n]
    set line [lindex $lines $number-1]
    if {[string first $from $line] < 0} {
        error "line $number of the recording holds no \"$from\""
    }
    lset lines $number-1 [string map [list $from $to] $line]
    set path [file join $::written edited-[incr ::edits].txt]
    write $path [join $lines \n]
    return $path
}
set edits 0

# exit status, standard output and standard error of bin/ready
proc ready {args} {
    set output [file join $::written ready.out]
    set errors [file join $::written ready.err]
    set status 0
    if {[catch {exec $::command {*}$args >$output 2>$errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "no exit status: $message"
        }
    }
    list $status [slurp $output] [slurp $errors]
}

if {[info exists env(SIGNOFF_DIR)]} {
    set signoff_dir $env(SIGNOFF_DIR)
}
proc restore_signoff_dir {} {
    if {[info exists ::signoff_dir]} {
        set ::env(SIGNOFF_DIR) $::signoff_dir
    } else {
        unset -nocomplain ::env(SIGNOFF_DIR)
    }
}

# Every synthetic waveform below has full periods from 1, 11 ... 81 ms.
# The settled one changes sign every 5 ms from 48.4 ms on, so the period
# from 41 ms holds one change and each later one two. A lobe of amplitude
# A and length L leaves the band L asin(2.5 mV / A) / pi after its zero,
# 0.4022 ms for 10 mV and 5 ms.
set settled [every 48.4 5 93.4]

# the dead band
test ready-1.1 {the change is dated where the difference leaves the band on its new side, and the first edge reached is none} -body {
    gaiter::ready::changes {0 1 2 3 4 5 6 7} {-3e-3 -1e-3 1e-3 -1e-3 1e-3 3e-3 1e-3 -3e-3}
} -result {4.75 6.875}

# The start bench at ff_hot and phase 180 lingered within 0.2 mV of zero
# for 2 ms while the outputs were joined. Dated at its last zero crossing,
# its change came 2.3 ms before it left the band.
test ready-1.3 {a difference that lingers near zero is dated where it leaves the band} -body {
    gaiter::ready::changes {0 1 2 3 4 5 6} {-3e-3 -1e-4 1e-4 1e-4 1e-4 3e-3 3e-3}
} -match near -result {4.8276}

test ready-1.2 {a difference inside the band changes no sign} -body {
    gaiter::ready::changes {0 1 2 3 4} {-3e-3 2.4e-3 -2.4e-3 2.4e-3 0}
} -result {}

# settling
test ready-2.1 {a waveform that settles at a known time} -body {
    judge [waveform $settled]
} -match near -result {{0 0 0 0 1 2 2 2 2} 53.8022}

test ready-2.2 {a change missing just after the true ready time gives the later time} -body {
    judge [waveform [lsearch -all -inline -not $settled 58.4]]
} -match near -result {{0 0 0 0 1 1 2 2 2} 63.8022}

test ready-2.3 {joined outputs, whose difference is a 0.4 mV sine, fail} -body {
    refusal {judge [waveform [every 3.4 5 93.4] -amplitude 0.4e-3]}
} -result {the difference does not settle: the last full period, from 81.0000 ms, holds 0 sign changes, not 2}

test ready-2.4 {three changes in the last period fail} -body {
    refusal {judge [waveform [lsort -real [linsert $settled end 85.4]]]}
} -result {the difference does not settle: the last full period, from 81.0000 ms, holds 3 sign changes, not 2}

test ready-2.5 {two settled periods are too few} -body {
    refusal {judge [waveform [every 68.4 5 93.4]]}
} -result {the run is too short to tell: the difference settles only for the last 2 full periods, from 71.0000 ms, fewer than 3}

test ready-2.6 {two period starts are too few} -body {
    refusal {judge [waveform $settled -end 15]}
} -result {in rises through its midpoint 2 times, fewer than 3, so there are too few flicker periods}

# just past the band of 2.5 mV
test ready-3.1 {a settled difference of 2.4 mV fails} -body {
    refusal {judge [waveform $settled -amplitude 2.4e-3]}
} -result {the difference does not settle: the last full period, from 81.0000 ms, holds 0 sign changes, not 2}

test ready-3.2 {a settled difference of 2.6 mV passes} -body {
    judge [waveform $settled -amplitude 2.6e-3]
} -match near -result {{0 0 0 0 1 2 2 2 2} 55.4572}

# bad periods early and late, with the changes of the good ones unevenly placed
test ready-4.1 {three changes early and one later give the start after the later} -body {
    judge [waveform {23.4 26.4 28.4 33.4 38.4 43.4 48.4 55.4 62.2 69.0 71.6 78.2 82.0 89.6 93.4}]
} -match near -result {{0 0 3 2 2 1 2 2 2} 62.7469}

test ready-4.2 {one change early and three later give the start after the later} -body {
    judge [waveform {25.0 33.4 38.4 43.4 48.4 53.4 55.4 58.4 64.6 67.0 73.4 78.4 81.2 90.6 93.4}]
} -match near -result {{0 0 1 2 2 3 2 2 2} 64.7930}

# the file
test ready-5.1 {a missing file fails} -body {
    refusal {gaiter::ready::read_waveform [file join [temporaryDirectory] missing.txt]}
} -match glob -result "*/missing.txt: cannot read the file: couldn't open *: no such file or directory"

test ready-5.2 {an empty file fails} -body {
    set path [makeFile "" empty.txt]
    write $path ""
    refusal {gaiter::ready::read_waveform $path}
} -match glob -result "*/empty.txt: the file is empty"

test ready-5.3 {a header without the slow column fails} -body {
    refusal {gaiter::ready::read_waveform [edited 1 "v(slow)" ""]}
} -match glob -result {*/edited-*.txt: line 1: the header "time v(in) v(fast)" does not name the four columns time, in, fast and slow}

test ready-5.4 {a garbled number fails} -body {
    refusal {gaiter::ready::read_waveform [edited 7 4.67411562e-01 4.6741l562e-01]}
} -match glob -result {*/edited-*.txt: line 7: fast "4.6741l562e-01" is not a number}

test ready-5.5 {a short row fails} -body {
    refusal {gaiter::ready::read_waveform [edited 9 "  4.73126324e-01 " " "]}
} -match glob -result {*/edited-*.txt: line 9: 3 fields, not 4}

test ready-5.6 {times that go backwards fail} -body {
    refusal {gaiter::ready::read_waveform [edited 4 4.85920000e-02 4.80920000e-02]}
} -match glob -result {*/edited-*.txt: line 4: the time goes backwards, from 4.83920000e-02 to 4.80920000e-02 s}

test ready-5.7 {a number out of range fails} -body {
    refusal {gaiter::ready::read_waveform [edited 5 4.66584000e-01 4.66584000e+999]}
} -match glob -result {*/edited-*.txt: line 5: fast "4.66584000e+999" is not a number}

test ready-5.8 {a header alone fails} -body {
    refusal {gaiter::ready::read_waveform [makeFile " time            v(in)           v(fast)         v(slow)        " header.txt]}
} -match glob -result {*/header.txt: no rows after the header}

test ready-5.9 {names without v( ) are read} -body {
    judge [waveform $settled -header {time in fast slow}]
} -match near -result {{0 0 0 0 1 2 2 2 2} 53.8022}

# the command
test ready-6.1 {success prints only the t_ready_ms line} -body {
    ready [file join $cases ready.txt]
} -result [list 0 "t_ready_ms = 50.0763\n" ""]

test ready-6.2 {without a file it reads ready.txt in $SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) $cases
} -body {
    ready
} -cleanup restore_signoff_dir -result [list 0 "t_ready_ms = 50.0763\n" ""]

test ready-6.3 {a difference that settles too late gives the end of the run and says so} -body {
    ready [waveform [every 68.4 5 93.4]]
} -match glob -result [list 0 "t_ready_ms = 96.0000\n" "ready: */waveform-*.txt: the run is too short to tell: *\nready: t_ready is given as the end of the run\n"]

test ready-6.7 {joined outputs give the end of the run and say so} -body {
    ready [waveform [every 3.4 5 93.4] -amplitude 0.4e-3]
} -match glob -result [list 0 "t_ready_ms = 96.0000\n" "ready: */waveform-*.txt: the difference does not settle: *\nready: t_ready is given as the end of the run\n"]

test ready-6.8 {too few flicker periods exit 1 with nothing on standard output} -body {
    ready [waveform $settled -end 15]
} -match glob -result [list 1 "" "ready: */waveform-*.txt: in rises through its midpoint 2 times, *\n"]

test ready-6.4 {a missing file exits 1 with nothing on standard output} -body {
    ready [file join [temporaryDirectory] missing.txt]
} -match glob -result [list 1 "" "ready: */missing.txt: cannot read the file: *\n"]

test ready-6.5 {without a file or $SIGNOFF_DIR it exits 1} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    ready
} -cleanup restore_signoff_dir -result [list 1 "" "ready: \$SIGNOFF_DIR/ready.txt: \$SIGNOFF_DIR is not set\n"]

test ready-6.6 {two files print the usage} -body {
    ready [file join $cases ready.txt] [file join $cases ready.txt]
} -result [list 2 "" "usage: bin/ready ?FILE?\n"]

# The recording that tests/cases/ready/filters.sp writes. These start and
# change times, in ms, were counted by reading each record of ready.txt
# and interpolating between the two records either side of each crossing
# of the band edge. The midpoint of in is 0.5 V, from its least and
# greatest records. The list holds every change, then the start, count
# and changes of each full period, then t_ready. The first change leaves
# the band at 50.0763 ms, just after the first period starts, though its
# zero crossing came before.
set counted {
    50.0763 57.1015 60.7155 66.7256 71.0023 76.5319 81.1478 86.4291
    50.0000 2 50.0763 57.1015
    60.0000 2 60.7155 66.7256
    70.0000 2 71.0023 76.5319
    80.0000 2 81.1478 86.4291
    50.0763
}

# the same list from the counter
proc counter {path} {
    set waveform [gaiter::ready::read_waveform $path]
    set times [dict get $waveform time]
    set difference [lmap fast [dict get $waveform fast] slow [dict get $waveform slow] {
        expr {$fast - $slow}
    }]
    set result [lmap change [gaiter::ready::changes $times $difference] {
        expr {$change * 1e3}
    }]
    foreach period [gaiter::ready::count $waveform] {
        lassign $period start held
        lappend result [expr {$start * 1e3}] [llength $held]
        foreach change $held {
            lappend result [expr {$change * 1e3}]
        }
    }
    lappend result [expr {[gaiter::ready::ready_time $waveform] * 1e3}]
}

test ready-7.1 {the counter agrees with the count read from each record} -body {
    counter [file join $cases ready.txt]
} -match near -result $counted

test ready-7.2 {the deck still writes the counted waveform} -body {
    set root [makeDirectory filters]
    gaiter::ngspice::run [slurp [file join $cases filters.sp]] -name filters -root $root
    set runs [glob -directory [file join $root build gaiter runs] filters-*]
    counter [file join [lindex $runs 0] ready.txt]
} -match near -result $counted

cleanupTests
