package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
foreach part {datasheet toml ngspice xschem sweep} {
    source -encoding utf-8 [file join $project lib gaiter $part.tcl]
}
source -encoding utf-8 [file join $project sizing bias.tcl]
set lpf::limits [file join $project signoff flicker_clock.limits.toml]
set datasheet [gaiter::datasheet::load [file join $project cace flicker_detector.yaml]]

proc write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts $channel $text
    close $channel
}

proc edit {path from to} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    write $path [string map [list $from $to] $text]
}

# the bias schematic, the bench, both netlists and a record of the sizes drawn
proc workspace {} {
    set folder [makeDirectory bias-[incr ::workspaces]]
    file copy -force [file join $::project xschem flicker_bias.sch] $folder
    file copy -force [file join $::project benches bias.sp] $folder
    file copy -force [file join $::project benches bias_start.sp] $folder
    file copy -force [file join $::tests cases bias flicker_bias.spice] $folder
    file copy -force [file join $::tests cases sizing flicker_lpf.spice] $folder
    set lpf::netlist [file join $folder flicker_lpf.spice]
    set bias::schematic [file join $folder flicker_bias.sch]
    set bias::bench [file join $folder bias.sp]
    set bias::start_bench [file join $folder bias_start.sp]
    set bias::record [file join $folder bias.prediction]
    set drawn [gaiter::xschem::read_sizes $bias::schematic]
    set record [dict create iu_a 6e-12 points {tt {release_ms 10}}]
    foreach instance {nbias_boost kick timer_cap} {
        foreach key {W L nf} {
            dict set record [expr {$instance eq "nbias_boost" ? "boost" : $instance}] $key \
                [dict get $drawn $instance $key]
        }
    }
    write $bias::record $record
    return $folder
}
set workspaces 0

# the divider equation
test bias-1.1 {the diode fingers are the reference over the divider and the wanted current} -body {
    list [bias::diode_fingers 3.84e-9 8 8 6e-12] [bias::diode_fingers 3.84e-9 8 8 12e-12] \
        [bias::diode_fingers 3.84e-9 4 8 6e-12]
} -result {10 5 20}

test bias-1.2 {the diode has at least one finger} -body {
    bias::diode_fingers 1e-12 8 8 6e-12
} -result 1

test bias-1.3 {a garbled reference current fails} -body {
    bias::diode_fingers nan 8 8 6e-12
} -returnCodes error -result {not a positive number: 'nan'}

test bias-1.4 {the prediction divides the reference by both mirrors and the fingers} -body {
    format %.4g [bias::predicted_iu 3.84e-9 8 8 10]
} -result 6e-12

# mirror ratios read from the schematic
test bias-2.1 {the drawn mirrors divide by 8 each} -body {
    workspace
    set sizes [gaiter::xschem::read_sizes $bias::schematic]
    list [bias::mirror_ratio $sizes ndivide ndivide_out] [bias::mirror_ratio $sizes pdivide pdivide_out]
} -result {8.0 8.0}

test bias-2.2 {a mirror drawn from two units fails} -body {
    bias::mirror_ratio {in {W 16 L 4 nf 8} out {W 3 L 4 nf 1}} in out
} -returnCodes error -result {in and out are not drawn from one unit}

test bias-2.3 {a mirror of two lengths fails} -body {
    bias::mirror_ratio {in {W 16 L 4 nf 8} out {W 2 L 8 nf 1}} in out
} -returnCodes error -result {in and out are not drawn from one unit}

test bias-2.4 {a missing mirror device fails} -body {
    bias::mirror_ratio {in {W 16 L 4 nf 8}} in out
} -returnCodes error -result {no instance out in the bias schematic}

# prediction against the bench, each way past the factor
test bias-3.1 {1.49 times either way agrees} -body {
    list [bias::compare_iu 6e-12 [expr {6e-12 * 1.49}]] [bias::compare_iu [expr {6e-12 * 1.49}] 6e-12]
} -result {{iu_pa predicted 6.000, bench 8.940} {iu_pa predicted 8.940, bench 6.000}}

test bias-3.2 {a bench 1.51 times over the prediction fails} -body {
    bias::compare_iu 6e-12 [expr {6e-12 * 1.51}]
} -returnCodes error -match glob -result {*differ by more than 1.5 times}

test bias-3.3 {a bench 1.51 times under the prediction fails} -body {
    bias::compare_iu 6e-12 [expr {6e-12 / 1.51}]
} -returnCodes error -match glob -result {*differ by more than 1.5 times}

test bias-3.4 {a bench current of zero fails} -body {
    bias::compare_iu 6e-12 0.0
} -returnCodes error -result {not a positive number: '0.0'}

# what the check holds before and while it simulates
test bias-4.1 {no sizing record fails} -body {
    workspace
    file delete $bias::record
    bias::check $datasheet
} -returnCodes error -match glob -result {*no sizing record; run gaiter size first}

test bias-4.2 {a garbled sizing record fails} -body {
    workspace
    write $bias::record "iu_a 6e-12 \{unbalanced"
    bias::check $datasheet
} -returnCodes error -match glob -result {*not a sizing record}

test bias-4.3 {a record without the prediction fails} -body {
    workspace
    write $bias::record "boost {W 18 L 4 nf 9} kick {W 0.42 L 4} timer_cap {W 12 L 20} points {}"
    bias::check $datasheet
} -returnCodes error -match glob -result {*no iu_a}

test bias-4.4 {drawn boost fingers other than the rule's fail} -body {
    workspace
    edit $bias::record "nf 9" "nf 8"
    bias::check $datasheet
} -returnCodes error -match glob -result {*nbias_boost nf is 9, the sizing chose 8}

test bias-4.5 {a bench that prints a garbled figure fails} -body {
    workspace
    edit $bias::bench "print iu_pa reference_pa" "echo iu_pa = garbled\nprint reference_pa"
    bias::check $datasheet
} -returnCodes error -match glob -result {*iu_pa = garbled: garbled is not a number*}

test bias-4.6 {a bench that leaves out the figure fails} -body {
    workspace
    edit $bias::bench "print iu_pa reference_pa" "print reference_pa"
    bias::check $datasheet
} -returnCodes error -match glob -result {*iu_pa was not printed*}

test bias-4.7 {a start bench that prints a garbled release fails} -body {
    workspace
    edit $bias::start_bench "print start_ms boost_ms release_ms" "echo release_ms = garbled\nprint start_ms boost_ms"
    bias::check $datasheet
} -returnCodes error -match glob -result {*release_ms = garbled: garbled is not a number*}

# the release against the start bench, each way past the factor
test bias-5.1 {1.49 times either way agrees} -body {
    list [bias::compare_release 10 14.9] [bias::compare_release 14.9 10]
} -result {{release_ms at tt predicted 10.000, start bench 14.900} {release_ms at tt predicted 14.900, start bench 10.000}}

test bias-5.2 {a start bench 1.51 times later fails} -body {
    bias::compare_release 10 15.1
} -returnCodes error -match glob -result {*differ by more than 1.5 times}

test bias-5.3 {a start bench 1.51 times earlier fails} -body {
    bias::compare_release 15.1 10
} -returnCodes error -match glob -result {*differ by more than 1.5 times}

# slew time of the joined outputs, against a hand calculation:
# 5.8 pF over 0.25 V at 11 sinks of 10 times 6 pA is 2.197 ms
test bias-6.1 {the slew time is the charge over the boosted sink current} -body {
    format %.4g [expr {1e3 * [bias::slew_time 5.8e-12 0.25 11 10 6e-12]}]
} -result 2.197

test bias-6.2 {outputs at the input's level fail} -body {
    bias::slew_time 5.8e-12 0.5 11 10 6e-12
} -returnCodes error -result {the outputs' level '0.5' is not under the input's 0.5 V}

test bias-6.3 {a garbled capacitance fails} -body {
    bias::slew_time garbled 0.25 11 10 6e-12
} -returnCodes error -result {not a positive number: 'garbled'}

# the timer capacitor's width, rounded up to the step
test bias-7.1 {a boost 1.13 times the slew time widens 9 um to 16 um} -body {
    bias::timer_width 9 1.13
} -result 16

test bias-7.2 {a boost just at the margin keeps the width, and one just over it narrows it by a step} -body {
    list [bias::timer_width 12 2.0] [bias::timer_width 12 2.1]
} -result {12 11.5}

test bias-7.3 {a garbled ratio fails} -body {
    bias::timer_width 12 nan
} -returnCodes error -result {not a positive ratio: 'nan'}

# the prediction against the datasheet, each way past the factor
proc prediction {iu} {
    dict create iu_a $iu wanted_iu 6e-12
}

test bias-8.1 {a prediction 1.49 times over or under the target passes} -body {
    bias::check_prediction [prediction [expr {6e-12 * 1.49}]]
    bias::check_prediction [prediction [expr {6e-12 / 1.49}]]
} -result {}

test bias-8.2 {a prediction 1.51 times over the target fails} -body {
    bias::check_prediction [prediction [expr {6e-12 * 1.51}]]
} -returnCodes error -result "the prediction misses the datasheet, so no size was written\niu_pa: predicted 9.060 pA and target 6 pA differ by more than 1.5 times"

test bias-8.3 {a prediction 1.51 times under the target fails} -body {
    bias::check_prediction [prediction [expr {6e-12 / 1.51}]]
} -returnCodes error -match glob -result {*iu_pa: predicted 3.974 pA and target 6 pA differ by more than 1.5 times}

test bias-8.4 {a garbled prediction fails} -body {
    bias::check_prediction [prediction failed]
} -returnCodes error -result {not a positive number: 'failed'}

# A full result of the rule, for bias::size without its runs.
proc rule_result {args} {
    set point {iu_pa 6.1 idd_na 19.9 sinks_ms 3.8 boost_ms 8.6 release_ms 12.7 slew_ms 2.3}
    set result [dict create \
        wanted_iu 6e-12 reference_a 3.86e-9 n_ratio 8 p_ratio 8 fingers 10 iu_a 6.04e-12 \
        boost {W 18 L 4 nf 9} kick {W 0.42 L 8 nf 1} kick_leak_a 0.6e-12 timer_cap {W 17 L 20 nf 1} \
        least_boost {ratio 2.04 corner sf_cold} units 11 source_mv 67.8 weak_source_mv 53.8 \
        least_margin {vt 4.52 device ndivide_out corner sf_cold} points [dict create tt $point] runs 14]
    foreach {key value} $args {
        dict set result {*}$key $value
    }
    return $result
}

proc size_with {result} {
    rename bias::design bias::design_from_runs
    proc bias::design {datasheet} [list return $result]
    try {
        bias::size $::datasheet
    } finally {
        rename bias::design {}
        rename bias::design_from_runs bias::design
    }
}

proc written {} {
    lmap path [list $bias::schematic $bias::record] {
        set channel [open $path]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
        set text
    }
}

test bias-9.1 {a prediction 1.49 times over the target is written} -body {
    workspace
    set before [written]
    size_with [rule_result iu_a [expr {6e-12 * 1.49}]]
    list [expr {[written] ne $before}] [dict get [gaiter::xschem::read_sizes $bias::schematic] kick L] \
        [dict get [bias::read_record] kick L]
} -result {1 8 8}

test bias-9.2 {a prediction 1.51 times over the target fails and writes nothing} -body {
    workspace
    set before [written]
    list [catch {size_with [rule_result iu_a [expr {6e-12 * 1.51}]]} message] $message [expr {[written] eq $before}]
} -match glob -result {1 {the prediction misses the datasheet, so no size was written*} 1}

# The timer capacitor alone, 1000 um by 20 um, is twice the budget.
test bias-9.3 {a cell over the area budget fails and writes nothing} -body {
    workspace
    set before [written]
    list [catch {size_with [rule_result {timer_cap W} 1000]} message] $message [expr {[written] eq $before}]
} -match glob -result {1 {flicker_bias: the gate area of its devices is * um2, over the budget of 10000 um2*} 1}

# One more um of timer capacitor width at L = 20 um is 20 um2 more.
test bias-9.4 {the cell area counts the rule's sizes in place of the drawn ones} -body {
    workspace
    set narrow [bias::cell_area [rule_result {timer_cap W} 16]]
    set wide [bias::cell_area [rule_result {timer_cap W} 17]]
    format %.6f [expr {$wide - $narrow}]
} -result 20.000000

# Runs a script with gaiter::ngspice::run and gaiter::xschem::netlist in
# place of ngspice and xschem. Each run is answered by the first pattern
# in answers that matches its name, and its name, deck and expected
# figures are kept in ::decks. The filter's netlist is the case's.
proc simulating {answers script} {
    set ::decks {}
    set ::answers $answers
    rename gaiter::ngspice::run gaiter::ngspice::run_ngspice
    rename gaiter::xschem::netlist gaiter::xschem::netlist_xschem
    proc gaiter::ngspice::run {text args} {
        set name [dict get $args -name]
        lappend ::decks [list $name $text [dict get $args -expect]]
        foreach {pattern figures} $::answers {
            if {[string match $pattern $name]} {
                return $figures
            }
        }
        error "no answer for the run $name"
    }
    proc gaiter::xschem::netlist {sch folder} {
        if {[file tail $sch] eq "flicker_lpf.sch"} {
            return $lpf::netlist
        }
        file join $folder [file rootname [file tail $sch]].spice
    }
    try {
        uplevel 1 $script
    } finally {
        rename gaiter::ngspice::run {}
        rename gaiter::ngspice::run_ngspice gaiter::ngspice::run
        rename gaiter::xschem::netlist {}
        rename gaiter::xschem::netlist_xschem gaiter::xschem::netlist
    }
}

# the lines of a deck that name the start-up device
proc kick_lines {deck} {
    lassign $deck name text expect
    list [lsearch -all -inline -regexp [split $text \n] {kick}] [lsearch -inline $expect kick_leak_pa]
}

test bias-10.1 {the corner deck carries the start-up device and its leakage only when given one} -body {
    workspace
    simulating {* {}} {
        bias::corner_point $datasheet [list $lpf::netlist] ff_hot {0.42 8}
        bias::corner_point $datasheet [list $lpf::netlist] ff_hot {}
    }
    list [kick_lines [lindex $decks 0]] [kick_lines [lindex $decks 1]]
} -result [list [list [list \
    "ekick kick_drain 0 xbias.pgate 0 1" \
    "xkick kick_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8" \
    "let kick_leak_pa = -i(ekick) * 1e12" \
    "print kick_leak_pa"] kick_leak_pa] {{} {}}]

# Answers for bias::design at every corner. The reference of 3.84 nA makes
# ten diode fingers, and 5.8 pF over 0.25 V at 11 sinks of 10 times 6 pA
# is a slew time of 2.197 ms. Each corner's sinks reach Iu at 4 ms, and
# its boost ends after the slew time times its ratio. The drawn timer
# capacitor of 16 um stays at 16 um for a least ratio from 2.0 to 2.06.
proc design_answers {ratios} {
    set point {iu_pa 6 idd_na 20 reference_na 3.84 kick_leak_pa 0.01 fast_v 0.25 fast_f 2.9e-12 slow_f 2.9e-12}
    foreach name [dict keys $bias::margins] {
        dict set point ${name}_v 0.3
    }
    set answers [list bias-reference {reference_na 3.84 source_mv 67.8} bias-* $point]
    dict for {corner ratio} $ratios {
        lappend answers timer-$corner [list sinks_ms 4 boost_ms [expr {4 + $ratio * 2.197}] release_ms 12]
    }
    return $answers
}

# bias::design empties its scratch folder, so it is given one of the test's.
proc least_boost {ratios} {
    workspace
    set bias::unit_schematic [file join $::project xschem flicker_lpf_unit.sch]
    set bias::scratch [makeDirectory bias-scratch]
    simulating [design_answers $ratios] {
        set result [bias::design $::datasheet]
    }
    list [format %.2f [dict get $result least_boost ratio]] [dict get $result least_boost corner] \
        [dict get $result timer_cap W]
}

test bias-11.1 {the least boost ratio is found at the first corner} -body {
    least_boost {tt 2.03 ss_cold 3 ff_hot 2.8 sf_cold 3.2 fs_hot 2.5 fs_cold 3}
} -result {2.03 tt 16}

test bias-11.2 {the least boost ratio is found at the last corner} -body {
    least_boost {tt 3 ss_cold 2.5 ff_hot 2.8 sf_cold 3.2 fs_hot 3 fs_cold 2.03}
} -result {2.03 fs_cold 16}

cleanupTests
