package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
source -encoding utf-8 [file join $project lib gaiter ready.tcl]
source -encoding utf-8 [file join $project lib gaiter edges.tcl]
set cases [file join $tests cases clock]
set command [file join $project bin clock]
set written [makeDirectory clock]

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

# Numbers match within 1e-3, which is 1 us for times in ms and 1 pA for
# currents in nA, lists match element by element, and other words match
# exactly.
proc near {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) <= 1e-3}]
    }
    if {[llength $expected] == 1 && [lindex $expected 0] eq $expected} {
        return [expr {$expected eq $actual}]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![near $want $got]} {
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

# first_edge in ms, errors, current in nA and the start in ms and count
# of each period of the window
proc figures {result} {
    list [expr {[dict get $result first_edge] * 1e3}] [dict get $result errors] \
        [expr {[dict get $result current] * 1e9}] \
        [lmap period [dict get $result periods] {
            lassign $period start count
            list [milliseconds $start] $count
        }]
}

proc judge {path {periods 16} {from 0.005}} {
    figures [gaiter::edges::clock [gaiter::edges::read_clock $path] $periods $from]
}

proc case {name} {
    gaiter::edges::read_clock [file join $::cases $name.txt]
}

# the periods from first to last ms, each with one edge
proc steady {first last} {
    set periods {}
    for {set start $first} {$start <= $last} {incr start 10} {
        lappend periods [list [format %.4f $start] 1]
    }
    return $periods
}

# the periods from first to last ms, each without an edge
proc silent {first last} {
    lmap period [steady $first $last] {
        lset period 1 0
    }
}

# a case with clk set to the given fractions of vdd at the rows of the
# given times in ms
proc bumped {name args} {
    set waveform [case $name]
    set clk [dict get $waveform clk]
    set vdd [dict get $waveform vdd]
    foreach {time fraction} $args {
        set row [expr {round($time * 2)}]
        lset clk $row [expr {$fraction * [lindex $vdd $row]}]
    }
    dict set waveform clk $clk
}

# the rises and falls of clk in a waveform, in ms
proc edge_times {waveform} {
    set found [gaiter::edges::edges [dict get $waveform time] [dict get $waveform clk] [dict get $waveform vdd]]
    list [milliseconds [dict get $found rises]] [milliseconds [dict get $found falls]]
}

# the first lines of a case, and the first characters of the line after
proc truncated {name count {characters 0}} {
    set lines [split [slurp [file join $::cases $name.txt]] \n]
    set text [join [lrange $lines 0 $count-1] \n]\n[string range [lindex $lines $count] 0 $characters-1]
    set path [file join $::written $name-$count-$characters.txt]
    write $path $text
    return $path
}

# a copy of a case with one line edited
proc edited {name number from to} {
    set lines [split [slurp [file join $::cases $name.txt]] \n]
    set line [lindex $lines $number-1]
    if {[string first $from $line] < 0} {
        error "line $number of $name holds no \"$from\""
    }
    lset lines $number-1 [string map [list $from $to] $line]
    set path [file join $::written edited-[incr ::edits].txt]
    write $path [join $lines \n]
    return $path
}
set edits 0

# exit status, standard output and standard error of bin/clock
proc run_clock {args} {
    set output [file join $::written clock.out]
    set errors [file join $::written clock.err]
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

# The cases were written by tests/cases/clock/generate.tcl. Each runs
# from 0 to 200 ms in rows 0.5 ms apart. in rises through its midpoint at
# 1, 11 ... 191 ms, so the full flicker periods start at 1, 11 ... 181 ms
# and the one from 191 ms is cut off by the run's end. vdd ramps to 1 V
# over the first 1 ms unless the case says otherwise, so clk is judged
# from the row at 1 ms. clk toggles 4 ms into a period unless the case
# says otherwise, and a rise crosses 0.65 of vdd, or a fall 0.35 of vdd,
# 0.15 ms after the row at the toggle. supply is 100 nA with a triangle
# of 1 uA more and 1 ms wide at each toggle, 500 nA ms each, unless the
# case says otherwise. The clean clock toggles at 15, 25 ... 195 ms.
#
# Unless a test says otherwise, the window is 16 periods from 5 ms. The
# first period start at or after 5 ms is 11 ms, so the window runs from
# 11 to 171 ms, 160 ms.

# the cases
test clock-1.1 {a clean clock starts at its first edge and has no errors} -body {
    judge [file join $cases clean.txt]
} -match near -result [list 15.15 0 150 [steady 11 161]]

# The period from 21 ms holds the edges at 25.15 and 28.15 ms, an error
# in the window, and the clock runs in the other phase after them. The
# window holds the 16 triangles from 15 to 165 ms and the one at 28 ms:
# 100 nA + 17 x 500 nA ms / 160 ms = 153.125 nA.
test clock-1.2 {one extra edge moves the start past its period} -body {
    judge [file join $cases extra.txt]
} -match near -result [list 35.15 1 153.125 [concat [steady 11 11] {{21 2}} [steady 31 161]]]

# The period from 21 ms holds no edge, and the window holds 15
# triangles: 100 nA + 15 x 500 nA ms / 160 ms = 146.875 nA.
test clock-1.3 {one missed edge moves the start past its period} -body {
    judge [file join $cases missed.txt]
} -match near -result [list 35.15 1 146.875 [concat [steady 11 11] {{21 0}} [steady 31 161]]]

test clock-1.4 {a bump to 0.55 of vdd and a dip to 0.45 of vdd are no edges} -body {
    list [judge [file join $cases glitch.txt]] [lmap times [edge_times [case glitch]] {lrange $times 0 2}]
} -match near -result [list [list 15.15 0 150 [steady 11 161]] {{15.1500 35.1500 55.1500} {25.1500 45.1500 65.1500}}]

# clk follows vdd up and is high at the row at 1 ms, where vdd has
# settled, which is its first state and no edge. It falls at 2.15 ms, in
# the period from 1 ms, and the periods from 11 to 41 ms hold no edge, so
# the start is the divider's first rise, at 55.15 ms. The window of 8
# periods from 0 s runs from 1 to 81 ms, counts the four periods without
# an edge and holds the triangles at 2, 55, 65 and 75 ms:
# 100 nA + 4 x 500 nA ms / 80 ms = 125 nA.
test clock-1.5 {a false edge at power-up does not start the clock before a late real start} -body {
    list [lindex [edge_times [case power_up]] 1 0] [judge [file join $cases power_up.txt] 8 0]
} -match near -result [list 2.1500 [list 55.15 4 125 [concat [steady 1 1] [silent 11 41] [steady 51 71]]]]

# The period from 11 ms, before the divider's first toggle, is a missed
# edge in the window, which holds the 15 triangles from 25 to 165 ms:
# 100 nA + 15 x 500 nA ms / 160 ms = 146.875 nA.
test clock-1.6 {a divider that wakes high starts at its first edge, a fall} -body {
    list [lmap times [edge_times [case wake_high]] {lindex $times 0}] [judge [file join $cases wake_high.txt]]
} -match near -result [list {35.1500 25.1500} [list 25.15 1 146.875 [concat [silent 11 11] [steady 21 161]]]]

test clock-1.7 {a divider that wakes low starts at its first edge, a rise} -body {
    list [lmap times [edge_times [case wake_low]] {lindex $times 0}] [judge [file join $cases wake_low.txt]]
} -match near -result [list {25.1500 35.1500} [list 25.15 1 146.875 [concat [silent 11 11] [steady 21 161]]]]

# The fall is dated at the row at 41 ms, where clk is 0.35 of vdd, and
# in is 0.5 there, so the fall and the period start are the same number.
# Were the fall in the period before, that period would hold two edges
# and its own none, and the start would be 55.15 ms.
test clock-1.8 {an edge exactly on a period start belongs to the period that starts there} -body {
    set waveform [case boundary]
    set starts [gaiter::ready::periods [dict get $waveform time] [dict get $waveform in]]
    set found [gaiter::edges::edges [dict get $waveform time] [dict get $waveform clk] [dict get $waveform vdd]]
    list [expr {[lindex $starts 4] in [dict get $found falls]}] [judge [file join $cases boundary.txt]]
} -match near -result [list 1 [list 15.15 0 150 [steady 11 161]]]

# The divider stops after its toggle at 145 ms, so the periods from 151
# to 181 ms hold no edge and no edge starts the clock. The periods of the
# window from 11 to 141 ms hold one edge each, but with no start all 16
# are errors. The window holds the 14 triangles from 15 to 145 ms:
# 100 nA + 14 x 500 nA ms / 160 ms = 143.75 nA.
test clock-1.9 {a run with no start has its end as first edge and every period as an error} -body {
    judge [file join $cases stuck.txt]
} -match near -result [list 200 16 143.75 [concat [steady 11 141] [silent 151 161]]]

# From 5 ms the run holds the 18 full periods from 11 to 181 ms.
test clock-1.10 {a window longer than the run holds fails, also where the run has no start} -body {
    refusal {judge [file join $cases stuck.txt] 20}
} -result {the run holds 18 full flicker periods from 5.0000 ms, fewer than the window's 20}

# The divider starts at 125 ms. From 115 ms the run holds the seven full
# periods from 121 to 181 ms.
test clock-1.11 {a window that runs past the run's last full period fails} -body {
    refusal {judge [file join $cases late.txt] 16 0.115}
} -result {the run holds 7 full flicker periods from 115.0000 ms, fewer than the window's 16}

# supply is 1 uA up to 120.5 ms, 100 nA from 121 to 191 ms and 1 uA from
# 191.5 ms, so the mean is 100 nA only over a window that ends at the end
# of the last full period, at 191 ms.
test clock-1.12 {a window of the seven periods that the run holds ends at the last full period} -body {
    judge [file join $cases late.txt] 7 0.115
} -match near -result [list 125.15 0 100 [steady 121 181]]

test clock-1.13 {a window one period longer than the run holds fails} -body {
    refusal {judge [file join $cases late.txt] 8 0.115}
} -result {the run holds 7 full flicker periods from 115.0000 ms, fewer than the window's 8}

# From 45 ms the run holds the 14 full periods from 51 to 181 ms.
test clock-1.14 {the window of bin/clock, 16 periods from 45 ms, fails on a run to 200 ms} -body {
    refusal {judge [file join $cases power_up.txt] 16 0.045}
} -result {the run holds 14 full flicker periods from 45.0000 ms, fewer than the window's 16}

# An extra pair of edges in the partial period from 191 ms is in no full
# period, and the same pair in the last full period, from 181 ms, leaves
# no start.
test clock-1.15 {only full periods count} -body {
    list [figures [gaiter::edges::clock [bumped clean 197.5 0] 16 0.005]] \
        [figures [gaiter::edges::clock [bumped clean 187.5 1] 16 0.005]]
} -match near -result [list [list 15.15 0 150 [steady 11 161]] [list 200 16 150 [steady 11 161]]]

# clk is 0.05 of vdd, low, at the row at 1 ms, where vdd has settled,
# and follows vdd up at 3 ms. The rows at 3.0 and 3.5 ms hold 0.525 and
# 1 of vdd, so it rises through 0.65 at 3.0 + 0.5 x 0.125 / 0.475 =
# 3.1316 ms, in the period from 1 ms. As in power_up.txt the periods from
# 11 to 41 ms hold no edge, the start is the divider's first fall, at
# 55.15 ms, and the window from 1 to 81 ms has four errors and the
# triangles at 3, 55, 65 and 75 ms, 125 nA.
test clock-1.16 {a false rise at power-up from clk held low does not start the clock before a late real start} -body {
    list [lindex [edge_times [case power_low]] 0 0] [judge [file join $cases power_low.txt] 8 0]
} -match near -result [list 3.1316 [list 55.15 4 125 [concat [steady 1 1] [silent 11 41] [steady 51 71]]]]

# vdd ramps over 4 ms and first reaches 0.95 V at the row at 4 ms. The
# toggle at 0.5 ms leaves clk in the band at the row at 0.5 ms and high at
# 1 ms. Judged from t = 0, clk would fall at the toggle at 2 ms, from 0.5
# of 0.5 V at the row at 2.0 ms to 0 of 0.625 V at 2.5 ms, through 0.35
# of vdd at 2.0 + 0.5 x 0.075 / 0.29375 = 2.1277 ms, in the period from
# 1 ms. Judged from 4 ms, clk is low there first, so that period holds
# no edge, one error in a window from 0 s. The 18 periods from 1 ms end
# at 181 ms and hold the triangles from 15 to 175 ms:
# 100 nA + 17 x 500 nA ms / 180 ms = 147.2222 nA.
test clock-1.17 {a divider that toggles while vdd ramps gives no edge before vdd settles} -body {
    list [lindex [edge_times [case slow_ramp]] 1 0] [judge [file join $cases slow_ramp.txt] 18 0]
} -match near -result [list 2.1277 [list 15.15 1 147.2222 [concat [silent 1 1] [steady 11 171]]]]

# The stray rise at 50.15 ms is alone in the period from 41 ms, and every
# period after holds one edge, but the divider's first fall follows it at
# 55.15 ms, 5 ms later, which is more than a quarter period from 10 ms.
# The start is that fall. The window counts the periods from 11 to 31 ms
# as errors and the one from 41 ms as right, and holds the triangles at
# 50 ms and from 55 to 165 ms: 100 nA + 13 x 500 nA ms / 160 ms =
# 140.625 nA.
test clock-1.18 {a stray edge alone in the period before a late start, off the clock's phase, is refused} -body {
    judge [file join $cases stray.txt]
} -match near -result [list 55.15 3 140.625 [concat [silent 11 31] [steady 41 161]]]

# At 45.15 ms the stray rise is 10 ms before the divider's first fall, at
# the clock's own phase, and is taken as the start. This is the limit
# that the counter documents, since such an edge cannot be told from a
# clock edge. The window is as for stray.txt.
test clock-1.19 {a stray edge alone in the period before a late start, at the clock's phase, is the start} -body {
    judge [file join $cases stray_in_phase.txt]
} -match near -result [list 45.15 3 140.625 [concat [silent 11 31] [steady 41 161]]]

# clk at 0.8 of vdd at the rows at 50.5 and 51 ms, while it is low, rises
# through 0.65 at 50.0 + 0.5 x 0.65 / 0.8 = 50.4063 ms and falls through
# 0.35 at 51.0 + 0.5 x 0.45 / 0.8 = 51.2813 ms, 0.875 ms apart on either
# side of the period start at 51 ms. The periods from 41 and 51 ms each
# hold two edges, two errors, and the start is the fall at 65.15 ms.
# Listed as a miss. At 43.15 ms the stray rise is 12 ms before the
# divider's first fall, 2 ms off the clock's phase and within the quarter
# period that the spacing allows, so it is taken as the start. Sample 13
# of clock_start_mismatch in the sign-off run did the same with a fall
# at power-up 12.3 ms before its clock's first edge. The start should be
# the fall at 55.15 ms, and the window is then as for stray.txt.
test clock-1.25 {a stray edge alone in the period before a late start, 2 ms off the clock's phase, is refused} -body {
    judge [file join $cases stray_near_phase.txt]
} -match near -result [list 55.15 3 140.625 [concat [silent 11 31] [steady 41 161]]]

test clock-1.20 {a glitch pair across a period start is an extra edge in each of the two periods} -body {
    set waveform [bumped clean 50.5 0.8 51 0.8]
    list [lmap times [edge_times $waveform] {lindex $times 2}] [figures [gaiter::edges::clock $waveform 16 0.005]]
} -match near -result [list {50.4063 51.2813} [list 65.15 2 150 [concat [steady 11 31] {{41 2} {51 2}} [steady 61 161]]]]

# After the clean start, the extra fall at 62.15 ms puts two edges in
# the period from 61 ms, and with no toggle at 75 ms the period from 71
# ms holds none. The start moves past them to the fall at 85.15 ms, while
# the window stays where from puts it and counts both as errors. It holds
# the 16 triangles from 15 to 165 ms with the one at 62 ms and without
# the one at 75 ms, 150 nA.
test clock-1.21 {an extra and a missed edge move the start, and the window from from counts them} -body {
    judge [file join $cases extra_missed.txt]
} -match near -result [list 85.15 2 150 [concat [steady 11 51] {{61 2} {71 0}} [steady 81 161]]]

# The divider first toggles at 76 ms, 5 ms into the period from 71 ms,
# and rises at 76.15 ms. The window of 14 periods from 45 ms runs from 51
# to 191 ms whatever the start, so the periods from 51 and 61 ms are
# missed edges, and it holds the 12 triangles from 76 to 186 ms:
# 100 nA + 12 x 500 nA ms / 140 ms = 142.8571 nA.
test clock-1.22 {a start after the window's start is errors in the first periods of the window} -body {
    judge [file join $cases delayed.txt] 14 0.045
} -match near -result [list 76.15 2 142.8571 [concat [silent 51 61] [steady 71 181]]]

# The divider stops after its toggle at 35 ms, so the last full period,
# from 181 ms, holds no edge and no edge starts the clock. first_edge is
# the last row, at 200 ms, and all 16 periods are errors, though the
# periods from 11 to 31 ms hold one edge each. The window holds the
# triangles at 15, 25 and 35 ms: 100 nA + 3 x 500 nA ms / 160 ms =
# 109.375 nA.
test clock-1.23 {a clock that stops at 40 ms has no start} -body {
    judge [file join $cases stopped.txt]
} -match near -result [list 200 16 109.375 [concat [steady 11 31] [silent 41 161]]]

# The divider first toggles at 185 ms, in the last full period, and
# again at 195 ms, in the partial period from 191 ms. The rise at
# 185.15 ms is the only edge of every full period from its own to the
# last, and the fall at 195.15 ms follows it one period later, so
# by the counter's rule it is the start. The window of 18 periods from
# 5 ms runs from 11 to 191 ms, with 17 periods without an edge and the
# triangle at 185 ms: 100 nA + 500 nA ms / 180 ms = 102.7778 nA.
test clock-1.24 {a start in the last full period is found by the edge that follows it in the partial period} -body {
    judge [file join $cases final.txt] 18
} -match near -result [list 185.15 17 102.7778 [concat [silent 11 171] [steady 181 181]]]

test clock-1.26 {started says whether the run has a start} -body {
    lmap name {clean stuck} {dict get [gaiter::edges::clock [case $name] 16 0.005] started}
} -result {1 0}

# the current
#
# The clean clock's window runs from 11 to 171 ms, 160 ms, and holds the
# 16 triangles from 15 to 165 ms:
# 100 nA + 16 x 500 nA ms / 160 ms = 100 nA + 50 nA = 150 nA.
test clock-2.1 {the mean current over the window against a hand value} -body {
    lindex [judge [file join $cases clean.txt]] 2
} -match near -result 150

# In current_up.txt and current_down.txt the divider first rises at
# 55.15 ms, in the period from 51 ms, and supply is one level from the
# row at 11 ms to the row at 171 ms and another outside. The mean is the
# inner level only over exactly the window that from fixes. A window
# from 5 ms itself, from the period of the first edge, one period early
# or late, or to the run's end would take in some of the outer level.
test clock-2.2 {the current is over the window from from, with less current before its start and after it} -body {
    judge [file join $cases current_up.txt]
} -match near -result [list 55.15 4 400 [concat [silent 11 41] [steady 51 161]]]

test clock-2.3 {the current is over the window from from, with more current before its start and after it} -body {
    judge [file join $cases current_down.txt]
} -match near -result [list 55.15 4 100 [concat [silent 11 41] [steady 51 161]]]

# From 11 to 21 ms: 100 nA + 500 nA ms / 10 ms = 150 nA. From 11 to 31
# ms of current_up.txt: 400 nA.
test clock-2.4 {a window of one period} -body {
    list [judge [file join $cases clean.txt] 1] [judge [file join $cases current_up.txt] 2]
} -match near -result [list [list 15.15 0 150 [steady 11 11]] [list 55.15 2 400 [silent 11 21]]]

test clock-2.5 {the trapezoidal mean cuts a sample span where the window edge lies} -body {
    list [gaiter::edges::Mean {0 1 2 3} {0 2 2 0} 0.5 2.5] [gaiter::edges::Mean {0 1 1 2} {1 1 3 3} 0 2] \
        [gaiter::edges::Mean {0 1 2} {4 0 4} 0.25 0.75]
} -match near -result {1.75 2 2}

# From 10.5 ms the window is from 11 to 171 ms, 400 nA. From 11.5 ms it
# is from 21 to 181 ms, with 400 nA for 150 ms, a mean of 250 nA over the
# 0.5 ms from the row at 171 ms to the next, and 100 nA for 9.5 ms:
# (60000 + 125 + 950) / 160 nA = 381.7188 nA.
test clock-2.6 {the window starts at the first period start at or after from} -body {
    list [lindex [judge [file join $cases current_up.txt] 16 0.0105] 2] \
        [lindex [judge [file join $cases current_up.txt] 16 0.0115] 2]
} -match near -result {400 381.7188}

# the dead band of clk, with clk low from 25 to 35 ms and high from 35
# to 45 ms. clk at 0.66 of vdd at the row at 30 ms rises through 0.65 at
# 29.5 + 0.5 x 0.65 / 0.66 = 29.9924 ms and falls through 0.35 at
# 30 + 0.5 x 0.31 / 0.66 = 30.2348 ms. With the edge at 25.15 ms the
# period from 21 ms holds three, two errors.
test clock-3.1 {clk reaching 0.64 of vdd is no edge} -body {
    figures [gaiter::edges::clock [bumped clean 30 0.64] 16 0.005]
} -match near -result [list 15.15 0 150 [steady 11 161]]

test clock-3.2 {clk reaching 0.66 of vdd is a rise and a fall, and the start moves past them} -body {
    set waveform [bumped clean 30 0.66]
    list [lmap times [edge_times $waveform] {lrange $times 1 2}] [figures [gaiter::edges::clock $waveform 16 0.005]]
} -match near -result [list {{29.9924 35.1500} {30.2348 45.1500}} [list 35.15 2 150 [concat [steady 11 11] {{21 3}} [steady 31 161]]]]

test clock-3.3 {clk falling to 0.36 of vdd is no edge} -body {
    figures [gaiter::edges::clock [bumped clean 40 0.36] 16 0.005]
} -match near -result [list 15.15 0 150 [steady 11 161]]

# The fall and rise near 40 ms join the rise at 35.15 ms in the period
# from 31 ms.
test clock-3.4 {clk falling to 0.34 of vdd is a fall and a rise, and the start moves past them} -body {
    figures [gaiter::edges::clock [bumped clean 40 0.34] 16 0.005]
} -match near -result [list 45.15 2 150 [concat [steady 11 21] {{31 3}} [steady 41 161]]]

# the limits
test clock-4.1 {a window of no periods fails} -body {
    refusal {gaiter::edges::clock [case clean] 0 0.005}
} -result {the window must hold at least one flicker period, not "0"}

test clock-4.2 {a window that is not a count fails} -body {
    list [refusal {gaiter::edges::clock [case clean] -1 0.005}] [refusal {gaiter::edges::clock [case clean] 1.5 0.005}]
} -result {{the window must hold at least one flicker period, not "-1"} {the window must hold at least one flicker period, not "1.5"}}

test clock-4.3 {a run to 10.5 ms, with one period start, fails} -body {
    refusal {gaiter::edges::clock [gaiter::edges::read_clock [truncated clean 23]] 16 0.005}
} -result {in rises through its midpoint once, which bounds no full flicker period}

test clock-4.4 {an input that never rises fails} -body {
    set waveform [case clean]
    dict set waveform in [lrepeat [llength [dict get $waveform in]] 0.5]
    refusal {gaiter::edges::clock $waveform 16 0.005}
} -result {in rises through its midpoint 0 times, which bounds no full flicker period}

test clock-4.5 {a failure carries the error code of the edge counter} -body {
    catch {gaiter::edges::clock [gaiter::edges::read_clock [truncated clean 23]] 16 0.005}
    set errorCode
} -result {GAITER EDGES}

# The one full period, from 1 to 11 ms, holds no edge, so there is no
# start, first_edge is the last row, at 11 ms, and the window of that one
# period is one error. supply is 100 nA through it.
test clock-4.6 {a run to 11 ms, with one full period, has no start} -body {
    judge [truncated clean 24] 1 0
} -match near -result {11 1 100 {{1 0}}}

test clock-4.7 {a window from a negative time or from no number fails} -body {
    list [refusal {gaiter::edges::clock [case clean] 16 -0.001}] [refusal {gaiter::edges::clock [case clean] 16 5ms}]
} -result {{the window must start at a time of 0 s or more, not "-0.001"} {the window must start at a time of 0 s or more, not "5ms"}}

# The last full period starts at 181 ms, so a window of one period from
# 175 ms is that period, and from 185 ms the run holds none.
test clock-4.8 {a window from after the last full period's start fails} -body {
    list [lindex [judge [file join $cases clean.txt] 1 0.175] 3] [refusal {judge [file join $cases clean.txt] 1 0.185}]
} -match near -result [list {{181 1}} {the run holds 0 full flicker periods from 185.0000 ms, fewer than the window's 1}]

test clock-4.9 {a window that the run does not hold fails with the error code of the edge counter} -body {
    catch {gaiter::edges::clock [case clean] 19 0.005} message
    list $message $errorCode
} -result {{the run holds 18 full flicker periods from 5.0000 ms, fewer than the window's 19} {GAITER EDGES}}

test clock-4.10 {a window from no decimal number fails} -body {
    lmap from {NaN 0x10 { 0.005} Inf} {refusal {gaiter::edges::clock [case clean] 16 $from}}
} -result {{the window must start at a time of 0 s or more, not "NaN"} {the window must start at a time of 0 s or more, not "0x10"} {the window must start at a time of 0 s or more, not " 0.005"} {the window must start at a time of 0 s or more, not "Inf"}}

# The period starts at 51, 71 and 141 ms come out a hair below the
# times that bin/clock prints for them, so each window must start there
# and not one period later.
test clock-4.11 {a window from a period start as printed starts at that period} -body {
    lmap from {0.051 0.071 0.141} {lindex [judge [file join $cases clean.txt] 1 $from] 3 0 0}
} -match near -result {51 71 141}

test clock-4.12 {a window the run holds only one full period of is said in the singular} -body {
    refusal {judge [file join $cases clean.txt] 2 0.175}
} -result {the run holds 1 full flicker period from 175.0000 ms, fewer than the window's 2}

test clock-4.13 {a run whose vdd never rises above 0 V fails} -body {
    set waveform [case clean]
    dict set waveform vdd [lrepeat [llength [dict get $waveform vdd]] -0.1]
    list [refusal {gaiter::edges::clock $waveform 16 0.005}] \
        [refusal {gaiter::edges::clock [dict set waveform vdd [lrepeat [llength [dict get $waveform vdd]] 0]] 16 0.005}]
} -result {{vdd never rises above 0 V} {vdd never rises above 0 V}}

# the file
test clock-5.1 {a missing file fails} -body {
    refusal {gaiter::edges::read_clock [file join [temporaryDirectory] missing.txt]}
} -match glob -result "*/missing.txt: cannot read the file: couldn't open *: no such file or directory"

test clock-5.2 {an empty file fails} -body {
    set path [makeFile "" empty.txt]
    write $path ""
    refusal {gaiter::edges::read_clock $path}
} -match glob -result "*/empty.txt: the file is empty"

test clock-5.3 {a file cut in the middle of a row fails} -body {
    refusal {gaiter::edges::read_clock [truncated clean 200 40]}
} -match glob -result {*/clean-200-40.txt: line 201: 3 fields, not 5}

test clock-5.4 {a garbled number fails} -body {
    refusal {gaiter::edges::read_clock [edited clean 32 1.10000000e-06 1.1OOOOOOOe-06]}
} -match glob -result {*/edited-*.txt: line 32: supply "1.1OOOOOOOe-06" is not a number}

test clock-5.5 {a header that names out instead of clk fails} -body {
    refusal {gaiter::edges::read_clock [edited clean 1 v(clk) v(out)]}
} -match glob -result {*/edited-*.txt: line 1: the header "time v(in) v(out) v(vdd) supply" does not name the five columns time, in, clk, vdd and supply}

test clock-5.6 {a header without supply fails} -body {
    refusal {gaiter::edges::read_clock [edited clean 1 supply ""]}
} -match glob -result {*/edited-*.txt: line 1: the header "time v(in) v(clk) v(vdd)" does not name the five columns time, in, clk, vdd and supply}

test clock-5.7 {a failure to read carries the error code of the edge counter} -body {
    catch {gaiter::edges::read_clock [truncated clean 200 40]}
    set errorCode
} -result {GAITER EDGES}

test clock-5.8 {names without v( ) are read} -body {
    judge [edited clean 1 " time            v(in)           v(clk)          v(vdd)          supply" "time in clk vdd supply"]
} -match near -result [list 15.15 0 150 [steady 11 161]]

# Listed as a miss: a file cut inside the last number of its last row
# is read, since what is left of the number is a number. The last row of
# late.txt holds a supply of 1.00000000e-06 A, which, cut to 1.0000, is
# read as 1 A.
test clock-5.9 {a file cut inside the last number of its last row fails} -body {
    refusal {gaiter::edges::read_clock [truncated late 401 74]}
} -match glob -result {*/late-401-74.txt: line 402: *}

# the command
test clock-6.1 {success prints only the three figures} -body {
    run_clock --from 5 [file join $cases clean.txt]
} -result [list 0 "first_edge_ms = 15.1500\nedge_errors = 0\nidd_na = 150\n" ""]

test clock-6.2 {without a file it reads clock.txt in $SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) [makeDirectory run-folder]
    file copy -force [file join $cases current_down.txt] [file join $env(SIGNOFF_DIR) clock.txt]
} -body {
    run_clock --from 5
} -cleanup restore_signoff_dir -match glob -result [list 0 "first_edge_ms = 55.1500\nedge_errors = 4\nidd_na = 100\n" \
    "clock: */clock.txt: the period from 11.0000 ms holds 0 edges\nclock: */clock.txt: the period from 21.0000 ms holds 0 edges\nclock: */clock.txt: the period from 31.0000 ms holds 0 edges\nclock: */clock.txt: the period from 41.0000 ms holds 0 edges\n"]

# The window of 8 periods from 45 ms runs from 51 to 131 ms.
test clock-6.3 {the window is set in periods} -body {
    run_clock --periods 8 [file join $cases power_up.txt]
} -result [list 0 "first_edge_ms = 55.1500\nedge_errors = 0\nidd_na = 150\n" ""]

# From 45 ms the run holds the 14 full periods from 51 to 181 ms.
test clock-6.4 {a window that the run does not hold exits 1} -body {
    run_clock [file join $cases late.txt]
} -match glob -result [list 1 "" \
    "clock: */late.txt: the run holds 14 full flicker periods from 45.0000 ms, fewer than the window's 16\n"]

# the figures of clock-1.9
test clock-6.5 {a run with no start is said on standard error} -body {
    run_clock --from 5 [file join $cases stuck.txt]
} -match glob -result [list 0 "first_edge_ms = 200.0000\nedge_errors = 16\nidd_na = 143.8\n" \
    "clock: */stuck.txt: no edge of clk is followed by one edge in every full flicker period up to the run's end at 200.0000 ms, so all 16 periods of the window are errors\nclock: */stuck.txt: the period from 151.0000 ms holds 0 edges\nclock: */stuck.txt: the period from 161.0000 ms holds 0 edges\n"]

test clock-6.6 {a missing file exits 1} -body {
    run_clock [file join [temporaryDirectory] missing.txt]
} -match glob -result [list 1 "" "clock: */missing.txt: cannot read the file: *\n"]

test clock-6.7 {an empty file exits 1} -body {
    set path [makeFile "" empty.txt]
    write $path ""
    run_clock $path
} -match glob -result [list 1 "" "clock: */empty.txt: the file is empty\n"]

test clock-6.8 {a file cut in the middle of a row exits 1} -body {
    run_clock [truncated clean 200 40]
} -match glob -result [list 1 "" "clock: */clean-200-40.txt: line 201: 3 fields, not 5\n"]

test clock-6.9 {a garbled number exits 1} -body {
    run_clock [edited clean 32 1.10000000e-06 1.1OOOOOOOe-06]
} -match glob -result [list 1 "" "clock: */edited-*.txt: line 32: supply \"1.1OOOOOOOe-06\" is not a number\n"]

test clock-6.10 {a garbled header exits 1} -body {
    run_clock [edited clean 1 v(clk) v(out)]
} -match glob -result [list 1 "" "clock: */edited-*.txt: line 1: the header *\n"]

test clock-6.11 {a run too short for one period exits 1} -body {
    run_clock [truncated clean 23]
} -match glob -result [list 1 "" "clock: */clean-23-0.txt: in rises through its midpoint once, which bounds no full flicker period\n"]

test clock-6.12 {without a file or $SIGNOFF_DIR it exits 1} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    run_clock
} -cleanup restore_signoff_dir -result [list 1 "" "clock: \$SIGNOFF_DIR/clock.txt: \$SIGNOFF_DIR is not set\n"]

test clock-6.13 {two files print the usage} -body {
    run_clock [file join $cases clean.txt] [file join $cases clean.txt]
} -result [list 2 "" "usage: bin/clock ?--from MS? ?--periods N? ?FILE?\n"]

test clock-6.14 {an unknown option prints the usage} -body {
    run_clock --to 50 [file join $cases clean.txt]
} -result [list 2 "" "clock: --to is not an option\nusage: bin/clock ?--from MS? ?--periods N? ?FILE?\n"]

test clock-6.15 {an option without its value prints the usage} -body {
    run_clock [file join $cases clean.txt] --periods
} -result [list 2 "" "clock: --periods needs a value\nusage: bin/clock ?--from MS? ?--periods N? ?FILE?\n"]

test clock-6.16 {no periods print the usage} -body {
    list [run_clock --periods 0 [file join $cases clean.txt]] [run_clock --periods 8x [file join $cases clean.txt]]
} -result [list [list 2 "" "clock: --periods \"0\" is not a count of periods\nusage: bin/clock ?--from MS? ?--periods N? ?FILE?\n"] \
    [list 2 "" "clock: --periods \"8x\" is not a count of periods\nusage: bin/clock ?--from MS? ?--periods N? ?FILE?\n"]]

# From 0 ms the window of 8 periods runs from 1 to 81 ms, with the
# figures of clock-1.5. From 4.5e1 ms, 45 ms, it runs from 51 to 131 ms,
# as in clock-6.3.
test clock-6.17 {--from sets the window's start in ms} -body {
    list [run_clock --from 0 --periods 8 [file join $cases power_up.txt]] \
        [run_clock --periods 8 --from 4.5e1 [file join $cases power_up.txt]]
} -match glob -result [list [list 0 "first_edge_ms = 55.1500\nedge_errors = 4\nidd_na = 125\n" \
    "clock: */power_up.txt: the period from 11.0000 ms holds 0 edges\nclock: */power_up.txt: the period from 21.0000 ms holds 0 edges\nclock: */power_up.txt: the period from 31.0000 ms holds 0 edges\nclock: */power_up.txt: the period from 41.0000 ms holds 0 edges\n"] \
    [list 0 "first_edge_ms = 55.1500\nedge_errors = 0\nidd_na = 150\n" ""]]

test clock-6.18 {a negative --from prints the usage} -body {
    run_clock --from -5 [file join $cases clean.txt]
} -result [list 2 "" "clock: --from \"-5\" is not a time in ms\nusage: bin/clock ?--from MS? ?--periods N? ?FILE?\n"]

test clock-6.19 {a --from that is no number prints the usage} -body {
    list [run_clock --from 5ms [file join $cases clean.txt]] [run_clock --from 1e400 [file join $cases clean.txt]]
} -result [list [list 2 "" "clock: --from \"5ms\" is not a time in ms\nusage: bin/clock ?--from MS? ?--periods N? ?FILE?\n"] \
    [list 2 "" "clock: --from \"1e400\" is not a time in ms\nusage: bin/clock ?--from MS? ?--periods N? ?FILE?\n"]]

test clock-6.20 {--from without its value prints the usage} -body {
    run_clock [file join $cases clean.txt] --from
} -result [list 2 "" "clock: --from needs a value\nusage: bin/clock ?--from MS? ?--periods N? ?FILE?\n"]

# From 150 ms the run holds the four full periods from 151 to 181 ms,
# and from 5 ms the 18 from 11 to 181 ms.
test clock-6.21 {a window from too late or of too many periods exits 1} -body {
    list [run_clock --from 150 [file join $cases clean.txt]] [run_clock --from 5 --periods 19 [file join $cases clean.txt]]
} -match glob -result [list \
    [list 1 "" "clock: */clean.txt: the run holds 4 full flicker periods from 150.0000 ms, fewer than the window's 16\n"] \
    [list 1 "" "clock: */clean.txt: the run holds 18 full flicker periods from 5.0000 ms, fewer than the window's 19\n"]]

# the figures of clock-1.22, with the current to four digits
test clock-6.22 {the periods of a late start in the window are said on standard error} -body {
    run_clock --periods 14 [file join $cases delayed.txt]
} -match glob -result [list 0 "first_edge_ms = 76.1500\nedge_errors = 2\nidd_na = 142.9\n" \
    "clock: */delayed.txt: the period from 51.0000 ms holds 0 edges\nclock: */delayed.txt: the period from 61.0000 ms holds 0 edges\n"]

# A hand count of power_up.txt, read row by row. The least and greatest
# rows of in are 0.45 and 0.55, so its midpoint is 0.5, and in is 0.5 at
# 1, 11 ... 191 ms with the row before below, so the full periods start
# at 1, 11 ... 181 ms. vdd is 0, 0.5 and 1 V at the rows at 0, 0.5 and
# 1 ms, so clk is judged from the row at 1 ms. clk, as a fraction of vdd:
#   row 1.0 ms: 1, high: the first state, no edge
#   rows 2.0 and 2.5 ms: 0.5, 0: a fall through 0.35 at
#     2.0 + 0.5 x 0.15 / 0.5 = 2.15 ms, in the period from 1 ms
#   0 from 2.5 to 54.5 ms, so the periods from 11 to 41 ms hold none
#   rows 55.0 and 55.5 ms: 0.5, 1: a rise through 0.65 at 55.15 ms
#   rows 65.0 and 65.5 ms: 0.5, 0: a fall through 0.35 at 65.15 ms
#   and so on at 75.15, 85.15 ... 185.15 ms, one in each period to the
#   last full one, from 181 ms, and at 195.15 ms, in no full period
# The last period that does not hold one edge is the one from 41 ms, and
# the rise at 55.15 ms is followed by the fall at 65.15 ms one period
# later, so the start is 55.15 ms. The window of 18 periods from 0 s runs
# from 1 to 181 ms, the periods from 11 to 41 ms are its 4 errors, and
# supply is 100 nA over its 180 ms with the 14 triangles of 500 nA ms at
# 2 ms and at 55, 65 ... 175 ms:
# (180 x 100 + 14 x 500) / 180 nA = 25000 / 180 nA = 138.8889 nA.
set counted {
    2.15 {} {} {} {} 55.15
    55.15 4 138.8889
    1 1  11 0  21 0  31 0  41 0  51 1  61 1  71 1  81 1  91 1  101 1  111 1  121 1  131 1  141 1  151 1
    161 1  171 1
}

# the same list from the counter: the edges in each period from 1 to
# 51 ms, then first_edge, errors and the current, then the start and
# count of each period of the window
proc counter {path} {
    set waveform [gaiter::edges::read_clock $path]
    set times [dict get $waveform time]
    set starts [gaiter::ready::periods $times [dict get $waveform in]]

    # rows from 1 ms, the third row
    set found [gaiter::edges::edges [lrange $times 2 end] [lrange [dict get $waveform clk] 2 end] \
        [lrange [dict get $waveform vdd] 2 end]]
    set edges [lsort -real [concat [dict get $found rises] [dict get $found falls]]]
    set result {}
    foreach period [lrange [gaiter::ready::tally $starts $edges] 0 5] {
        lappend result [lmap time [lindex $period 1] {expr {$time * 1e3}}]
    }
    set counts [gaiter::edges::clock $waveform 18 0]
    lappend result [expr {[dict get $counts first_edge] * 1e3}] [dict get $counts errors] \
        [expr {[dict get $counts current] * 1e9}]
    foreach period [dict get $counts periods] {
        lassign $period start count
        lappend result [expr {$start * 1e3}] $count
    }
    return $result
}

test clock-7.1 {the counter agrees with the count read from each row} -body {
    counter [file join $cases power_up.txt]
} -match near -result $counted

cleanupTests
