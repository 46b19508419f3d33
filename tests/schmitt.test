package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
foreach part {datasheet toml ngspice xschem sweep} {
    source -encoding utf-8 [file join $project lib gaiter $part.tcl]
}
source -encoding utf-8 [file join $project sizing schmitt.tcl]
set lpf::limits [file join $project signoff flicker_clock.limits.toml]
set datasheet [gaiter::datasheet::load [file join $project cace flicker_detector.yaml]]
set here [pwd]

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

proc edit {path from to} {
    write $path [string map [list $from $to] [slurp $path]]
}

# The Schmitt trigger's schematic at L = 8 um with a record of that
# length, its bench, its netlist under build/netlist and a scratch folder
# for the rule.
proc workspace {} {
    set folder [makeDirectory schmitt-[incr ::workspaces]]
    file copy -force [file join $::project xschem flicker_schmitt.sch] $folder
    file copy -force [file join $::project benches schmitt.sp] $folder
    set schmitt::schematic [file join $folder flicker_schmitt.sch]
    set schmitt::bench [file join $folder schmitt.sp]
    set schmitt::record [file join $folder schmitt.prediction]
    set schmitt::scratch [file join $folder scratch]
    gaiter::xschem::write_sizes $schmitt::schematic [schmitt::sizes 8]
    write $schmitt::record "length 8 high_v 0.542 low_v 0.219"
    gaiter::xschem::netlist $schmitt::schematic [file join $folder build netlist]
    return $folder
}
set workspaces 0

# the length of pull_up_outer in a deck or in the netlist that it includes
proc deck_length {text} {
    if {[regexp -line {^\.include (\S+)$} $text -> netlist]} {
        set text [slurp $netlist]
    }
    if {![regexp -line -nocase {^xpull_up_outer .*\ml=([0-9.]+)} $text -> length]} {
        error "no pull_up_outer in the deck"
    }
    return $length
}

# Runs a script with gaiter::ngspice::run in place of ngspice. Each run
# answers with the crowbar current given for the length of its deck and
# with fixed thresholds, and its name, process section and length are kept
# in ::simulated.
proc simulating {currents script} {
    set ::simulated {}
    set ::currents $currents
    rename gaiter::ngspice::run gaiter::ngspice::run_ngspice
    proc gaiter::ngspice::run {text args} {
        set length [deck_length $text]
        regexp -line {^\.lib \S+ (\S+)$} $text -> process
        lappend ::simulated [list [dict get $args -name] $process $length]
        dict create high_v 0.5 low_v 0.25 window_v 0.25 ramp_na [dict get $::currents $length] static_na 0.1
    }
    try {
        uplevel 1 $script
    } finally {
        rename gaiter::ngspice::run {}
        rename gaiter::ngspice::run_ngspice gaiter::ngspice::run
    }
}

# the sizes of a length
test schmitt-1.1 {every instance takes the length with the rule's width} -body {
    schmitt::sizes 4
} -result {pull_up_outer {W 2 L 4 nf 1} pull_up_inner {W 2 L 4 nf 1} feedback_up {W 1 L 4 nf 1} pull_down_inner {W 0.42 L 4 nf 1} pull_down_outer {W 0.42 L 4 nf 1} feedback_down {W 0.42 L 4 nf 1}}

test schmitt-1.2 {the widths stay at every length of the sweep} -body {
    lmap length $schmitt::lengths {
        set sizes [schmitt::sizes $length]
        list [lsort -unique [lmap {instance size} $sizes {dict get $size L}]] \
            [lmap {instance size} $sizes {dict get $size W}]
    }
} -result {{1 {2 2 1 0.42 0.42 0.42}} {2 {2 2 1 0.42 0.42 0.42}} {4 {2 2 1 0.42 0.42 0.42}} {8 {2 2 1 0.42 0.42 0.42}}}

# the crowbar choice, with each length's netlist written by xschem
test schmitt-2.1 {the first length within the share is chosen, and its thresholds are run at tt} -body {
    workspace
    set result [simulating {1 16.3 2 9.5 4 6.2 8 3.9} {schmitt::design $datasheet}]
    list [dict get $result length] [dict get $result crowbars] [dict get $result high_v] [dict get $result low_v] $simulated
} -result {8 {1 16.3 2 9.5 4 6.2 8 3.9} 0.5 0.25 {{schmitt-crowbar-1 ff 1} {schmitt-crowbar-2 ff 2} {schmitt-crowbar-4 ff 4} {schmitt-crowbar-8 ff 8} {schmitt-thresholds-tt tt 8}}}

test schmitt-2.2 {a current at the share is within it, and one just past it is not} -body {
    workspace
    set at [simulating {1 16 2 9 4 5 8 3} {schmitt::design $datasheet}]
    set past [simulating {1 16 2 9 4 5.01 8 3} {schmitt::design $datasheet}]
    list [dict get $at length] [dict get $past length]
} -result {4 8}

test schmitt-2.3 {the shortest length within the share wins over a longer one with more or less current} -body {
    workspace
    set less [simulating {1 6 2 4.9 4 1 8 0.5} {schmitt::design $datasheet}]
    set more [simulating {1 6 2 0.5 4 4.9 8 1} {schmitt::design $datasheet}]
    list [dict get $less length] [dict get $less crowbars] [dict get $more length] [dict get $more crowbars]
} -result {2 {1 6 2 4.9} 2 {1 6 2 0.5}}

test schmitt-2.4 {a first length already within the share takes one crowbar run} -body {
    workspace
    set result [simulating {1 4.99 2 3 4 2 8 1} {schmitt::design $datasheet}]
    list [dict get $result length] [dict get $result crowbars] $simulated
} -result {1 {1 4.99} {{schmitt-crowbar-1 ff 1} {schmitt-thresholds-tt tt 1}}}

test schmitt-2.5 {no length within the share is refused before the thresholds run} -body {
    workspace
    list [refusal {simulating {1 16 2 9 4 6 8 5.01} {schmitt::design $datasheet}}] [llength $simulated]
} -result {{no length of 1, 2, 4, 8 um keeps the crowbar current at ff_hot within 5 nA} 4}

# prediction against the bench, each way past the factor
test schmitt-3.1 {1.49 times either way agrees} -body {
    list [schmitt::compare high_v 0.3 0.447] [schmitt::compare low_v 0.447 0.3]
} -result {{high_v predicted 0.3000, bench 0.4470} {low_v predicted 0.4470, bench 0.3000}}

test schmitt-3.2 {a bench 1.51 times over the prediction fails} -body {
    schmitt::compare high_v 0.3 0.453
} -returnCodes error -result "high_v predicted 0.3000, bench 0.4530\nhigh_v: predicted 0.3 V and bench 0.453 V differ by more than 1.5 times"

test schmitt-3.3 {a bench 1.51 times under the prediction fails} -body {
    schmitt::compare low_v 0.453 0.3
} -returnCodes error -match glob -result {*low_v: predicted 0.453 V and bench 0.3 V differ by more than 1.5 times}

test schmitt-3.4 {a garbled or zero bench threshold fails} -body {
    list [catch {schmitt::compare high_v 0.5 garbled}] [refusal {schmitt::compare high_v 0.5 0}]
} -result {1 {not a positive number: '0'}}

# the sizing record
test schmitt-4.1 {no sizing record fails} -body {
    workspace
    file delete $schmitt::record
    schmitt::read_record
} -returnCodes error -match glob -result {*/schmitt.prediction: no sizing record; run gaiter size first}

test schmitt-4.2 {a garbled sizing record fails} -body {
    workspace
    write $schmitt::record "length 8 \{unbalanced"
    schmitt::read_record
} -returnCodes error -match glob -result {*/schmitt.prediction: not a sizing record}

test schmitt-4.3 {a record without the lower threshold fails} -body {
    workspace
    write $schmitt::record "length 8 high_v 0.542"
    schmitt::read_record
} -returnCodes error -match glob -result {*/schmitt.prediction: no low_v}

test schmitt-4.4 {a record without the length fails} -body {
    workspace
    write $schmitt::record "high_v 0.542 low_v 0.219"
    schmitt::read_record
} -returnCodes error -match glob -result {*/schmitt.prediction: no length}

# what the check holds before and while it simulates
test schmitt-5.1 {a drawn length other than the record's fails without a run} -setup {
    cd [workspace]
} -body {
    edit $schmitt::record "length 8" "length 4"
    list [refusal {simulating {8 3.9} {schmitt::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*/flicker_schmitt.sch: pull_up_outer L is 8, the sizing chose 4
*/flicker_schmitt.sch: feedback_down L is 8, the sizing chose 4} {}}

test schmitt-5.2 {a drawn width other than the rule's fails without a run} -setup {
    cd [workspace]
} -body {
    gaiter::xschem::write_sizes $schmitt::schematic {pull_down_inner {W 0.84}}
    list [refusal {simulating {8 3.9} {schmitt::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*/flicker_schmitt.sch: pull_down_inner W is 0.84, the sizing chose 0.42} {}}

test schmitt-5.3 {no sizing record fails without a run} -setup {
    cd [workspace]
} -body {
    file delete $schmitt::record
    list [refusal {simulating {8 3.9} {schmitt::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*no sizing record; run gaiter size first} {}}

test schmitt-5.4 {a missing netlist fails without a run} -setup {
    cd [workspace]
} -body {
    file delete [file join build netlist flicker_schmitt.spice]
    list [refusal {simulating {8 3.9} {schmitt::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -result {{build/netlist/flicker_schmitt.spice: no netlist; run make netlist} {}}

test schmitt-5.5 {the drawn sizes of the record go on to one run of the bench at tt} -setup {
    cd [workspace]
} -body {
    list [simulating {8 3.9} {schmitt::check $datasheet}] $simulated
} -cleanup {
    cd $here
} -result {{high_v predicted 0.5420, bench 0.5000
low_v predicted 0.2190, bench 0.2500} {{check-schmitt tt 8}}}

test schmitt-5.6 {a bench threshold 1.51 times under the record's fails} -setup {
    cd [workspace]
} -body {
    edit $schmitt::record "low_v 0.219" "low_v [expr {0.25 * 1.51}]"
    simulating {8 3.9} {schmitt::check $datasheet}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*low_v: predicted 0.3775 V and bench 0.25 V differ by more than 1.5 times}

cleanupTests
