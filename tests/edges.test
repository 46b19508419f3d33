package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
source -encoding utf-8 [file join $project lib gaiter ready.tcl]
source -encoding utf-8 [file join $project lib gaiter edges.tcl]
set cases [file join $tests cases edges]
set command [file join $project bin edges]
set written [makeDirectory edges]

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

# Numbers match within 1e-3, and other words match exactly.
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

proc milliseconds {times} {
    lmap time $times {
        format %.4f [expr {$time * 1e3}]
    }
}

# the rises and falls of out in a case, in ms
proc edge_times {name} {
    set waveform [gaiter::edges::read_waveform [file join $::cases $name.txt]]
    set found [gaiter::edges::edges [dict get $waveform time] [dict get $waveform out] [dict get $waveform vdd]]
    list [milliseconds [dict get $found rises]] [milliseconds [dict get $found falls]]
}

# errors, rises, falls and the start in ms, rises and falls of each period
proc judge {path {from 0.05} {periods 8}} {
    set result [gaiter::edges::count [gaiter::edges::read_waveform $path] $from $periods]
    list [dict get $result errors] [dict get $result rises] [dict get $result falls] \
        [lmap period [dict get $result periods] {
            lassign $period start rises falls
            list [milliseconds $start] $rises $falls
        }]
}

# the periods from 51 ms to 121 ms, each with one rise and one fall
proc clean {{first 51} {last 121}} {
    set periods {}
    for {set start $first} {$start <= $last} {incr start 10} {
        lappend periods [list [format %.4f $start] 1 1]
    }
    return $periods
}

# the list of clean, with the counts of one period changed
proc with {periods start rises falls} {
    lmap period $periods {
        if {[lindex $period 0] == $start} {
            set period [list [lindex $period 0] $rises $falls]
        }
        set period
    }
}

# a copy of the clean case with one line edited
proc edited {number from to} {
    set lines [split [slurp [file join $::cases clean.txt]] \n]
    set line [lindex $lines $number-1]
    if {[string first $from $line] < 0} {
        error "line $number of the clean case holds no \"$from\""
    }
    lset lines $number-1 [string map [list $from $to] $line]
    set path [file join $::written edited-[incr ::edits].txt]
    write $path [join $lines \n]
    return $path
}
set edits 0

# the first lines of the clean case
proc truncated {count} {
    set lines [lrange [split [slurp [file join $::cases clean.txt]] \n] 0 $count-1]
    set path [file join $::written truncated-$count.txt]
    write $path [join $lines \n]\n
    return $path
}

# exit status, standard output and standard error of bin/edges
proc edges {args} {
    set output [file join $::written edges.out]
    set errors [file join $::written edges.err]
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

# The cases were written by tests/cases/edges/generate.tcl. In each, in
# rises through its midpoint at 1, 11 ... 131 ms, and out crosses 0.65 of
# vdd 3.15 ms and 0.35 of vdd 8.15 ms into each period unless the case
# says otherwise. The default window holds the periods from 51 ms to
# 121 ms.

# the dead band
test edges-1.1 {an edge is dated where out crosses the edge of its new state, and the first state is none} -body {
    gaiter::edges::edges {0 1 2 3 4 5 6} {0.5 0.2 0.5 0.8 0.5 0.2 0.1} {1 1 1 1 1 1 1}
} -match near -result {rises 2.5 falls 4.5}

test edges-1.2 {a bump and a dip inside the band are no edges} -body {
    gaiter::edges::edges {0 1 2 3 4 5 6} {0.1 0.55 0.1 0.9 0.45 0.9 0.9} {1 1 1 1 1 1 1}
} -match near -result {rises 2.6875 falls {}}

test edges-1.3 {a slow ramp that wiggles inside the band rises once} -body {
    gaiter::edges::edges {0 1 2 3 4 5 6 7 8 9} {0 0.2 0.4 0.5 0.45 0.6 0.5 0.62 0.7 1} {1 1 1 1 1 1 1 1 1 1}
} -match near -result {rises 7.375 falls {}}

# just past the band, with vdd at 0.8 V
test edges-1.4 {out reaching 0.64 of vdd is no rise} -body {
    gaiter::edges::edges {0 1 2} {0 0.512 0} {0.8 0.8 0.8}
} -result {rises {} falls {}}

test edges-1.5 {out reaching 0.66 of vdd is a rise} -body {
    gaiter::edges::edges {0 1 2} {0 0.528 0} {0.8 0.8 0.8}
} -match near -result {rises 0.98485 falls 1.46970}

test edges-1.6 {out falling to 0.36 of vdd is no fall} -body {
    gaiter::edges::edges {0 1 2} {0.8 0.288 0.8} {0.8 0.8 0.8}
} -result {rises {} falls {}}

test edges-1.7 {out falling to 0.34 of vdd is a fall} -body {
    gaiter::edges::edges {0 1 2} {0.8 0.272 0.8} {0.8 0.8 0.8}
} -match near -result {rises 1.46970 falls 0.98485}

test edges-1.8 {out exactly at either edge of the band is inside it} -body {
    list [gaiter::edges::edges {0 1 2} {0 0.65 0} {1 1 1}] [gaiter::edges::edges {0 1 2} {1 0.35 1} {1 1 1}]
} -result {{rises {} falls {}} {rises {} falls {}}}

# A steady out of 0.3 V is 0.3, 0.6 and 0.75 of a falling vdd. It rises
# where 0.3 - 0.65 vdd crosses zero, from -0.025 V to 0.04 V.
test edges-1.9 {the band follows vdd from sample to sample} -body {
    gaiter::edges::edges {0 1 2} {0.3 0.3 0.3} {1 0.5 0.4}
} -match near -result {rises 1.38462 falls {}}

# the cases
test edges-2.1 {a clean square wave has no errors} -body {
    judge [file join $cases clean.txt]
} -result [list 0 8 8 [clean]]

test edges-2.2 {a full-swing glitch in a period is two errors} -body {
    judge [file join $cases glitch.txt]
} -result [list 2 9 9 [with [clean] 61 2 2]]

# The extra rise at 90.15 ms holds out high through the rise due at
# 94.15 ms, so the totals are right and two periods are wrong.
test edges-2.3 {one extra rise that leaves out on the wrong level is two errors} -body {
    judge [file join $cases extra.txt]
} -result [list 2 8 8 [with [with [clean] 81 2 1] 91 0 1]]

test edges-2.4 {a missed rise, with out low through the period, is two errors} -body {
    judge [file join $cases missed.txt]
} -result [list 2 7 7 [with [clean] 71 0 0]]

test edges-2.5 {a bump to 0.55 of vdd and a dip to 0.45 of vdd are no errors} -body {
    judge [file join $cases bumps.txt]
} -result [list 0 8 8 [clean]]

test edges-2.6 {a rise exactly on a period start belongs to the period that starts there} -body {
    set waveform [gaiter::edges::read_waveform [file join $cases boundary.txt]]
    set starts [gaiter::ready::periods [dict get $waveform time] [dict get $waveform in]]
    set found [gaiter::edges::edges [dict get $waveform time] [dict get $waveform out] [dict get $waveform vdd]]
    list [expr {[lindex $starts 10] in [dict get $found rises]}] [judge [file join $cases boundary.txt]]
} -result [list 1 [list 0 8 8 [clean]]]

# vdd ramps over the first 1 ms and out follows it up, then falls at
# 1.825 ms. The first state is high, which is no rise.
test edges-2.7 {out that follows a ramping vdd up takes its first state without an edge} -body {
    lmap times [edge_times ramp] {
        lrange $times 0 2
    }
} -result {{4.1500 14.1500 24.1500} {1.8250 9.1500 19.1500}}

test edges-2.8 {the ramp before the window leaves no errors} -body {
    judge [file join $cases ramp.txt]
} -result [list 0 8 8 [clean]]

# the window
test edges-3.1 {a window from between two period starts begins at the later} -body {
    judge [file join $cases glitch.txt] 0.0555 3
} -result [list 2 4 4 [with [clean 61 81] 61 2 2]]

test edges-3.2 {a window from 45 ms is the default one} -body {
    judge [file join $cases clean.txt] 0.045
} -result [list 0 8 8 [clean]]

test edges-3.3 {a window from exactly a period start begins there} -body {
    set waveform [gaiter::edges::read_waveform [file join $cases clean.txt]]
    set start [lindex [gaiter::ready::periods [dict get $waveform time] [dict get $waveform in]] 6]
    judge [file join $cases clean.txt] $start 7
} -result [list 0 7 7 [clean 61 121]]

test edges-3.4 {a window from 51.5 ms leaves seven full periods, which fail} -body {
    refusal {judge [file join $cases clean.txt] 0.0515}
} -result {in rises through its midpoint 8 times from 51.5000 ms, which bound 7 full flicker periods, fewer than 8}

test edges-3.5 {nine periods from 50 ms fail} -body {
    refusal {judge [file join $cases clean.txt] 0.05 9}
} -result {in rises through its midpoint 9 times from 50.0000 ms, which bound 8 full flicker periods, fewer than 9}

test edges-3.6 {a run that stops at 130 ms fails} -body {
    refusal {judge [truncated 262]}
} -result {in rises through its midpoint 8 times from 50.0000 ms, which bound 7 full flicker periods, fewer than 8}

test edges-3.7 {an input that never rises fails} -body {
    set waveform [gaiter::edges::read_waveform [file join $cases clean.txt]]
    dict set waveform in [lrepeat [llength [dict get $waveform in]] 0.5]
    refusal {gaiter::edges::count $waveform 0.05 8}
} -result {in rises through its midpoint 0 times from 50.0000 ms, which bound 0 full flicker periods, fewer than 8}

test edges-3.8 {a window of no periods fails} -body {
    refusal {judge [file join $cases clean.txt] 0.05 0}
} -result {the window must hold at least one flicker period, not "0"}

# the file
test edges-4.1 {a missing file fails} -body {
    refusal {gaiter::edges::read_waveform [file join [temporaryDirectory] missing.txt]}
} -match glob -result "*/missing.txt: cannot read the file: couldn't open *: no such file or directory"

test edges-4.2 {an empty file fails} -body {
    set path [makeFile "" empty.txt]
    write $path ""
    refusal {gaiter::edges::read_waveform $path}
} -match glob -result "*/empty.txt: the file is empty"

test edges-4.3 {a header without the vdd column fails} -body {
    refusal {gaiter::edges::read_waveform [edited 1 "v(vdd)" ""]}
} -match glob -result {*/edited-*.txt: line 1: the header "time v(in) v(out)" does not name the four columns time, in, out and vdd}

test edges-4.4 {a header with out and vdd swapped fails} -body {
    refusal {gaiter::edges::read_waveform [edited 1 "v(out)          v(vdd)" "v(vdd)          v(out)"]}
} -match glob -result {*/edited-*.txt: line 1: the header "time v(in) v(vdd) v(out)" does not name the four columns time, in, out and vdd}

test edges-4.5 {a garbled number fails} -body {
    refusal {gaiter::edges::read_waveform [edited 10 5.00000000e-01 5.0000000Oe-01]}
} -match glob -result {*/edited-*.txt: line 10: out "5.0000000Oe-01" is not a number}

test edges-4.6 {a row of three fields fails} -body {
    refusal {gaiter::edges::read_waveform [edited 3 "  1.00000000e+00 " " "]}
} -match glob -result {*/edited-*.txt: line 3: 3 fields, not 4}

test edges-4.7 {times that go backwards fail} -body {
    refusal {gaiter::edges::read_waveform [edited 6 2.00000000e-03 1.00000000e-03]}
} -match glob -result {*/edited-*.txt: line 6: the time goes backwards, from 1.50000000e-03 to 1.00000000e-03 s}

test edges-4.8 {a number out of range fails} -body {
    refusal {gaiter::edges::read_waveform [edited 8 0.00000000e+00 1.00000000e+999]}
} -match glob -result {*/edited-*.txt: line 8: out "1.00000000e+999" is not a number}

test edges-4.9 {a vdd that is not a number fails} -body {
    refusal {gaiter::edges::read_waveform [edited 4 1.00000000e+00 nan]}
} -match glob -result {*/edited-*.txt: line 4: vdd "nan" is not a number}

test edges-4.10 {a header alone fails} -body {
    refusal {gaiter::edges::read_waveform [makeFile " time            v(in)           v(out)          v(vdd)         " header.txt]}
} -match glob -result {*/header.txt: no rows after the header}

test edges-4.11 {names without v( ) are read} -body {
    judge [edited 1 " time            v(in)           v(out)          v(vdd)" "time in out vdd"]
} -result [list 0 8 8 [clean]]

test edges-4.12 {a repeated time is read} -body {
    llength [dict get [gaiter::edges::read_waveform [edited 6 2.00000000e-03 1.50000000e-03]] time]
} -result 281

test edges-4.13 {a failure to read carries the error code of the edge counter} -body {
    catch {gaiter::edges::read_waveform [edited 3 "  1.00000000e+00 " " "]}
    set errorCode
} -result {GAITER EDGES}

# the command
test edges-5.1 {success prints only the three figures} -body {
    edges [file join $cases clean.txt]
} -result [list 0 "edge_errors = 0\nedge_rises = 8\nedge_falls = 8\n" ""]

test edges-5.2 {without a file it reads edges.txt in $SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) [makeDirectory run-folder]
    file copy -force [file join $cases extra.txt] [file join $env(SIGNOFF_DIR) edges.txt]
} -body {
    edges
} -cleanup restore_signoff_dir -match glob -result [list 0 "edge_errors = 2\nedge_rises = 8\nedge_falls = 8\n" \
    "edges: */run-folder/edges.txt: the period from 81.0000 ms holds 2 rises and 1 fall\nedges: */run-folder/edges.txt: the period from 91.0000 ms holds 0 rises and 1 fall\n"]

test edges-5.3 {the window is set in ms and periods} -body {
    edges --from 55.5 --periods 3 [file join $cases glitch.txt]
} -match glob -result [list 0 "edge_errors = 2\nedge_rises = 4\nedge_falls = 4\n" \
    "edges: */glitch.txt: the period from 61.0000 ms holds 2 rises and 2 falls\n"]

test edges-5.4 {too few periods exit 1 with nothing on standard output} -body {
    edges --from 51.5 [file join $cases clean.txt]
} -match glob -result [list 1 "" "edges: */clean.txt: in rises through its midpoint 8 times from 51.5000 ms, *\n"]

test edges-5.5 {a run that stops at 130 ms exits 1} -body {
    edges [truncated 262]
} -match glob -result [list 1 "" "edges: */truncated-262.txt: in rises through its midpoint 8 times from 50.0000 ms, *\n"]

test edges-5.6 {a missing file exits 1} -body {
    edges [file join [temporaryDirectory] missing.txt]
} -match glob -result [list 1 "" "edges: */missing.txt: cannot read the file: *\n"]

test edges-5.7 {an empty file exits 1} -body {
    set path [makeFile "" empty.txt]
    write $path ""
    edges $path
} -match glob -result [list 1 "" "edges: */empty.txt: the file is empty\n"]

test edges-5.8 {a garbled header exits 1} -body {
    edges [edited 1 "v(out)          v(vdd)" "v(vdd)          v(out)"]
} -match glob -result [list 1 "" "edges: */edited-*.txt: line 1: the header *\n"]

test edges-5.9 {a garbled number exits 1} -body {
    edges [edited 10 5.00000000e-01 5.0000000Oe-01]
} -match glob -result [list 1 "" "edges: */edited-*.txt: line 10: out \"5.0000000Oe-01\" is not a number\n"]

test edges-5.10 {a row of three fields exits 1} -body {
    edges [edited 3 "  1.00000000e+00 " " "]
} -match glob -result [list 1 "" "edges: */edited-*.txt: line 3: 3 fields, not 4\n"]

test edges-5.11 {times that go backwards exit 1} -body {
    edges [edited 6 2.00000000e-03 1.00000000e-03]
} -match glob -result [list 1 "" "edges: */edited-*.txt: line 6: the time goes backwards, *\n"]

test edges-5.12 {without a file or $SIGNOFF_DIR it exits 1} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    edges
} -cleanup restore_signoff_dir -result [list 1 "" "edges: \$SIGNOFF_DIR/edges.txt: \$SIGNOFF_DIR is not set\n"]

test edges-5.13 {two files print the usage} -body {
    edges [file join $cases clean.txt] [file join $cases clean.txt]
} -result [list 2 "" "usage: bin/edges ?--from MS? ?--periods N? ?FILE?\n"]

test edges-5.14 {an unknown option prints the usage} -body {
    edges --form 50 [file join $cases clean.txt]
} -result [list 2 "" "edges: --form is not an option\nusage: bin/edges ?--from MS? ?--periods N? ?FILE?\n"]

test edges-5.15 {an option without its value prints the usage} -body {
    edges [file join $cases clean.txt] --periods
} -result [list 2 "" "edges: --periods needs a value\nusage: bin/edges ?--from MS? ?--periods N? ?FILE?\n"]

test edges-5.16 {a start that is not a time prints the usage} -body {
    edges --from 50ms [file join $cases clean.txt]
} -result [list 2 "" "edges: --from \"50ms\" is not a time in ms\nusage: bin/edges ?--from MS? ?--periods N? ?FILE?\n"]

test edges-5.17 {no periods print the usage} -body {
    edges --periods 0 [file join $cases clean.txt]
} -result [list 2 "" "edges: --periods \"0\" is not a count of periods\nusage: bin/edges ?--from MS? ?--periods N? ?FILE?\n"]

test edges-5.18 {a start before the run prints the usage} -body {
    edges --from -5 [file join $cases clean.txt]
} -result [list 2 "" "edges: --from \"-5\" is not a time in ms\nusage: bin/edges ?--from MS? ?--periods N? ?FILE?\n"]

# A hand count of the edges of glitch.txt from 51 ms to 131 ms, in ms.
# Each edge time is read off the two rows either side of its threshold
# crossing and interpolated between them. out steps 0, 0.5, 1 at rises
# and 1, 0.5, 0 at falls, which puts a rise or a fall 0.15 ms after its
# row at 0.5. The glitch steps 1, 0, 1 from 65.0 ms, so it crosses 0.35
# at 65.325 ms and 0.65 at 65.825 ms. The least and greatest rows of in
# are 0.45 and 0.55, and in is 0.5 at 51, 61 ... 131 ms with the row
# before it below, so the periods start there.
set counted {
    54.15 64.15 65.825 74.15 84.15 94.15 104.15 114.15 124.15
    59.15 65.325 69.15 79.15 89.15 99.15 109.15 119.15 129.15
    2 9 9
    51 1 1  61 2 2  71 1 1  81 1 1  91 1 1  101 1 1  111 1 1  121 1 1
}

# the same list from the counter
proc counter {path} {
    set waveform [gaiter::edges::read_waveform $path]
    set found [gaiter::edges::edges [dict get $waveform time] [dict get $waveform out] [dict get $waveform vdd]]
    set result {}
    foreach key {rises falls} {
        foreach time [dict get $found $key] {
            if {$time >= 0.051 && $time < 0.131} {
                lappend result [expr {$time * 1e3}]
            }
        }
    }
    set counts [gaiter::edges::count $waveform 0.05 8]
    lappend result [dict get $counts errors] [dict get $counts rises] [dict get $counts falls]
    foreach period [dict get $counts periods] {
        lassign $period start rises falls
        lappend result [expr {$start * 1e3}] $rises $falls
    }
    return $result
}

test edges-6.1 {the counter agrees with the count read from each row} -body {
    counter [file join $cases glitch.txt]
} -match near -result $counted

cleanupTests
