package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
source -encoding utf-8 [file join $project lib gaiter ngspice.tcl]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [dict get $options -errorcode] $message
}

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

set root [makeDirectory ngspice]
set runs [file join $root build gaiter runs]

# a first-order low-pass filter of 159 Hz, at five points a decade
set lowpass {rc low-pass
v1 i 0 dc 1 ac 1
r1 i o 1k
c1 o 0 1u
.control
ac dec 5 10 10k
meas ac fc when vdb(o)=-3
op
print v(o)
echo FC_Fast_Hz = 101.2
.endc
.end
}

test ngspice-1.1 {figures from meas, print and echo} -body {
    set figures [gaiter::ngspice::run $lowpass -name lowpass -root $root -expect {fc v(o) fc_fast_hz}]
    list [dict keys $figures] [expr {abs([dict get $figures fc] - 159.15) < 1}] \
        [dict get $figures v(o)] [dict get $figures fc_fast_hz]
} -result {{fc v(o) fc_fast_hz} 1 1.000000e+00 101.2}

test ngspice-1.2 {each run has its own folder with the settings and the deck} -body {
    set before [glob -nocomplain -tails -directory $runs lowpass-*]
    gaiter::ngspice::run $lowpass -name lowpass -root $root
    gaiter::ngspice::run $lowpass -name lowpass -root $root
    set made [lsort [lmap folder [glob -tails -directory $runs lowpass-*] {
        if {$folder in $before} continue
        set folder
    }]]
    set folder [file join $runs [lindex $made 0]]
    list [llength $made] [expr {[lindex $made 0] ne [lindex $made 1]}] \
        [slurp [file join $folder .spiceinit]] \
        [expr {[slurp [file join $folder deck.sp]] eq [string map {".control\n" ".control\nstop after 1000000\n"} $lowpass]}] \
        [file exists [file join $folder run.log]]
} -result [list 2 1 "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=12\n" 1 1]

test ngspice-1.3 {runs are counted, failed ones too} -body {
    set before [gaiter::ngspice::count]
    gaiter::ngspice::run $lowpass -name count -root $root
    catch {gaiter::ngspice::run $lowpass -name count -root $root -expect gain}
    expr {[gaiter::ngspice::count] - $before}
} -result 2

test ngspice-1.4 {the project root is the default} -body {
    lindex [refusal {gaiter::ngspice::run $lowpass -name default -expect not_printed}] 1
} -match glob -result "$project/build/gaiter/runs/default-*: not_printed was not printed"

test ngspice-2.1 {syntax error in the deck} -body {
    refusal {gaiter::ngspice::run [string map {"r1 i o 1k" "r1 i o 1k 2k 3k"} $lowpass] -name syntax -root $root}
} -match glob -result [list {GAITER NGSPICE} "$runs/syntax-*: ngspice exited with status 1; Error on line 3 or its substitute:*"]

test ngspice-2.2 {dropped device line} -body {
    refusal {gaiter::ngspice::run [string map {"c1 o 0 1u" "c1 o"} $lowpass] -name dropped -root $root}
} -match glob -result [list {GAITER NGSPICE} "$runs/dropped-*: Warning: 'c1 o' is not a valid capacitor instance line, ignored!*"]

test ngspice-2.3 {failed measure} -body {
    refusal {gaiter::ngspice::run [string map {"10 10k" "10 100"} $lowpass] -name measure -root $root}
} -match glob -result [list {GAITER NGSPICE} "$runs/measure-*: Error: measure  fc  when(WHEN) : out of interval; meas ac fc when vdb(o)=-3.000000e+00 failed!"]

# The control section carries the limit. After it, batch mode runs the
# netlist's analyses again, which find no data to save, and ngspice exits
# with status 1.
test ngspice-2.4 {failed measure in the netlist} -body {
    refusal {gaiter::ngspice::run {rc low-pass
v1 i 0 dc 1 ac 1
r1 i o 1k
c1 o 0 1u
.ac dec 5 10 100
.meas ac fc when vdb(o)=-3
.control
run
.endc
.end
} -name netlist -root $root}
} -match glob -result [list {GAITER NGSPICE} "$runs/netlist-*: ngspice exited with status 1; Error: measure  fc  when(WHEN) : out of interval; .meas ac fc when vdb(o)=-3 failed!; Error: no data saved for A.C. Small signal analysis; analysis not run; run simulation(s) aborted"]

test ngspice-2.5 {measure of a missing vector} -body {
    refusal {gaiter::ngspice::run [string map {vdb(o) vdb(x)} $lowpass] -name vector -root $root}
} -match glob -result [list {GAITER NGSPICE} "$runs/vector-*: Error: no such vector as v(x).*"]

test ngspice-2.6 {values that are not numbers} -body {
    list \
        [refusal {gaiter::ngspice::run [string map {101.2 failed} $lowpass] -name word -root $root}] \
        [refusal {gaiter::ngspice::run [string map {101.2 nan} $lowpass] -name nan -root $root}]
} -match glob -result [list \
    [list {GAITER NGSPICE} "$runs/word-*: FC_Fast_Hz = failed: failed is not a number"] \
    [list {GAITER NGSPICE} "$runs/nan-*: FC_Fast_Hz = nan: nan is not a number"]]

test ngspice-2.7 {missing figure} -body {
    refusal {gaiter::ngspice::run $lowpass -name missing -root $root -expect {fc gain_db}}
} -match glob -result [list {GAITER NGSPICE} "$runs/missing-*: gain_db was not printed"]

test ngspice-2.8 {ngspice not on PATH} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $root no_programs]
    set before [gaiter::ngspice::count]
} -body {
    list [refusal {gaiter::ngspice::run $lowpass -name nopath -root $root}] \
        [expr {[gaiter::ngspice::count] - $before}]
} -cleanup {
    set env(PATH) $saved
} -match glob -result [list [list {GAITER NGSPICE} "$runs/nopath-*: ngspice is not on PATH"] 1]

test ngspice-2.9 {bad options} -body {
    list [refusal {gaiter::ngspice::run $lowpass -name a/b -root $root}] \
        [refusal {gaiter::ngspice::run $lowpass -timeout 10}]
} -result [list \
    {{GAITER NGSPICE} {run name "a/b" is not a plain file name}} \
    {{GAITER NGSPICE} {unknown option -timeout; expected -name, -expect, -root or -points}}]

# A 1 kHz sine into an RC low-pass, stepped at 1 ns for 10 ms, makes ten
# million time points, which would take about 20 s.
set crawl {rc low-pass under a sine
v1 i 0 dc 0 sin(0 1 1k)
r1 i o 1k
c1 o 0 1u
.control
tran 1n 10m
let time_points = length(time)
print time_points
.endc
.end
}

# a dc sweep of 11 points
set sweep {divider swept from 0 V to 1 V
v1 i 0 dc 0
r1 i o 1k
r2 o 0 1k
.control
dc v1 0 1 0.1
let sweep_points = length(v(o))
print sweep_points
.endc
.end
}

proc stopped {count} {
    return "ngspice stopped an analysis at the limit of $count accepted points (stop after $count); a bench raises it with its own stop after line"
}

test ngspice-3.1 {a transient that crawls is stopped at the limit and fails} -body {
    refusal {gaiter::ngspice::run $crawl -name crawl -root $root -points 1000 -expect time_points}
} -match glob -result [list {GAITER NGSPICE} "$runs/crawl-*: [stopped 1000]"]

# ngspice stops an analysis at the point that reaches the count, even
# when that point is its last
test ngspice-3.2 {a sweep of 11 points passes a limit of 12 and fails one of 11 or 10} -body {
    list [gaiter::ngspice::run $sweep -name sweep -root $root -points 12 -expect sweep_points] \
        [refusal {gaiter::ngspice::run $sweep -name sweep -root $root -points 11}] \
        [refusal {gaiter::ngspice::run $sweep -name sweep -root $root -points 10}]
} -match glob -result [list {sweep_points 1.100000e+01} \
    [list {GAITER NGSPICE} "$runs/sweep-*: [stopped 11]"] \
    [list {GAITER NGSPICE} "$runs/sweep-*: [stopped 10]"]]

test ngspice-3.3 {the default limit of one million points follows the .control line} -body {
    list $gaiter::ngspice::points [lrange [split [gaiter::ngspice::limit $sweep] \n] 4 6]
} -result {1000000 {.control {stop after 1000000} {dc v1 0 1 0.1}}}

test ngspice-3.4 {a deck's own stop after raises or lowers the limit and gets no other} -body {
    set raised [string map {".control\n" ".control\nstop after 12\n"} $sweep]
    set lowered [string map {".control\n" ".control\nstop after 11\n"} $sweep]
    list [expr {[gaiter::ngspice::limit $raised 5] eq $raised}] \
        [gaiter::ngspice::run $raised -name raised -root $root -points 5 -expect sweep_points] \
        [refusal {gaiter::ngspice::run $lowered -name lowered -root $root -points 100}]
} -match glob -result [list 1 {sweep_points 1.100000e+01} [list {GAITER NGSPICE} "$runs/lowered-*: [stopped 11]"]]

test ngspice-3.5 {a deck without a control section fails before ngspice starts} -body {
    set before [gaiter::ngspice::count]
    set deck "divider\nv1 i 0 dc 1\nr1 i o 1k\nr2 o 0 1k\n* .control\n.op\n.end\n"
    list [refusal {gaiter::ngspice::run $deck -name nocontrol -root $root}] \
        [expr {[gaiter::ngspice::count] - $before}] [glob -nocomplain -directory $runs nocontrol-*]
} -result [list {{GAITER NGSPICE} {run nocontrol: the deck has no .control section, so it cannot carry the limit of 1000000 accepted points for each analysis (stop after 1000000)}} 0 {}]

test ngspice-3.6 {each control section gets the line, whatever its case} -body {
    set deck "two sections\nv1 i 0 dc 0\nr1 i 0 1k\n.control\nop\n.endc\n  .CONTROL  \ndc v1 0 1 0.1\nprint length(v(i))\n.endc\n.end\n"
    list [gaiter::ngspice::limit $deck 10] \
        [refusal {gaiter::ngspice::run $deck -name sections -root $root -points 10}]
} -match glob -result [list \
    "two sections\nv1 i 0 dc 0\nr1 i 0 1k\n.control\nstop after 10\nop\n.endc\n  .CONTROL  \nstop after 10\ndc v1 0 1 0.1\nprint length(v(i))\n.endc\n.end\n" \
    [list {GAITER NGSPICE} "$runs/sections-*: [stopped 10]"]]

# ngspice reads each of these as no limit at all, or wraps the count
test ngspice-3.7 {a stop after line without a count from 1 to 2147483647 fails} -body {
    set outcomes {}
    foreach line {"stop after many" "stop after 0" "stop after +5" "stop after 1e3" "stop after" \
            "stop after 10 when v(o) > 0.5" "stop after 2147483648" "stop after 4294967301"} {
        lappend outcomes [refusal {gaiter::ngspice::limit [string map [list ".control\n" ".control\n$line\n"] $sweep]}]
    }
    foreach line {"stop after 2147483647" "  STOP  AFTER 010"} {
        set deck [string map [list ".control\n" ".control\n$line\n"] $sweep]
        lappend outcomes [expr {[gaiter::ngspice::limit $deck] eq $deck}]
    }
    join $outcomes \n
} -result [join [list \
    {{GAITER NGSPICE} {line 6 of the deck, "stop after many", is not stop after with a count of points from 1 to 2147483647, and ngspice would run the deck without a limit}} \
    {{GAITER NGSPICE} {line 6 of the deck, "stop after 0", is not stop after with a count of points from 1 to 2147483647, and ngspice would run the deck without a limit}} \
    {{GAITER NGSPICE} {line 6 of the deck, "stop after +5", is not stop after with a count of points from 1 to 2147483647, and ngspice would run the deck without a limit}} \
    {{GAITER NGSPICE} {line 6 of the deck, "stop after 1e3", is not stop after with a count of points from 1 to 2147483647, and ngspice would run the deck without a limit}} \
    {{GAITER NGSPICE} {line 6 of the deck, "stop after", is not stop after with a count of points from 1 to 2147483647, and ngspice would run the deck without a limit}} \
    {{GAITER NGSPICE} {line 6 of the deck, "stop after 10 when v(o) > 0.5", is not stop after with a count of points from 1 to 2147483647, and ngspice would run the deck without a limit}} \
    {{GAITER NGSPICE} {line 6 of the deck, "stop after 2147483648", is not stop after with a count of points from 1 to 2147483647, and ngspice would run the deck without a limit}} \
    {{GAITER NGSPICE} {line 6 of the deck, "stop after 4294967301", is not stop after with a count of points from 1 to 2147483647, and ngspice would run the deck without a limit}} \
    1 1] \n]

test ngspice-3.10 {an own stop after in a later section or after an analysis holds the analyses before it} -body {
    set deck "two sections\nv1 i 0 dc 0\nr1 i 0 1k\n.control\ndc v1 0 1 0.1\n.endc\n.control\nop\nstop after 10\n.endc\n.end\n"
    list [gaiter::ngspice::limit $deck] \
        [refusal {gaiter::ngspice::run $deck -name later -root $root}]
} -match glob -result [list \
    "two sections\nv1 i 0 dc 0\nr1 i 0 1k\n.control\nstop after 10\ndc v1 0 1 0.1\n.endc\n.control\nstop after 10\nop\nstop after 10\n.endc\n.end\n" \
    [list {GAITER NGSPICE} "$runs/later-*: [stopped 10]"]]

test ngspice-3.11 {two own stop after lines of different counts fail, and of one count pass} -body {
    set two [string map {".control\n" ".control\nstop after 12\n" ".endc\n" "stop after 20\n.endc\n"} $sweep]
    set same [string map {".control\n" ".control\nstop after 12\n" ".endc\n" "stop after 012\n.endc\n"} $sweep]
    list [refusal {gaiter::ngspice::limit $two}] [lindex [split [gaiter::ngspice::limit $same] \n] 5]
} -result {{{GAITER NGSPICE} {the deck sets 2 limits, stop after 12 and stop after 20, where one count must hold for all its analyses}} {stop after 12}}

test ngspice-3.12 {the line follows each command that drops the breakpoint} -body {
    set deck "drops\nv1 i 0 dc 0\nr1 i 0 1k\n.control\nop\nreset\ndelete all\nsource other.cir\nsetcirc 1\nremcirc\nop\n.endc\n.end\n"
    lrange [split [gaiter::ngspice::limit $deck 7] \n] 3 end
} -result {.control {stop after 7} op reset {stop after 7} {delete all} {stop after 7} {source other.cir} {stop after 7} {setcirc 1} {stop after 7} remcirc {stop after 7} op .endc .end {}}

test ngspice-3.13 {a transient after reset is held to the limit} -body {
    set deck [string map {".control\ntran" ".control\nop\nreset\ntran"} $crawl]
    refusal {gaiter::ngspice::run $deck -name after-reset -root $root -points 1000 -expect time_points}
} -match glob -result [list {GAITER NGSPICE} "$runs/after-reset-*: [stopped 1000]"]

test ngspice-3.14 {resume and loops without a count fail, and repeat N and foreach pass} -body {
    set outcomes {}
    foreach line {resume "while i < 3" "dowhile i < 3" "goto again" "label again" "repeat" "  REPEAT  "} {
        lappend outcomes [lindex [refusal {gaiter::ngspice::limit [string map [list ".control\n" ".control\n$line\n"] $sweep]}] 1]
    }
    foreach line {"repeat 3" "foreach value 1 2 3" "repeated = 1"} {
        lappend outcomes [llength [split [gaiter::ngspice::limit [string map [list ".control\n" ".control\n$line\n"] $sweep]] \n]]
    }
    join $outcomes \n
} -result [join [list \
    {line 6 of the deck, "resume", would run an analysis on past its limit of points} \
    {line 6 of the deck, "while i < 3", is a loop without a count, which no limit of points holds, where repeat N and foreach are held} \
    {line 6 of the deck, "dowhile i < 3", is a loop without a count, which no limit of points holds, where repeat N and foreach are held} \
    {line 6 of the deck, "goto again", is a loop without a count, which no limit of points holds, where repeat N and foreach are held} \
    {line 6 of the deck, "label again", is a loop without a count, which no limit of points holds, where repeat N and foreach are held} \
    {line 6 of the deck, "repeat", is a loop without a count, which no limit of points holds, where repeat N and foreach are held} \
    {line 6 of the deck, "REPEAT", is a loop without a count, which no limit of points holds, where repeat N and foreach are held} \
    13 13 13] \n]

# The limit goes into the deck's own text only, so a control section in an
# included file runs without it. This is a listed miss.
test ngspice-3.15 {a control section in an included file is held to the limit} -body {
    set deck "includes a crawl\nv1 i 0 dc 0 sin(0 1 1k)\nr1 i o 1k\nc1 o 0 1u\n.include [file join $tests cases ngspice crawl_control.sp]\n.control\nop\n.endc\n.end\n"
    refusal {gaiter::ngspice::run $deck -name included -root $root -points 1000}
} -match glob -result [list {GAITER NGSPICE} "$runs/included-*: [stopped 1000]"]

test ngspice-3.8 {-points outside 1 to 2147483647 fails} -body {
    set outcomes {}
    foreach count {0 -1 many 1.5 "" 2147483648} {
        lappend outcomes [refusal {gaiter::ngspice::run $sweep -name points -root $root -points $count}]
    }
    foreach count {1 2147483647} {
        lappend outcomes [lindex [split [gaiter::ngspice::limit $sweep $count] \n] 5]
    }
    join $outcomes \n
} -result [join [list \
    {{GAITER NGSPICE} {-points 0: not a count of points from 1 to 2147483647}} \
    {{GAITER NGSPICE} {-points -1: not a count of points from 1 to 2147483647}} \
    {{GAITER NGSPICE} {-points many: not a count of points from 1 to 2147483647}} \
    {{GAITER NGSPICE} {-points 1.5: not a count of points from 1 to 2147483647}} \
    {{GAITER NGSPICE} {-points : not a count of points from 1 to 2147483647}} \
    {{GAITER NGSPICE} {-points 2147483648: not a count of points from 1 to 2147483647}} \
    {stop after 1} {stop after 2147483647}] \n]

# ngspice writes the line after its progress without a newline
test ngspice-3.9 {the count is read from the log line, and each count fails once} -body {
    set log "Reference value :  9.89672e-04\r1 : condition met: stop  after 1000000\ndoAnalyses: pause requested\n\ntran simulation interrupted\n2 : condition met: stop  after 1000000\n1 : condition met: stop  after 25\n3 : condition met: stop when v(o) > 0.5\n"
    set seen 0
    foreach pattern $gaiter::ngspice::failures {
        if {[regexp -- $pattern "1 : condition met: stop  after 25"]} {
            set seen 1
        }
    }
    list [dict get [gaiter::ngspice::reading $log {} {}] causes] $seen
} -result [list [list [stopped 1000000] [stopped 25]] 1]

cleanupTests
