package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
source [file join $project lib gaiter ngspice.tcl]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [dict get $options -errorcode] $message
}

proc slurp {path} {
    set channel [open $path r]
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
        [expr {[slurp [file join $folder deck.sp]] eq $lowpass}] \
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

test ngspice-2.4 {failed measure in the netlist} -body {
    refusal {gaiter::ngspice::run {rc low-pass
v1 i 0 dc 1 ac 1
r1 i o 1k
c1 o 0 1u
.ac dec 5 10 100
.meas ac fc when vdb(o)=-3
.print ac vdb(o)
.end
} -name netlist -root $root}
} -match glob -result [list {GAITER NGSPICE} "$runs/netlist-*: Error: measure  fc  when(WHEN) : out of interval; .meas ac fc when vdb(o)=-3 failed!"]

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
    {{GAITER NGSPICE} {unknown option -timeout; expected -name, -expect or -root}}]

cleanupTests
